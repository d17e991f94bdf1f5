* cp_clamp: low clamp with the down source held on, high clamp with up and fwin held on
.include corner.inc
.include cells/cp.spice
.include cells/loopcap.spice

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vcl vcl0 0 {13/48*vdd}
Rcl vcl0 vcl 50k
Vclh vclh0 0 {32/48*vdd}
Rclh vclh0 vclh 50k
Vpr vpr0 0 {0.58*vdd}
Rpr vpr0 vpr 15k

* down held on from 0.6 V, 25 uA and 50 uA
Xdn25 lo hi hi lo lo lo vpr vcl vclh icp25 vc25 vdd 0 cp
Xcap25 vc25 0 loopcap
Ic25 icp25 0 25u
Xdn50 lo hi hi lo lo lo vpr vcl vclh icp50 vc50 vdd 0 cp
Xcap50 vc50 0 loopcap
Ic50 icp50 0 50u

* up and fwin held on from 0.6 V, 25 uA, 50 uA and 100 uA, the last above band 3 at fast
Xup25 hi lo lo hi hi lo vpr vcl vclh icpu25 vu25 vdd 0 cp
Xcapu25 vu25 0 loopcap
Icu25 icpu25 0 25u
Xup50 hi lo lo hi hi lo vpr vcl vclh icpu50 vu50 vdd 0 cp
Xcapu50 vu50 0 loopcap
Icu50 icpu50 0 50u
Xup100 hi lo lo hi hi lo vpr vcl vclh icpu100 vu100 vdd 0 cp
Xcapu100 vu100 0 loopcap
Icu100 icpu100 0 100u

* leakage into vctrl at 0.45 V, both sources idle
Xlk lo hi lo hi lo lo vpr vcl vclh icplk vclk vdd 0 cp
Iclk icplk 0 25u
Vlk vclk 0 0.45

.ic v(vc25)=0.6 v(vc50)=0.6 v(vu25)=0.6 v(vu50)=0.6 v(vu100)=0.6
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

* high clamp
meas tran cp_vctrl_max_up25 max v(vu25) from=20n to=400n
meas tran cp_vctrl_max_up50 max v(vu50) from=20n to=400n
meas tran cp_vctrl_max_up100 max v(vu100) from=20n to=400n
meas tran cp_vctrl_end_up25 avg v(vu25) from=350n to=400n
meas tran cp_vctrl_end_up50 avg v(vu50) from=350n to=400n
meas tran cp_vctrl_end_up100 avg v(vu100) from=350n to=400n
meas tran upp25max max v(vu25) from=300n to=400n
meas tran upp25min min v(vu25) from=300n to=400n
meas tran upp50max max v(vu50) from=300n to=400n
meas tran upp50min min v(vu50) from=300n to=400n
meas tran upp100max max v(vu100) from=300n to=400n
meas tran upp100min min v(vu100) from=300n to=400n
meas tran vclamph_level avg v(vclh) from=350n to=400n
let cp_ripple_up25_mv = 1e3*(upp25max - upp25min)
let cp_ripple_up50_mv = 1e3*(upp50max - upp50min)
let cp_ripple_up100_mv = 1e3*(upp100max - upp100min)
let cp_vctrl_max_up = max(max(cp_vctrl_max_up25, cp_vctrl_max_up50), cp_vctrl_max_up100)
let cp_high_overshoot_mv = 1e3*(cp_vctrl_max_up - vclamph_level)
let cp_high_settled_mv = 1e3*(max(max(cp_vctrl_end_up25, cp_vctrl_end_up50), cp_vctrl_end_up100) - vclamph_level)
print cp_vctrl_max_up cp_high_overshoot_mv cp_high_settled_mv
print cp_ripple_up25_mv cp_ripple_up50_mv cp_ripple_up100_mv
.endc
.end
