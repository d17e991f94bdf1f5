line bias step: pump current and vbp after a 10 mV vctrl step and a 30 mV supply step, line at rest
.include corner.inc
.include cells/line.spice

Vdd vdd 0 pwl(0 'vdd' 200n 'vdd' 200.1n 'vdd+0.03')
Vin in 0 0
Vc vctrl 0 pwl(0 'vdd/2' 50n 'vdd/2' 50.05n 'vdd/2+0.01')
Vb0 band0 0 'vdd'
Vb1 band1 0 0

* pump input: diode PMOS as in the charge pump
Vicp vdd icps 0
XMPL icp icp icps vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u

XL in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12
+ ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl band0 band1 icp vdd 0 line

.nodeset v(xl.vbn)=0.42 v(xl.vbp)=0.61 v(xl.gv)=0.7 v(xl.gf)=0.61 v(xl.gs)=0.63 v(xl.vs)=0.33 v(xl.vf)=0.55
.option noopiter rshunt=1e12

.control
set num_threads=1
option method=trap
tran 10p 350n 0 20p

* vctrl step at 50 ns
meas tran i0 avg i(vicp) from=40n to=50n
meas tran i1 avg i(vicp) from=180n to=200n
meas tran p0 avg v(xl.vbp) from=40n to=50n
meas tran p1 avg v(xl.vbp) from=180n to=200n
meas tran imax max i(vicp) from=50n to=200n
meas tran pmin min v(xl.vbp) from=50n to=200n
meas tran ia find i(vicp) at=52.5n
meas tran ib find i(vicp) at=55n
meas tran ic find i(vicp) at=60n
meas tran pa find v(xl.vbp) at=52.5n
meas tran pb find v(xl.vbp) at=55n
let icp_step_pct = 100 * (i1 - i0) / i0
let icp_share_2p5ns = (ia - i0) / (i1 - i0)
let icp_share_5ns = (ib - i0) / (i1 - i0)
let icp_share_10ns = (ic - i0) / (i1 - i0)
let icp_overshoot_pct = 100 * (imax - i1) / (i1 - i0)
let vbp_share_2p5ns = (pa - p0) / (p1 - p0)
let vbp_share_5ns = (pb - p0) / (p1 - p0)
let vbp_overshoot_pct = 100 * (p1 - pmin) / (p0 - p1)
let level = i0 + 0.632 * (i1 - i0)
meas tran t63 when i(vicp)=$&level cross=1 from=50n
let icp_tau_ns = (t63 - 50.05e-9) * 1e9
print icp_step_pct icp_tau_ns icp_share_2p5ns icp_share_5ns icp_share_10ns icp_overshoot_pct
print vbp_share_2p5ns vbp_share_5ns vbp_overshoot_pct

* supply step at 200 ns, deviations in % of the settled current
meas tran j1 avg i(vicp) from=330n to=350n
meas tran jmax max i(vicp) from=200n to=350n
meas tran jmin min i(vicp) from=200n to=350n
meas tran ja find i(vicp) at=205n
meas tran jb find i(vicp) at=210n
meas tran jc find i(vicp) at=220n
let supply_step_pct = 100 * (j1 - i1) / i1
let supply_peak_pct = 100 * (jmax - j1) / j1
let supply_dip_pct = 100 * (j1 - jmin) / j1
let supply_off_5ns_pct = 100 * (ja - j1) / j1
let supply_off_10ns_pct = 100 * (jb - j1) / j1
let supply_off_20ns_pct = 100 * (jc - j1) / j1
print supply_step_pct supply_peak_pct supply_dip_pct supply_off_5ns_pct supply_off_10ns_pct supply_off_20ns_pct
.endc
.end
