* cp_currents: pump currents, matching and idle buffer tracking over the vctrl window
.include corner.inc
.include cells/cp.spice

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vc vc 0 0.6

* The clamp references sit at 0.25 V and 0.90 V here so that both clamps stay off over the sweep.
Vcl vcl0 0 0.25
Rcl vcl0 vcl 50k
Vclh vclh0 0 0.90
Rclh vclh0 vclh 50k
Vclhl vclhl0 0 {32/48*vdd}
Rclhl vclhl0 vclhl 50k
Vpr vpr0 0 {0.58*vdd}
Rpr vpr0 vpr 15k

* up only, down only, both idle, both on at 25 uA
Xup25 hi lo lo hi lo lo vpr vcl vclh icpu25 vcu25 vdd 0 cp
Xdn25 lo hi hi lo lo lo vpr vcl vclh icpd25 vcd25 vdd 0 cp
Xid25 lo hi lo hi lo lo vpr vcl vclh icpi25 vci25 vddc 0 cp
Xon25 hi lo hi lo lo lo vpr vcl vclh icpo25 vco25 vdd 0 cp
Iu25 icpu25 0 25u
Id25 icpd25 0 25u
Ii25 icpi25 0 25u
Io25 icpo25 0 25u
Vmu25 vc vcu25 0
Vmd25 vc vcd25 0
Vmi25 vc vci25 0
Vmo25 vc vco25 0

* both idle with the high clamp at its ladder level, read up to v_hi
Xih25 lo hi lo hi lo lo vpr vcl vclhl icpih25 vcih25 vdd 0 cp
Iih25 icpih25 0 25u
Vmih25 vc vcih25 0

* the same at 50 uA
Xup50 hi lo lo hi lo lo vpr vcl vclh icpu50 vcu50 vdd 0 cp
Xdn50 lo hi hi lo lo lo vpr vcl vclh icpd50 vcd50 vdd 0 cp
Xid50 lo hi lo hi lo lo vpr vcl vclh icpi50 vci50 vdd 0 cp
Xon50 hi lo hi lo lo lo vpr vcl vclh icpo50 vco50 vdd 0 cp
Iu50 icpu50 0 50u
Id50 icpd50 0 50u
Ii50 icpi50 0 50u
Io50 icpo50 0 50u
Vmu50 vc vcu50 0
Vmd50 vc vcd50 0
Vmi50 vc vci50 0
Vmo50 vc vco50 0

.control
set num_threads=1
save all @n.xid25.xmc8.nsg13_lv_nmos[ids] @n.xid25.xmc8.nsg13_lv_nmos[idb] @n.xid25.xmc8.nsg13_lv_nmos[igd]
+ @n.xid25.xmh8.nsg13_lv_pmos[ids] @n.xid25.xmh8.nsg13_lv_pmos[idb] @n.xid25.xmh8.nsg13_lv_pmos[igd]
+ @n.xid25.xmc0.nsg13_lv_pmos[ids] @n.xid25.xmw.nsg13_lv_nmos[ids]
+ @n.xid25.xmh0.nsg13_lv_nmos[ids] @n.xid25.xmwh.nsg13_lv_pmos[ids]
dc Vc 0.35 0.80 0.01

* currents into vctrl, positive for up
let iup25 = -i(Vmu25)
let idn25 = i(Vmd25)
let iup50 = -i(Vmu50)
let idn50 = i(Vmd50)
let mis25 = 200*(iup25 - idn25)/(iup25 + idn25)
let mis50 = 200*(iup50 - idn50)/(iup50 + idn50)
let cp_iup25_ua = 1e6*iup25[22]
let cp_idn25_ua = 1e6*idn25[22]
let cp_iup50_ua = 1e6*iup50[22]
let cp_idn50_ua = 1e6*idn50[22]
let cp_mismatch25_pct = vecmax(abs(mis25))
let cp_mismatch50_pct = vecmax(abs(mis50))
let cp_mismatch_pct = max(cp_mismatch25_pct, cp_mismatch50_pct)
print cp_iup25_ua cp_idn25_ua cp_iup50_ua cp_idn50_ua
print cp_mismatch25_pct cp_mismatch50_pct cp_mismatch_pct

* idle buffer error, both sources idle and both on
let eidle = v(xid25.idle) - v(vc)
let eon = v(xon25.idle) - v(vc)
let eidle50 = v(xid50.idle) - v(vc)
let eon50 = v(xon50.idle) - v(vc)
let cp_idle_error_mv = 1e3*max(max(vecmax(abs(eidle)), vecmax(abs(eon))), max(vecmax(abs(eidle50)), vecmax(abs(eon50))))
let cp_idle_error_on_mv = 1e3*vecmax(abs(eon))
print cp_idle_error_mv cp_idle_error_on_mv

* supply power of one idle pump at 25 uA, line current included
let cp_power_uw = 1e6*vecmax(-i(Vddc))*v(vddc)[0]
print cp_power_uw

* quiescent current into vctrl, both idle, at 0.35 to 0.80 V in 50 mV steps
let iq = -1e9*i(Vmi25)
let cp_quiescent_0p35_na = iq[0]
let cp_quiescent_0p40_na = iq[5]
let cp_quiescent_0p45_na = iq[10]
let cp_quiescent_0p50_na = iq[15]
let cp_quiescent_0p55_na = iq[20]
let cp_quiescent_0p60_na = iq[25]
let cp_quiescent_0p65_na = iq[30]
let cp_quiescent_0p70_na = iq[35]
let cp_quiescent_0p75_na = iq[40]
let cp_quiescent_0p80_na = iq[45]
let cp_idle_leak_na = vecmax(abs(iq))
print cp_quiescent_0p35_na cp_quiescent_0p40_na cp_quiescent_0p45_na cp_quiescent_0p50_na cp_quiescent_0p55_na
print cp_quiescent_0p60_na cp_quiescent_0p65_na cp_quiescent_0p70_na cp_quiescent_0p75_na cp_quiescent_0p80_na
print cp_idle_leak_na
let vhi_level = 30/48*v(vdd)[0]
let iqh = -1e9*i(Vmih25)
let cp_idle_leak_vhi_na = vecmax(abs(iqh)*(v(vc) le vhi_level))
print cp_idle_leak_vhi_na

* the clamp's share, every current at the drain of its output switch
let clamp = abs(@n.xid25.xmc8.nsg13_lv_nmos[ids]) + abs(@n.xid25.xmc8.nsg13_lv_nmos[idb]) + abs(@n.xid25.xmc8.nsg13_lv_nmos[igd])
let cp_clamp_off_leak_na = 1e9*vecmax(clamp)
print cp_clamp_off_leak_na
* The high clamp's switch has its well at idle, so its drain junction carries the idle buffer's
* error across it and the signed sum at its drain is the current it takes from vctrl.
let clamph = @n.xid25.xmh8.nsg13_lv_pmos[ids] + @n.xid25.xmh8.nsg13_lv_pmos[idb] + @n.xid25.xmh8.nsg13_lv_pmos[igd]
let cp_clamph_off_leak_na = 1e9*vecmax(abs(clamph))
print cp_clamph_off_leak_na

* static supply current of each clamp while off, tail and follower
let lowstatic = abs(@n.xid25.xmc0.nsg13_lv_pmos[ids]) + abs(@n.xid25.xmw.nsg13_lv_nmos[ids])
let highstatic = abs(@n.xid25.xmh0.nsg13_lv_nmos[ids]) + abs(@n.xid25.xmwh.nsg13_lv_pmos[ids])
let cp_clamp_static_ua = 1e6*vecmax(lowstatic)
let cp_clamph_static_ua = 1e6*vecmax(highstatic)
print cp_clamp_static_ua cp_clamph_static_ua
.endc
.end
