* satcmp levels: comparator trip points, vpre, vclamp and vclamph
.include corner.inc
.include cells/satcmp.spice

.param per=20n edge=100p ramp=16u

.subckt load_inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; logic gate input
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; logic gate input
.ends load_inv

Vdd vdd 0 {vdd}

* reference clock through 1 kOhm
Vref refsrc 0 PULSE(0 {vdd} 5n {edge} {edge} {per/2-edge} {per})
Rref refsrc ref_clk 1k

* vctrl ramp up and down through 10 kOhm into the loop capacitor
Vramp rampsrc 0 PWL(0 0.2 0.5u 0.2 {0.5u+ramp} 1.0 {1u+ramp} 1.0 {1u+2*ramp} 0.2)
Rramp rampsrc vctrl 10k
XCloop vctrl 0 cap_cmim w=52u l=52u

* probe current for the vpre source resistance
Iprobe vpre 0 0

Xsat vctrl ref_clk sat_lo sat_hi vpre vclamp vclamph vdd 0 satcmp
Xlo1 sat_lo lo1 vdd 0 load_inv
Xlo2 sat_lo lo2 vdd 0 load_inv
Xhi1 sat_hi hi1 vdd 0 load_inv
Xhi2 sat_hi hi2 vdd 0 load_inv

.control
set num_threads=1

* source resistance of vpre from a 10 uA step
op
let vpre_open = v(vpre)
alter iprobe dc=10u
op
let vpre_loaded = v(vpre)
alter iprobe dc=0
let vpre_ohm = (op1.vpre_open - vpre_loaded)/10e-6

tran 0.5n 33.2u
let vd = -99
let t_lo = -99
let t_hi = -99
let t_lo_down = -99
let t_hi_down = -99
let vpre_avg = -99
let vclamp_avg = -99
let vclamph_avg = -99
let vhi_avg = -99
let vlo_avg = -99
let idd = 1
meas tran vd find v(vdd) at=10n
let half = vd/2
meas tran t_lo when v(sat_lo)=$&half fall=1 td=0.2u
meas tran t_hi when v(sat_hi)=$&half rise=1 td=0.2u
meas tran t_lo_down when v(sat_lo)=$&half rise=1 td=16.8u
meas tran t_hi_down when v(sat_hi)=$&half fall=1 td=16.8u
meas tran vpre_avg avg v(vpre) from=0.1u to=0.5u
meas tran vclamp_avg avg v(vclamp) from=0.1u to=0.5u
meas tran vclamph_avg avg v(vclamph) from=0.1u to=0.5u
meas tran vhi_avg avg v(xsat.vhi) from=0.1u to=0.5u
meas tran vlo_avg avg v(xsat.vlo) from=0.1u to=0.5u
meas tran idd avg i(vdd) from=0.1u to=33.1u
if vd lt -9 or t_lo lt -9 or t_hi lt -9 or t_lo_down lt -9 or t_hi_down lt -9 or vpre_avg lt -9 or vclamp_avg lt -9 or vclamph_avg lt -9 or vhi_avg lt -9 or vlo_avg lt -9 or idd gt 0
  echo "satcmp_levels: a measure failed"
  quit 1
end

* the decision was taken at the ref_clk edge just before the output moved
let v_lo = -99
let v_hi = -99
let v_lo_down = -99
let v_hi_down = -99
meas tran v_lo find v(vctrl) at=t_lo
meas tran v_hi find v(vctrl) at=t_hi
meas tran v_lo_down find v(vctrl) at=t_lo_down
meas tran v_hi_down find v(vctrl) at=t_hi_down
if v_lo lt -9 or v_hi lt -9 or v_lo_down lt -9 or v_hi_down lt -9
  echo "satcmp_levels: a level measure failed"
  quit 1
end

let v_lo_mv = v_lo*1e3
let v_hi_mv = v_hi*1e3
let vpre_mv = vpre_avg*1e3
let vclamp_mv = vclamp_avg*1e3
let vclamph_mv = vclamph_avg*1e3
let vclamph_above_hi_mv = (vclamph_avg - vhi_avg)*1e3
let v_lo_tap_mv = vlo_avg*1e3
let v_hi_tap_mv = vhi_avg*1e3
let hysteresis_lo_mv = (v_lo - v_lo_down)*1e3
let hysteresis_hi_mv = (v_hi - v_hi_down)*1e3
let v_lo_offset_mv = v_lo_mv - v_lo_tap_mv
let v_hi_offset_mv = v_hi_mv - v_hi_tap_mv
let vpre_kohm = op2.vpre_ohm/1e3
let power_uw = -idd*vd*1e6
print v_lo_mv
print v_hi_mv
print vpre_mv
print vclamp_mv
print vclamph_mv
print vclamph_above_hi_mv
print v_lo_tap_mv
print v_hi_tap_mv
print v_lo_offset_mv
print v_hi_offset_mv
print hysteresis_lo_mv
print hysteresis_hi_mv
print vpre_kohm
print power_uw
.endc
.end
