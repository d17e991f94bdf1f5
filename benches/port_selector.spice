port selector: the original's two-level NMOS pass-gate selector on a line tap, against the tap buffer
.include corner.inc
.include cells/refrx.spice
.include cells/line.spice

* copy of the line's tap buffer, first inverter on its own supply pin
.subckt sel_buf in mid out vdd vin vss
XMP1 mid in vin vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u $ as line_tapbuf
XMN1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u $ as line_tapbuf
XMP2 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ as line_tapbuf
XMN2 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ as line_tapbuf
.ends sel_buf

* ph0's receivers and wire
.subckt sel_load a vdd vss
XMP0 y0 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ PFD input
XMN0 y0 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ PFD input
XMP1 y1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ PFD input
XMN1 y1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ PFD input
XMP2 y2 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ receiver gate
XMN2 y2 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ receiver gate
XMP3 y3 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ receiver gate
XMN3 y3 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ receiver gate
XMP4 y4 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ receiver gate
XMN4 y4 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ receiver gate
Cw a vss 9f
.ends sel_load

* 21:1 selector as 7:1 then 3:1, one path on and the rest off
.subckt sel_tree in out sel vss
XMS1 in sel n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ twice a receiver's NMOS, as the stage's own switch
XMO1 vss vss n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ off branch, same size as the on one
XMO2 vss vss n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ off branch, same size as the on one
XMO3 vss vss n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ off branch, same size as the on one
XMO4 vss vss n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ off branch, same size as the on one
XMO5 vss vss n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ off branch, same size as the on one
XMO6 vss vss n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ off branch, same size as the on one
Cw1 n1 vss 2f
XMS2 n1 sel out vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as XMS1
XMO7 vss vss out vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ off branch, same size as the on one
XMO8 vss vss out vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ off branch, same size as the on one
Cw2 out vss 2f
.ends sel_tree

Vdd vdd 0 'vdd'
Via via 0 'vdd'
Vib vib 0 'vdd'
Vic vic 0 'vdd'

* reference at 50 MHz through 1 kOhm into the receiver
Vsrc src 0 pulse(0 'vdd' 1n 250p 250p 9.75n 20n)
Rsrc src ref_in 1k
XRX ref_in in vdd 0 refrx

* band 2, vctrl mid-band
Vc vctrl 0 'vdd*0.48'
Vb0 band0 0 0
Vb1 band1 0 'vdd'

* pump input as in cp
Vicp vdd icps 0
XMPL icp icp icps vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ pump diode as in cp

XL in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12
+ ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl band0 band1 icp vdd 0 line

* select high from a logic gate on vdd
XMSP sel 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ receiver-sized gate, holds sel at vdd
XMSN sel 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ receiver-sized gate, holds sel at vdd
Cws sel 0 2f

* three paths from tap 4: buffer alone, selector then buffer, selector with the thesis's restoring PMOS
XBA xl.t4 mida pha vdd via 0 sel_buf
XLA pha vdd 0 sel_load
XTB xl.t4 nb sel 0 sel_tree
XBB nb midb phb vdd vib 0 sel_buf
XLB phb vdd 0 sel_load
XTC xl.t4 nc sel 0 sel_tree
XBC nc midc phc vdd vic 0 sel_buf
XLC phc vdd 0 sel_load
XMR nc midc vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, so the pass gates still pull nc down through it

.nodeset v(xl.vbn)=0.42 v(xl.vbp)=0.61 v(xl.gv)=0.7 v(xl.gf)=0.61 v(xl.gs)=0.63 v(xl.vs)=0.33 v(xl.vf)=0.55
.option noopiter rshunt=1e12

.control
set num_threads=1
option method=trap
let vsup = 0
op
let const.vsup = v(vdd)
destroy all
let vhalf = vsup/2

tran 5p 24n 0 5p

* tap 4 edges, levels 1 ns before the fall
* The next stage's edge kicks tap 4 above vdd through its Miller capacitance
* just ahead of the fall, so the levels are read before that.
meas tran t4r when v(xl.t4)=$&vhalf rise=1
meas tran t4f when v(xl.t4)=$&vhalf fall=1
let tend = t4f - 1n
meas tran select find v(sel) at=$&tend
meas tran tap_high find v(xl.t4) at=$&tend
meas tran pass_high find v(nb) at=$&tend
meas tran restored_high find v(nc) at=$&tend
meas tran ia find i(via) at=$&tend
meas tran ib find i(vib) at=$&tend
meas tran ic find i(vic) at=$&tend
let select_v = select
let tap_high_v = tap_high
let pass_high_v = pass_high
let restored_high_v = restored_high
let pass_loss_v = vsup - pass_high
let buffer_static_ua = -ia*1e6
let pass_static_ua = -ib*1e6
let restored_static_ua = -ic*1e6
echo "select_v = $&select_v"
echo "tap_high_v = $&tap_high_v"
echo "pass_high_v = $&pass_high_v"
echo "pass_loss_v = $&pass_loss_v"
echo "restored_high_v = $&restored_high_v"
echo "buffer_static_ua = $&buffer_static_ua"
echo "pass_static_ua = $&pass_static_ua"
echo "restored_static_ua = $&restored_static_ua"

* delays from tap 4, a path that never crosses vdd/2 is printed as such
meas tran a_max max v(pha) from=$&t4r to=$&t4f
meas tran b_max max v(phb) from=$&t4r to=$&t4f
meas tran c_max max v(phc) from=$&t4r to=$&t4f
if a_max < vhalf
  echo "Error: the tap buffer copy never rises"
  quit 1
end
meas tran par when v(pha)=$&vhalf rise=1
meas tran paf when v(pha)=$&vhalf fall=1
let buffer_rise_ps = (par - t4r)*1e12
let buffer_fall_ps = (paf - t4f)*1e12
let tap_high_ns = (t4f - t4r)*1e9
let buffer_high_ns = (paf - par)*1e9
echo "buffer_rise_ps = $&buffer_rise_ps"
echo "buffer_fall_ps = $&buffer_fall_ps"
echo "tap_high_ns = $&tap_high_ns"
echo "buffer_high_ns = $&buffer_high_ns"
if b_max > vhalf
  meas tran nbr when v(nb)=$&vhalf rise=1
  let pass_node_rise_ps = (nbr - t4r)*1e12
  echo "pass_node_rise_ps = $&pass_node_rise_ps"
  meas tran pbr when v(phb)=$&vhalf rise=1
  meas tran pbf when v(phb)=$&vhalf fall=1
  let pass_rise_ps = (pbr - t4r)*1e12
  let pass_fall_ps = (pbf - t4f)*1e12
  let pass_added_rise_ps = pass_rise_ps - buffer_rise_ps
  let pass_added_fall_ps = pass_fall_ps - buffer_fall_ps
  echo "pass_rise_ps = $&pass_rise_ps"
  echo "pass_fall_ps = $&pass_fall_ps"
  echo "pass_added_rise_ps = $&pass_added_rise_ps"
  echo "pass_added_fall_ps = $&pass_added_fall_ps"
  let pass_high_ns = (pbf - pbr)*1e9
  echo "pass_high_ns = $&pass_high_ns"
else
  echo "pass path never rises: highest output $&b_max V"
end
if c_max > vhalf
  meas tran pcr when v(phc)=$&vhalf rise=1
  meas tran pcf when v(phc)=$&vhalf fall=1
  let restored_rise_ps = (pcr - t4r)*1e12
  let restored_fall_ps = (pcf - t4f)*1e12
  let restored_added_rise_ps = restored_rise_ps - buffer_rise_ps
  let restored_added_fall_ps = restored_fall_ps - buffer_fall_ps
  echo "restored_rise_ps = $&restored_rise_ps"
  echo "restored_fall_ps = $&restored_fall_ps"
  echo "restored_added_rise_ps = $&restored_added_rise_ps"
  echo "restored_added_fall_ps = $&restored_added_fall_ps"
else
  echo "restored path never rises: highest output $&c_max V"
end
rusage time
.endc
.end
