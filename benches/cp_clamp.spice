* cp_clamp: low clamp on vctrl with the down source held on
.include corner.inc
.include cells/cp.spice
.include cells/loopcap.spice

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vcl vcl0 0 {13/48*vdd}
Rcl vcl0 vcl 50k
Vpr vpr0 0 {0.58*vdd}
Rpr vpr0 vpr 15k

* down held on from 0.6 V, 25 uA and 50 uA
Xdn25 lo hi hi lo lo lo vpr vcl icp25 vc25 vdd 0 cp
Xcap25 vc25 0 loopcap
Ic25 icp25 0 25u
Xdn50 lo hi hi lo lo lo vpr vcl icp50 vc50 vdd 0 cp
Xcap50 vc50 0 loopcap
Ic50 icp50 0 50u

* leakage into vctrl at 0.45 V, both sources idle
Xlk lo hi lo hi lo lo vpr vcl icplk vclk vdd 0 cp
Iclk icplk 0 25u
Vlk vclk 0 0.45

.ic v(vc25)=0.6 v(vc50)=0.6
.control
set num_threads=1
tran 50p 400n
meas tran cp_vctrl_min25 min v(vc25) from=20n to=400n
meas tran cp_vctrl_min50 min v(vc50) from=20n to=400n
meas tran cp_vctrl_end25 avg v(vc25) from=350n to=400n
meas tran cp_vctrl_end50 avg v(vc50) from=350n to=400n
meas tran vpp25max max v(vc25) from=300n to=400n
meas tran vpp25min min v(vc25) from=300n to=400n
meas tran vpp50max max v(vc50) from=300n to=400n
meas tran vpp50min min v(vc50) from=300n to=400n
meas tran vclamp_level avg v(vcl) from=350n to=400n
let cp_ripple25_mv = 1e3*(vpp25max - vpp25min)
let cp_ripple50_mv = 1e3*(vpp50max - vpp50min)
let cp_clamp_margin_mv = 1e3*(min(cp_vctrl_min25, cp_vctrl_min50) - vclamp_level)
meas tran ileak avg i(Vlk) from=350n to=400n
let cp_leak_na = 1e9*abs(ileak)
print cp_ripple25_mv cp_ripple50_mv cp_clamp_margin_mv cp_leak_na
.endc
.end
