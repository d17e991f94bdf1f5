* line: 25-stage current-starved delay line with replica bias

.subckt line in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12
+ ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl band0 band1 icp vdd vss

* Ratios are made by counting identical units or fingers. In this kit a wide
* single-finger device does not carry W times the current of a narrow one.

* starver units, shared by the stages and the replicas
.subckt line_nstarve d g vss
XM d g vss vss sg13_lv_nmos w=6u l=1u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ WL for about 1 % current sigma, short for a fast vbn
.ends line_nstarve

.subckt line_pstarve d g vdd
XM d g vdd vdd sg13_lv_pmos w=8u l=0.45u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ PMOS matches better, so 3.6 um2 keeps 1 % with little charge on vbp
.ends line_pstarve

* starved inverter and two restoring inverters, inverting overall
.subckt line_half in out vbp vbn vdd vss
XP sp vbp vdd line_pstarve
XMPI st in sp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ switch, small beside the starver
XMNI st in sn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ switch, small beside the starver
XN sn vbn vss line_nstarve
XC st vss cap_cmim w=3.5u l=3.5u $ about 19 fF of some 30 fF on st, so the delay goes as R*C
XMPR rs st vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ quick to follow the ramp on st
XMNR rs st vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ quick to follow the ramp on st
XMPO out rs vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u $ sharp edge for the next switches
XMNO out rs vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u $ sharp edge for the next switches
.ends line_half

* delay stage
* Both halves invert, so each edge passes one starved rise and one starved fall.
* The rising and falling delays then stay equal whatever the restoring thresholds
* and the P to N current ratio do at a corner, and the high time survives the line.
.subckt line_stage in out vbp vbn vdd vss
XA in mid vbp vbn vdd vss line_half
XB mid out vbp vbn vdd vss line_half
.ends line_stage

* tap buffer
.subckt line_tapbuf in out vdd vss
XMP1 mid in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u $ light load on the tap
XMN1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u $ light load on the tap
XMP2 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ drives about 26 fF of receivers and dummies
XMN2 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ drives about 26 fF of receivers and dummies
.ends line_tapbuf

* bias amplifier, NMOS and PMOS pairs side by side
* out follows plus. One pair or the other keeps working from 0.3 V to 0.85 V
* at 1.14 V, which vctrl needs, so the same amplifier serves every bias loop.
* The PMOS pair works into NMOS diodes only and reaches out through mirrors,
* because a PMOS drain on out is cut off when out sits above the pair's tail.
.subckt line_amp plus minus out nb pb vdd vss
XMNT tn nb vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 2 bias units
XMN1 dn plus tn vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ small, keeps the pole on its input node high
XMN2 out minus tn vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ pair with XMN1
XMPL1 dn dn vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ long for a small systematic offset
XMPL2 out dn vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ long for a small systematic offset
XMPT tp pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 2 bias units
XMP1 dp plus tp tp sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ own well for input range, small
XMP2 dq minus tp tp sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ own well for input range, small
XMNL1 dp dp vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long for a small systematic offset
XMNL2 out dp vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long for a small systematic offset
XMNL3 dq dq vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long for a small systematic offset
XMNL4 dn dq vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long for a small systematic offset
.ends line_amp

* the same amplifier at twice the current, for the vctrl loop, whose speed
* sets most of the bias lag at slow process
.subckt line_amp_fast plus minus out nb pb vdd vss
XMNT tn nb vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 4 bias units
XMN1 dn plus tn vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ small, keeps the pole on its input node high
XMN2 out minus tn vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ pair with XMN1
XMPL1 dn dn vdd vdd sg13_lv_pmos w=16u l=1u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ long for a small systematic offset
XMPL2 out dn vdd vdd sg13_lv_pmos w=16u l=1u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ long for a small systematic offset
XMPT tp pb vdd vdd sg13_lv_pmos w=16u l=1u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ 4 bias units
XMP1 dp plus tp tp sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ own well for input range, small
XMP2 dq minus tp tp sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ own well for input range, small
XMNL1 dp dp vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ long for a small systematic offset
XMNL2 out dp vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ long for a small systematic offset
XMNL3 dq dq vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ long for a small systematic offset
XMNL4 dn dq vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ long for a small systematic offset
.ends line_amp_fast

* the same amplifier at half the current, for the fixed loop, whose speed
* does not enter the bias lag
.subckt line_amp_half plus minus out nb pb vdd vss
XMNT tn nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1 bias unit
XMN1 dn plus tn vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as in line_amp
XMN2 out minus tn vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ pair with XMN1
XMPL1 dn dn vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long for a small systematic offset
XMPL2 out dn vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long for a small systematic offset
XMPT tp pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 1 bias unit
XMP1 dp plus tp tp sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as in line_amp
XMP2 dq minus tp tp sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as in line_amp
XMNL1 dp dp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long for a small systematic offset
XMNL2 out dp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long for a small systematic offset
XMNL3 dq dq vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long for a small systematic offset
XMNL4 dn dq vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long for a small systematic offset
.ends line_amp_half

* PMOS-input amplifier for vs, which sits near 0.3 V; out follows plus
.subckt line_amp_low plus minus out pb vdd vss
XMPT tp pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 2 bias units
XMP1 dp plus tp tp sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ own well
XMP2 out minus tp tp sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ own well
XMNL1 dp dp vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long for a small systematic offset
XMNL2 out dp vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long for a small systematic offset
.ends line_amp_low

* amplifier bias, about 20 uA
XRA vdd nb vss rppd w=0.5u l=60u b=0 $ about 20 uA, precision not needed
XMA1 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bias unit, long for mirror accuracy
XMA2 pb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bias unit, feeds the PMOS diode
XMA3 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS bias unit

* ladder: tb at 3/11 and tf at 5/11 of vdd
XL1 vdd l1 vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count
XL2 l1 l2 vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count
XL3 l2 l3 vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count
XL4 l3 l4 vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count
XL5 l4 l5 vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count
XL6 l5 tf vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count
XL7 tf l7 vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count
XL8 l7 tb vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count
XL9 tb l9 vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count
XL10 l9 l10 vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count
XL11 l10 vss vss rppd w=0.5u l=20u b=0 $ ladder unit, ratios by count

* vctrl to current, (vctrl - tb)/R_V
* XMV sources from vdd, so va stays held up to 0.8 V at 1.14 V. XMSV copies
* tb/R_V from XMS into va, so XMV carries only (vctrl - tb)/R_V and turns off
* below tb, which leaves the fixed current. The three loops share no node,
* because a shared node near 0.3 V made them oscillate.
XAV va vctrl gv nb pb vdd vss line_amp_fast
XMV va gv vdd vdd sg13_lv_pmos w=31.5u l=0.35u ng=15 ad=9.13p as=9.13p pd=71.7u ps=71.7u $ 15 leg fingers, 2.1/0.35 um for half the gate area of 3/0.5 on gv
XMSV va gs vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ copy of XMS, long for its drain swing
XRV1 va rv1 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRV2 rv1 rv2 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRV3 rv2 rv3 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRV4 rv3 rv4 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRV5 rv4 vss vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it

* tb/R_V
XAS vs tb gs pb vdd vss line_amp_low
XMS vs gs vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ long for matching with XMSV
XCS gs vdd cap_cmim w=10u l=10u $ dominant pole, holds VSG against supply steps
XRS1 vs rs1 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRS2 rs1 rs2 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRS3 rs2 rs3 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRS4 rs3 rs4 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRS5 rs4 vss vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it

* fixed current, tf/R_F
XAF vf tf gf nb pb vdd vss line_amp_half
XMF vf gf vdd vdd sg13_lv_pmos w=45u l=0.5u ng=15 ad=13.1p as=13.1p pd=98.7u ps=98.7u $ 15 leg fingers
XCF gf vdd cap_cmim w=10u l=10u $ keeps the fixed loop slow and its VSG steady
XRF1 vf rf1 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRF2 rf1 rf2 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRF3 rf2 rf3 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRF4 rf3 rf4 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRF5 rf4 rf5 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRF6 rf5 rf6 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRF7 rf6 rf7 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRF8 rf7 rf8 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRF9 rf8 rf9 vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it
XRF10 rf9 vss vss rppd w=2u l=6.5u b=0 $ R unit, R_V, R_S and R_F are counts of it

* band decode, one enable per thermometer leg
XMPO1 nor1 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ series pair
XMPO2 en1b band1 nor1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ series pair
XMNO1 en1b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum
XMNO2 en1b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum
XMPA1 en3b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum
XMPA2 en3b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum
XMNA1 en3b band0 and1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ series pair
XMNA2 and1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ series pair
XMPE2 band1b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum
XMNE2 band1b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum

* band legs, vctrl fingers on gv and fixed fingers on gf into vbn's replica
* The faster bands take more vctrl fingers, because their unstarved delay is a
* larger share of D and needs a wider current span. The gates stay on the
* amplifier outputs and a wide switch in each drain picks the band, since a
* pass gate in the gate line would add its RC to the bias lag.
XPV0 vbn gv vdd vdd sg13_lv_pmos w=37.8u l=0.35u ng=18 ad=11p as=11p pd=86.04u ps=86.04u $ 2.1/0.35 um fingers like XMV, since the charge on gv sets the vctrl loop's speed
XPF0 vbn gf vdd vdd sg13_lv_pmos w=48u l=0.5u ng=16 ad=13.9p as=13.9p pd=105.3u ps=105.3u $ 3/0.5 um fingers like XMF
XPV1 dp1 gv vdd vdd sg13_lv_pmos w=21u l=0.35u ng=10 ad=6.09p as=6.09p pd=47.8u ps=47.8u $ 2.1/0.35 um fingers like XMV, since the charge on gv sets the vctrl loop's speed
XPF1 dp1 gf vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8 ad=6.96p as=6.96p pd=52.64u ps=52.64u $ 3/0.5 um fingers like XMF
XPS1 vbn en1b dp1 vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ under 30 mV at 150 uA
XPV2 dp2 gv vdd vdd sg13_lv_pmos w=35.7u l=0.35u ng=17 ad=10.4p as=10.4p pd=81.26u ps=81.26u $ 2.1/0.35 um fingers like XMV, since the charge on gv sets the vctrl loop's speed
XPF2 dp2 gf vdd vdd sg13_lv_pmos w=39u l=0.5u ng=13 ad=11.3p as=11.3p pd=85.54u ps=85.54u $ 3/0.5 um fingers like XMF
XPS2 vbn band1b dp2 vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ under 30 mV at 250 uA
XPV3 dp3 gv vdd vdd sg13_lv_pmos w=65.1u l=0.35u ng=31 ad=18.9p as=18.9p pd=148.2u ps=148.2u $ 2.1/0.35 um fingers like XMV, since the charge on gv sets the vctrl loop's speed
XPF3 dp3 gf vdd vdd sg13_lv_pmos w=75u l=0.5u ng=25 ad=21.8p as=21.8p pd=164.5u ps=164.5u $ 3/0.5 um fingers like XMF
XPS3 vbn en3b dp3 vdd sg13_lv_pmos w=24u l=0.13u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ under 30 mV at 400 uA

* vbp's legs, a third of vbn's into 2 units on vbx
* vbx carries little gate charge, so XCN follows gv about as fast as vbn does
* and vbp no longer waits for vbn. Each band's totals are vbn's over 3 rounded
* down, so vbp's side runs up to about 3 % under vbn's current.
XQV0 vbx gv vdd vdd sg13_lv_pmos w=12.6u l=0.35u ng=6 ad=3.65p as=3.65p pd=28.7u ps=28.7u $ fingers like XPV0
XQF0 vbx gf vdd vdd sg13_lv_pmos w=15u l=0.5u ng=5 ad=4.35p as=4.35p pd=32.9u ps=32.9u $ fingers like XPF0
XQV1 dq1 gv vdd vdd sg13_lv_pmos w=6.3u l=0.35u ng=3 ad=1.83p as=1.83p pd=14.3u ps=14.3u $ fingers like XPV0
XQF1 dq1 gf vdd vdd sg13_lv_pmos w=9u l=0.5u ng=3 ad=2.61p as=2.61p pd=19.7u ps=19.7u $ fingers like XPF0
XQS1 vbx en1b dq1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ a third of XPS1
XQV2 dq2 gv vdd vdd sg13_lv_pmos w=12.6u l=0.35u ng=6 ad=3.65p as=3.65p pd=28.7u ps=28.7u $ fingers like XPV0
XQF2 dq2 gf vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=3.48p as=3.48p pd=26.3u ps=26.3u $ fingers like XPF0
XQS2 vbx band1b dq2 vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ a third of XPS2
XQV3 dq3 gv vdd vdd sg13_lv_pmos w=21u l=0.35u ng=10 ad=6.09p as=6.09p pd=47.8u ps=47.8u $ fingers like XPV0
XQF3 dq3 gf vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8 ad=6.96p as=6.96p pd=52.64u ps=52.64u $ fingers like XPF0
XQS3 vbx en3b dq3 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ a third of XPS3
XRX1 vbx vbx vss line_nstarve
XRX2 vbx vbx vss line_nstarve

* replicas, 6 starver units on vbn and 5 on vbp
* XCN copies vbx's current into vbp's diode, so both halves of a stage carry
* the same current. Five units on vbp keep the line within its power with
* vbx's legs added.
XRN1 vbn vbn vss line_nstarve
XRN2 vbn vbn vss line_nstarve
XRN3 vbn vbn vss line_nstarve
XRN4 vbn vbn vss line_nstarve
XRN5 vbn vbn vss line_nstarve
XRN6 vbn vbn vss line_nstarve
XCN1 vbp vbx vss line_nstarve
XCN2 vbp vbx vss line_nstarve
XCN3 vbp vbx vss line_nstarve
XCN4 vbp vbx vss line_nstarve
XCN5 vbp vbx vss line_nstarve
XRP1 vbp vbp vdd line_pstarve
XRP2 vbp vbp vdd line_pstarve
XRP3 vbp vbp vdd line_pstarve
XRP4 vbp vbp vdd line_pstarve
XRP5 vbp vbp vdd line_pstarve

* pump current
XK icp vbn vss vss sg13_lv_nmos w=3.3u l=1u ng=1 ad=0.96p as=0.96p pd=7.18u ps=7.18u $ 0.55 of a starver unit by W, centres the loop gain window

* stages
* Stage XS gives stage 0 the same starved input edge as every later stage.
XS in tin vbp vbn vdd vss line_stage
X0 tin t0 vbp vbn vdd vss line_stage
X1 t0 t1 vbp vbn vdd vss line_stage
X2 t1 t2 vbp vbn vdd vss line_stage
X3 t2 t3 vbp vbn vdd vss line_stage
X4 t3 t4 vbp vbn vdd vss line_stage
X5 t4 t5 vbp vbn vdd vss line_stage
X6 t5 t6 vbp vbn vdd vss line_stage
X7 t6 t7 vbp vbn vdd vss line_stage
X8 t7 t8 vbp vbn vdd vss line_stage
X9 t8 t9 vbp vbn vdd vss line_stage
X10 t9 t10 vbp vbn vdd vss line_stage
X11 t10 t11 vbp vbn vdd vss line_stage
X12 t11 t12 vbp vbn vdd vss line_stage
X13 t12 t13 vbp vbn vdd vss line_stage
X14 t13 t14 vbp vbn vdd vss line_stage
X15 t14 t15 vbp vbn vdd vss line_stage
X16 t15 t16 vbp vbn vdd vss line_stage
X17 t16 t17 vbp vbn vdd vss line_stage
X18 t17 t18 vbp vbn vdd vss line_stage
X19 t18 t19 vbp vbn vdd vss line_stage
X20 t19 t20 vbp vbn vdd vss line_stage
X21 t20 t21 vbp vbn vdd vss line_stage
X22 t21 t22 vbp vbn vdd vss line_stage
X23 t22 t23 vbp vbn vdd vss line_stage
X24 t23 t24 vbp vbn vdd vss line_stage
* dummy stage gives tap 24 the same load as every other tap
X25 t24 t25 vbp vbn vdd vss line_stage

* tap buffers
XTB0 t0 ph0 vdd vss line_tapbuf
XTB1 t1 ph1 vdd vss line_tapbuf
XTB2 t2 ph2 vdd vss line_tapbuf
XTB3 t3 ph3 vdd vss line_tapbuf
XTB4 t4 ph4 vdd vss line_tapbuf
XTB5 t5 ph5 vdd vss line_tapbuf
XTB6 t6 ph6 vdd vss line_tapbuf
XTB7 t7 ph7 vdd vss line_tapbuf
XTB8 t8 ph8 vdd vss line_tapbuf
XTB9 t9 ph9 vdd vss line_tapbuf
XTB10 t10 ph10 vdd vss line_tapbuf
XTB11 t11 ph11 vdd vss line_tapbuf
XTB12 t12 ph12 vdd vss line_tapbuf
XTB13 t13 ph13 vdd vss line_tapbuf
XTB14 t14 ph14 vdd vss line_tapbuf
XTB15 t15 ph15 vdd vss line_tapbuf
XTB16 t16 ph16 vdd vss line_tapbuf
XTB17 t17 ph17 vdd vss line_tapbuf
XTB18 t18 ph18 vdd vss line_tapbuf
XTB19 t19 ph19 vdd vss line_tapbuf
XTB20 t20 ph20 vdd vss line_tapbuf
XTB21 t21 ph21 vdd vss line_tapbuf
XTB22 t22 ph22 vdd vss line_tapbuf
XTB23 t23 ph23 vdd vss line_tapbuf
XTB24 t24 ph24 vdd vss line_tapbuf

* tap load dummies
* Every ph output is brought to the load of ph0 (PFD, detector, sampler and
* mult inputs and 9 fF of wire in dll_core): a gate for the missing receivers
* and a cap_cmim for the missing wire. Update them with the receivers.
XMPL1 dl1 ph1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL1 dl1 ph1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u $ long for a small systematic offset
XCL1 ph1 vss cap_cmim w=2u l=2u
XMPL2 dl2 ph2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL2 dl2 ph2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u $ long for a small systematic offset
XCL2 ph2 vss cap_cmim w=2u l=2u
XMPL3 dl3 ph3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL3 dl3 ph3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u $ long for a small systematic offset
XCL3 ph3 vss cap_cmim w=2u l=2u
XMPL4 dl4 ph4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL4 dl4 ph4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u $ long for a small systematic offset
XCL4 ph4 vss cap_cmim w=2u l=2u
XMPL5 dl5 ph5 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL5 dl5 ph5 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL5 ph5 vss cap_cmim w=2u l=2u
XMPL6 dl6 ph6 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u $ PFD and sampler inputs and 2 fF of wire
XMNL6 dl6 ph6 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u
XCL6 ph6 vss cap_cmim w=1.16u l=1.16u
XMPL7 dl7 ph7 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL7 dl7 ph7 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL7 ph7 vss cap_cmim w=2u l=2u
XMPL8 dl8 ph8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ sampler input, the missing 1 fF of wire left out
XMNL8 dl8 ph8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPL9 dl9 ph9 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL9 dl9 ph9 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL9 ph9 vss cap_cmim w=2u l=2u
XMPL10 dl10 ph10 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL10 dl10 ph10 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL10 ph10 vss cap_cmim w=2u l=2u
XMPL11 dl11 ph11 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL11 dl11 ph11 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL11 ph11 vss cap_cmim w=2u l=2u
XMPL12 dl12 ph12 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u $ PFD and sampler inputs and 2 fF of wire
XMNL12 dl12 ph12 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u
XCL12 ph12 vss cap_cmim w=1.16u l=1.16u
XMPL13 dl13 ph13 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL13 dl13 ph13 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL13 ph13 vss cap_cmim w=2u l=2u
XMPL14 dl14 ph14 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL14 dl14 ph14 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL14 ph14 vss cap_cmim w=2u l=2u
XMPL15 dl15 ph15 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL15 dl15 ph15 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL15 ph15 vss cap_cmim w=2u l=2u
XMPL16 dl16 ph16 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u $ PFD and sampler inputs and 2 fF of wire
XMNL16 dl16 ph16 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u
XCL16 ph16 vss cap_cmim w=1.16u l=1.16u
XMPL17 dl17 ph17 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL17 dl17 ph17 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL17 ph17 vss cap_cmim w=2u l=2u
XMPL18 dl18 ph18 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL18 dl18 ph18 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL18 ph18 vss cap_cmim w=2u l=2u
XMPL19 dl19 ph19 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL19 dl19 ph19 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL19 ph19 vss cap_cmim w=2u l=2u
XMPL20 dl20 ph20 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL20 dl20 ph20 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL20 ph20 vss cap_cmim w=2u l=2u
XMPL21 dl21 ph21 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL21 dl21 ph21 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL21 ph21 vss cap_cmim w=2u l=2u
XMPL22 dl22 ph22 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL22 dl22 ph22 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL22 ph22 vss cap_cmim w=2u l=2u
XMPL23 dl23 ph23 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u $ PFD and sampler inputs and 2 fF of wire
XMNL23 dl23 ph23 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u
XCL23 ph23 vss cap_cmim w=1.16u l=1.16u
XMPL24 dl24 ph24 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ detector and mult inputs and 4 fF of wire
XMNL24 dl24 ph24 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XCL24 ph24 vss cap_cmim w=1.64u l=1.64u

.ends line
