line taps: starved-node capacitance and tap load sensitivity
.include corner.inc
.include cells/line.spice

* gate load standing in for the tap's receivers
.subckt gateload a vdd vss
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends gateload

Vdd vdd 0 'vdd'

* reference through 1 kOhm and two inverters
Vsrc src 0 pulse(0 'vdd' 1n 150p 150p 1u 2u)
Rsrc src drv 1k
XMD1P n1 drv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMD1N n1 drv 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMD2P in n1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMD2N in n1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* band 2 near the 50 MHz point
Vc vctrl 0 0.6
Vb0 band0 0 0
Vb1 band1 0 'vdd'

Vicp vdd icps 0
XMPL icp icp icps vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

XL in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12
+ ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl band0 band1 icp vdd 0 line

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

* starver unit copy on the line's vbn, drain held at mid swing
Vunit unit 0 'vdd/2'
XMU unit xl.vbn 0 0 sg13_lv_nmos w=5u l=2.5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* extra 10 fF on tap 12 only
XCX ph12 0 cap_cmim w=2.5u l=2.5u

.nodeset v(xl.core)=0.55 v(xl.vbn)=0.35 v(xl.vbp)=0.6 v(xl.nf)=0.42

.control
set num_threads=1
option method=trap
let vsup = 0
let iunit = 0
op
let const.vsup = v(vdd)
let const.iunit = -i(vunit)
destroy all
let vhalf = vsup/2

tran 5p 30n 0 5p

* st falls with the starver current, so C = I dt / dV across mid swing
let vupper = 0.65*vsup
let vlower = 0.35*vsup
meas tran st#upper when v(xl.x12.st)=$&vupper fall=1
meas tran st#lower when v(xl.x12.st)=$&vlower fall=1
let cnode = iunit*(st#lower - st#upper)/(vupper - vlower)*1e15

* tap 12 carries the extra load, tap 6 is the control
meas tran t#5 when v(ph5)=$&vhalf rise=1
meas tran t#6 when v(ph6)=$&vhalf rise=1
meas tran t#7 when v(ph7)=$&vhalf rise=1
meas tran t#11 when v(ph11)=$&vhalf rise=1
meas tran t#12 when v(ph12)=$&vhalf rise=1
meas tran t#13 when v(ph13)=$&vhalf rise=1
let shift_ps = 0.5*((t#12 - t#11) - (t#13 - t#12))*1e12
let control_ps = 0.5*((t#6 - t#5) - (t#7 - t#6))*1e12
let unit_ua = iunit*1e6
echo "unit_current_ua = $&unit_ua"
echo "starved_node_ff = $&cnode"
echo "tap_shift_10ff_ps = $&shift_ps"
echo "tap_shift_control_ps = $&control_ps"
rusage time
.endc
.end
