line tuning: delay against vctrl in every band
.include corner.inc
.include cells/line.spice

* gate load standing in for the tap's receivers
.subckt gateload a vdd vss
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends gateload

* supplies, the line on its own so its power can be read
Vdd vdd 0 'vdd'
Vline vddl 0 'vdd'

* reference through 1 kOhm and two inverters
Vsrc src 0 pulse(0 'vdd' 1n 150p 150p 1u 2u)
Rsrc src drv 1k
XMD1P n1 drv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMD1N n1 drv 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMD2P in n1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMD2N in n1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* control and band bits
Vc vctrl 0 0.6
Vb0 band0 0 0
Vb1 band1 0 0

* pump input: diode PMOS as in the charge pump
Vicp vdd icps 0
XMPL icp icp icps vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u

XL in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12
+ ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl band0 band1 icp vddl 0 line

* tap loads
XG0 ph0 vdd 0 gateload
XG1 ph1 vdd 0 gateload
XG2 ph2 vdd 0 gateload
XG3 ph3 vdd 0 gateload
XG4 ph4 vdd 0 gateload
XG5 ph5 vdd 0 gateload
XG6 ph6 vdd 0 gateload
XG7 ph7 vdd 0 gateload
XG8 ph8 vdd 0 gateload
XG9 ph9 vdd 0 gateload
XG10 ph10 vdd 0 gateload
XG11 ph11 vdd 0 gateload
XG12 ph12 vdd 0 gateload
XG13 ph13 vdd 0 gateload
XG14 ph14 vdd 0 gateload
XG15 ph15 vdd 0 gateload
XG16 ph16 vdd 0 gateload
XG17 ph17 vdd 0 gateload
XG18 ph18 vdd 0 gateload
XG19 ph19 vdd 0 gateload
XG20 ph20 vdd 0 gateload
XG21 ph21 vdd 0 gateload
XG22 ph22 vdd 0 gateload
XG23 ph23 vdd 0 gateload
XG24 ph24 vdd 0 gateload

* Start Newton near the bias point, because gmin stepping fails from zero
* and source stepping costs seconds on every run.
.nodeset v(xl.vbn)=0.42 v(xl.vbp)=0.61 v(xl.gv)=0.7 v(xl.gf)=0.61 v(xl.gs)=0.63 v(xl.vs)=0.33 v(xl.vf)=0.55
.option noopiter rshunt=1e12

.control
set num_threads=1
option method=trap

* results that outlive their plots live in const, so make them there first
let vsup = 0
let dv = 0
let d_minus = 0
let d_plus = 0
let iicp = 0
let power_mw = 0

* thresholds from the supply
op
let const.vsup = v(vdd)
destroy all
let vhalf = vsup/2
let vlo = 0.333*vsup
let vhi = 0.625*vsup
let inward = 0.03

* vctrl grid, thresholds and the inward-moved thresholds included
let grid = vector(12)
let grid[0] = 0.30
let grid[1] = 0.35
let grid[2] = vlo
let grid[3] = vlo + inward
let grid[4] = 0.50
let grid[5] = 0.55
let grid[6] = 0.60
let grid[7] = 0.65
let grid[8] = vhi - inward
let grid[9] = vhi
let grid[10] = 0.80
let grid[11] = 0.85

let delay = vector(48)*0
let failures = 0
let simulated = 0
let tfirst = 160n

* grid, for the tuning plot
let point = 0
while point < 12
  let vcv = grid[point]
  echo "vctrl_point_{$&point} = $&vcv"
  let point = point + 1
end

* sweep, one rising edge per run
let band = 0
while band < 4
  let bit0 = vsup*(band % 2)
  let bit1 = vsup*floor(band/2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  let point = 0
  let tstop = tfirst
  while point < 12
    let vcv = grid[point]
    alter vc dc = $&vcv
    tran 0.1n $&tstop 0 0.1n
    let run#delay = 0
    meas tran run#delay trig v(ph0) val=$&vhalf rise=1 targ v(ph24) val=$&vhalf rise=1
    let const.dv = run#delay
    destroy all
    if dv <= 0
      echo "line_tuning: no ph24 edge, band $&band vctrl $&vcv"
      let failures = failures + 1
      let dv = tstop
    end
    let simulated = simulated + tstop
    let delay[12*band + point] = dv
    let dns = dv*1e9
    echo "d_b{$&band}_{$&point}_ns = $&dns"
* Delay only falls as vctrl and band rise, so the last delay plus 5 ns
* bounds the next run and keeps it short.
    if point = 0
      let tfirst = dv + 5n
    end
    let tstop = dv + 5n
    let point = point + 1
  end
  let band = band + 1
end

* band figures at the thresholds
let fmin = vector(4)
let fmax = vector(4)
let fmin_in = vector(4)
let fmax_in = vector(4)
let band = 0
while band < 4
  let fmin[band] = 1e-6/delay[12*band + 2]
  let fmax[band] = 1e-6/delay[12*band + 9]
  let fmin_in[band] = 1e-6/delay[12*band + 3]
  let fmax_in[band] = 1e-6/delay[12*band + 8]
  let span = delay[12*band + 2]/delay[12*band + 9]
  let lo = fmin[band]
  let hi = fmax[band]
  let lo_in = fmin_in[band]
  let hi_in = fmax_in[band]
  echo "span_b{$&band} = $&span"
  echo "fmin_b{$&band}_mhz = $&lo"
  echo "fmax_b{$&band}_mhz = $&hi"
  echo "fmin_inward_b{$&band}_mhz = $&lo_in"
  echo "fmax_inward_b{$&band}_mhz = $&hi_in"
  let band = band + 1
end

let overlap_min = 1e3
let overlap_in_min = 1e3
let band = 0
while band < 3
  let ov = 100*(fmax[band]/fmin[band + 1] - 1)
  let ov_in = 100*(fmax_in[band]/fmin_in[band + 1] - 1)
  echo "overlap_b{$&band}_pct = $&ov"
  echo "overlap_inward_b{$&band}_pct = $&ov_in"
  if ov < overlap_min
    let overlap_min = ov
  end
  if ov_in < overlap_in_min
    let overlap_in_min = ov_in
  end
  let band = band + 1
end
let f_lo = fmin[0]
let f_hi = fmax[3]
let f_lo_in = fmin_in[0]
let f_hi_in = fmax_in[3]
echo "fmin_mhz = $&f_lo"
echo "fmax_mhz = $&f_hi"
echo "overlap_min_pct = $&overlap_min"
echo "fmin_inward_mhz = $&f_lo_in"
echo "fmax_inward_mhz = $&f_hi_in"
echo "overlap_inward_min_pct = $&overlap_in_min"

* band holding 20 ns nearest the middle of its vctrl range
let target = 20n
let middle = (vlo + vhi)/2
let best = 10
let pick = -1
let v20 = 0
let band = 0
while band < 4
  let point = 0
  while point < 11
    let d1 = delay[12*band + point]
    let d2 = delay[12*band + point + 1]
    if d1 >= target and d2 < target
      let f1 = 1/d1
      let f2 = 1/d2
      let vx = grid[point] + (grid[point + 1] - grid[point])*(1/target - f1)/(f2 - f1)
      if abs(vx - middle) < best and vx >= vlo and vx <= vhi
        let best = abs(vx - middle)
        let pick = band
        let v20 = vx
      end
    end
    let point = point + 1
  end
  let band = band + 1
end

if pick < 0
  echo "line_tuning: no band holds 20 ns between the thresholds"
  let failures = failures + 1
else
  let bit0 = vsup*(pick % 2)
  let bit1 = vsup*floor(pick/2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  let step = 0.025
  let tstop = 30n

* slope from two runs either side
  let vcv = v20 - step
  alter vc dc = $&vcv
  tran 0.05n $&tstop 0 0.05n
  let run#delay = 0
  meas tran run#delay trig v(ph0) val=$&vhalf rise=1 targ v(ph24) val=$&vhalf rise=1
  let const.d_minus = run#delay
  destroy all
  let vcv = v20 + step
  alter vc dc = $&vcv
  tran 0.05n $&tstop 0 0.05n
  let run#delay = 0
  meas tran run#delay trig v(ph0) val=$&vhalf rise=1 targ v(ph24) val=$&vhalf rise=1
  let const.d_plus = run#delay
  destroy all
  let simulated = simulated + 2*tstop
  if d_minus <= 0 or d_plus <= 0
    echo "line_tuning: slope runs lost the ph24 edge"
    let failures = failures + 1
  end
  let kdl = (d_minus - d_plus)/(2*step)
  let v20 = v20 + (0.5*(d_minus + d_plus) - target)/kdl

* pump current and loop gain at the 20 ns point
  alter vc dc = $&v20
  op
  let const.iicp = i(vicp)
  destroy all
  let gain = iicp*kdl/4.06p
  let kdl_ns = kdl*1e9
  let iicp_ua = iicp*1e6
  echo "band_20ns = $&pick"
  echo "vctrl_20ns = $&v20"
  echo "kdl_ns_per_v = $&kdl_ns"
  echo "icp_ua = $&iicp_ua"
  echo "loop_gain = $&gain"

* line power, 50 MHz reference at the 20 ns point
  alter @vsrc[pulse] = [ 0 $&vsup 1n 150p 150p 9.85n 20n ]
  tran 0.1n 62n 0 0.1n
  meas tran run#iavg avg i(vline) from=42n to=62n
  let const.power_mw = -run#iavg*vsup*1e3
  destroy all
  let simulated = simulated + 62n
  echo "power_mw = $&power_mw"
end

let simulated_ns = simulated*1e9
echo "simulated_ns = $&simulated_ns"
echo "failed_measures = $&failures"
rusage time
.endc
.end
