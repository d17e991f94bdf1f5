line taps: tap spacing under the macro's tap loads, starved-node capacitance
.include corner.inc
.include cells/refrx.spice
.include cells/line.spice

* receivers on the taps, gate for gate as in pfd, hlock, sampler and mult
.subckt rx_gate a vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
Cy y vss 3f
.ends rx_gate

.subckt rx_pfd a vdd vss
XMP1 y1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMN1 y1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP2 y2 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMN2 y2 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Cy1 y1 vss 3f
Cy2 y2 vss 3f
.ends rx_pfd

Vdd vdd 0 'vdd'

* reference through 1 kOhm into the receiver
Vsrc src 0 pulse(0 'vdd' 1n 250p 250p 1u 2u)
Rsrc src ref_in 1k
XRX ref_in in vdd 0 refrx

* band 2, vctrl mid-band
Vc vctrl 0 'vdd*0.48'
Vb0 band0 0 0
Vb1 band1 0 'vdd'

* pump input as in cp
Vicp vdd icps 0
XMPL icp icp icps vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u

XL in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12
+ ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl band0 band1 icp vdd 0 line

* tap loads and wire estimates of dll_core
XG0_0 ph0 vdd 0 rx_pfd
XG0_1 ph0 vdd 0 rx_gate
XG0_2 ph0 vdd 0 rx_gate
XG0_3 ph0 vdd 0 rx_gate
Cw0 ph0 0 9f
XG1_0 ph1 vdd 0 rx_gate
Cw1 ph1 0 3f
XG2_0 ph2 vdd 0 rx_gate
Cw2 ph2 0 3f
XG3_0 ph3 vdd 0 rx_gate
Cw3 ph3 0 3f
XG4_0 ph4 vdd 0 rx_gate
Cw4 ph4 0 3f
XG5_0 ph5 vdd 0 rx_gate
Cw5 ph5 0 3f
XG6_0 ph6 vdd 0 rx_gate
XG6_1 ph6 vdd 0 rx_gate
Cw6 ph6 0 7f
XG7_0 ph7 vdd 0 rx_gate
Cw7 ph7 0 3f
XG8_0 ph8 vdd 0 rx_pfd
XG8_1 ph8 vdd 0 rx_gate
XG8_2 ph8 vdd 0 rx_gate
Cw8 ph8 0 8f
XG9_0 ph9 vdd 0 rx_gate
Cw9 ph9 0 3f
XG10_0 ph10 vdd 0 rx_gate
Cw10 ph10 0 3f
XG11_0 ph11 vdd 0 rx_gate
Cw11 ph11 0 3f
XG12_0 ph12 vdd 0 rx_gate
Cw12 ph12 0 3f
XG13_0 ph13 vdd 0 rx_gate
Cw13 ph13 0 3f
XG14_0 ph14 vdd 0 rx_gate
Cw14 ph14 0 3f
XG15_0 ph15 vdd 0 rx_gate
Cw15 ph15 0 3f
XG16_0 ph16 vdd 0 rx_gate
XG16_1 ph16 vdd 0 rx_gate
Cw16 ph16 0 7f
XG17_0 ph17 vdd 0 rx_gate
Cw17 ph17 0 3f
XG18_0 ph18 vdd 0 rx_gate
Cw18 ph18 0 3f
XG19_0 ph19 vdd 0 rx_gate
Cw19 ph19 0 3f
XG20_0 ph20 vdd 0 rx_gate
Cw20 ph20 0 3f
XG21_0 ph21 vdd 0 rx_gate
Cw21 ph21 0 3f
XG22_0 ph22 vdd 0 rx_gate
Cw22 ph22 0 3f
XG23_0 ph23 vdd 0 rx_gate
XG23_1 ph23 vdd 0 rx_gate
Cw23 ph23 0 7f
XG24_0 ph24 vdd 0 rx_pfd
XG24_1 ph24 vdd 0 rx_gate
Cw24 ph24 0 5f

* starver unit copy on the line's vbn, drain held at mid swing
Vunit unit 0 'vdd/2'
XMU unit xl.vbn 0 0 sg13_lv_nmos w=6u l=1u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u

.nodeset v(xl.vbn)=0.42 v(xl.vbp)=0.61 v(xl.gv)=0.7 v(xl.gf)=0.61 v(xl.gs)=0.63 v(xl.vs)=0.33 v(xl.vf)=0.55
.option noopiter rshunt=1e12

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

tran 10p 40n 0 10p

* st falls with the starver current below the charge shared at switch-on,
* so C = I dt / dV is taken on the lower part of the fall
let vupper = 0.5*vsup
let vlower = 0.25*vsup
meas tran st#upper when v(xl.x12.xa.st)=$&vupper fall=1
meas tran st#lower when v(xl.x12.xa.st)=$&vlower fall=1
let cnode = iunit*(st#lower - st#upper)/(vupper - vlower)*1e15

* tap rise times
let times = vector(25)
meas tran t#0 when v(ph0)=$&vhalf rise=1
let times[0] = t#0
meas tran t#1 when v(ph1)=$&vhalf rise=1
let times[1] = t#1
meas tran t#2 when v(ph2)=$&vhalf rise=1
let times[2] = t#2
meas tran t#3 when v(ph3)=$&vhalf rise=1
let times[3] = t#3
meas tran t#4 when v(ph4)=$&vhalf rise=1
let times[4] = t#4
meas tran t#5 when v(ph5)=$&vhalf rise=1
let times[5] = t#5
meas tran t#6 when v(ph6)=$&vhalf rise=1
let times[6] = t#6
meas tran t#7 when v(ph7)=$&vhalf rise=1
let times[7] = t#7
meas tran t#8 when v(ph8)=$&vhalf rise=1
let times[8] = t#8
meas tran t#9 when v(ph9)=$&vhalf rise=1
let times[9] = t#9
meas tran t#10 when v(ph10)=$&vhalf rise=1
let times[10] = t#10
meas tran t#11 when v(ph11)=$&vhalf rise=1
let times[11] = t#11
meas tran t#12 when v(ph12)=$&vhalf rise=1
let times[12] = t#12
meas tran t#13 when v(ph13)=$&vhalf rise=1
let times[13] = t#13
meas tran t#14 when v(ph14)=$&vhalf rise=1
let times[14] = t#14
meas tran t#15 when v(ph15)=$&vhalf rise=1
let times[15] = t#15
meas tran t#16 when v(ph16)=$&vhalf rise=1
let times[16] = t#16
meas tran t#17 when v(ph17)=$&vhalf rise=1
let times[17] = t#17
meas tran t#18 when v(ph18)=$&vhalf rise=1
let times[18] = t#18
meas tran t#19 when v(ph19)=$&vhalf rise=1
let times[19] = t#19
meas tran t#20 when v(ph20)=$&vhalf rise=1
let times[20] = t#20
meas tran t#21 when v(ph21)=$&vhalf rise=1
let times[21] = t#21
meas tran t#22 when v(ph22)=$&vhalf rise=1
let times[22] = t#22
meas tran t#23 when v(ph23)=$&vhalf rise=1
let times[23] = t#23
meas tran t#24 when v(ph24)=$&vhalf rise=1
let times[24] = t#24

* spacing spread over the 24 gaps
let gaps = vector(24)
let k = 0
while k < 24
  let gaps[k] = times[k + 1] - times[k]
  let gap = gaps[k]*1e12
  echo "gap_{$&k}_ps = $&gap"
  let k = k + 1
end
let gap_mean_ps = mean(gaps)*1e12
let gap_min_ps = vecmin(gaps)*1e12
let gap_max_ps = vecmax(gaps)*1e12
let spread_ps = gap_max_ps - gap_min_ps
let spread_pct = 100*spread_ps/gap_mean_ps
let unit_ua = iunit*1e6
echo "unit_current_ua = $&unit_ua"
echo "starved_node_ff = $&cnode"
echo "gap_mean_ps = $&gap_mean_ps"
echo "gap_min_ps = $&gap_min_ps"
echo "gap_max_ps = $&gap_max_ps"
echo "tap_spacing_spread_ps = $&spread_ps"
echo "tap_spacing_spread_pct = $&spread_pct"
rusage time
.endc
.end
