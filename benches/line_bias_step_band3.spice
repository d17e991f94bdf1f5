line bias step in band 3: vbn and vbp after a 10 mV vctrl step and a 30 mV supply step, line at rest
.include corner.inc
.include cells/line.spice

Vdd vdd 0 pwl(0 'vdd' 100n 'vdd' 100.1n 'vdd+0.03')
Vin in 0 0
Vc vctrl 0 pwl(0 'vdd/2' 30n 'vdd/2' 30.05n 'vdd/2-0.01')
Vb0 band0 0 'vdd'
Vb1 band1 0 'vdd'

* pump input: diode PMOS as in the charge pump
Vicp vdd icps 0
XMPL icp icp icps vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u

XL in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12
+ ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl band0 band1 icp vdd 0 line

.nodeset v(xl.vbn)=0.55 v(xl.vbx)=0.55 v(xl.vbp)=0.45 v(xl.gv)=0.68 v(xl.gf)=0.7 v(xl.gs)=0.63 v(xl.vs)=0.33 v(xl.vf)=0.55
.option noopiter rshunt=1e12

.control
set num_threads=1
option method=trap
tran 10p 180n 0 20p

* vctrl step at 30 ns, shares of the settled change and overshoot
meas tran n0 avg v(xl.vbn) from=25n to=30n
meas tran n1 avg v(xl.vbn) from=80n to=100n
meas tran p0 avg v(xl.vbp) from=25n to=30n
meas tran p1 avg v(xl.vbp) from=80n to=100n
meas tran g0 avg v(xl.gv) from=25n to=30n
meas tran g1 avg v(xl.gv) from=80n to=100n
meas tran nmin min v(xl.vbn) from=30n to=100n
meas tran pmax max v(xl.vbp) from=30n to=100n
meas tran gmax max v(xl.gv) from=30n to=100n
let vbn_overshoot_pct = 100 * (n1 - nmin) / (n0 - n1)
let vbp_overshoot_pct = 100 * (pmax - p1) / (p1 - p0)
let gv_overshoot_pct = 100 * (gmax - g1) / (g1 - g0)
let nlevel = n0 + 0.632 * (n1 - n0)
let plevel = p0 + 0.632 * (p1 - p0)
meas tran tn when v(xl.vbn)=$&nlevel cross=1 from=30n
meas tran tp when v(xl.vbp)=$&plevel cross=1 from=30n
let vbn_tau_ns = (tn - 30.05e-9) * 1e9
let vbp_tau_ns = (tp - 30.05e-9) * 1e9
print vbn_tau_ns vbp_tau_ns vbn_overshoot_pct vbp_overshoot_pct gv_overshoot_pct

* supply step at 100 ns, pump current in % of its settled value
meas tran i1 avg i(vicp) from=80n to=100n
meas tran j1 avg i(vicp) from=160n to=180n
meas tran jmax max i(vicp) from=100n to=180n
meas tran ja find i(vicp) at=105n
meas tran jb find i(vicp) at=120n
let supply_step_pct = 100 * (j1 - i1) / i1
let supply_peak_pct = 100 * (jmax - j1) / j1
let supply_off_5ns_pct = 100 * (ja - j1) / j1
let supply_off_20ns_pct = 100 * (jb - j1) / j1
print supply_step_pct supply_peak_pct supply_off_5ns_pct supply_off_20ns_pct
.endc
.end
