* line: 25-stage current-starved delay line with replica bias

.subckt line in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12
+ ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl band0 band1 icp vdd vss

* Ratios are made by counting identical units. In this kit a wide single-finger
* device does not carry W times the current of a narrow one, so W ratios drift.

* starver units, shared by the stages and the replica
.subckt line_nstarve d g vss
XM d g vss vss sg13_lv_nmos w=5u l=2.5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u $ long for 1 % current matching
.ends line_nstarve

.subckt line_pstarve d g vdd
XM d g vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ long for 1 % matching, wide for headroom
.ends line_pstarve

* band mirror unit
.subckt line_pmir d g vdd
XM d g vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ low VSG keeps XMNV saturated up to v_hi
.ends line_pmir

* starved inverter and two restoring inverters, inverting overall
.subckt line_half in out vbp vbn vdd vss
XP sp vbp vdd line_pstarve
XMPI st in sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ switch, small beside the starver
XMNI st in sn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ switch, small beside the starver
XN sn vbn vss line_nstarve
XC st vss cap_cmim w=2.8u l=2.8u $ about 12 fF, brings st above 30 fF for random jitter
XMPR rs st vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ low threshold, so more of the fall on st is set by the starver
XMNR rs st vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ low threshold, so more of the fall on st is set by the starver
XMPO out rs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ sharp edge for the next switches
XMNO out rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ sharp edge for the next switches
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

* fixed current
XRF vdd nf vss rppd w=0.5u l=160u b=0 $ sets the current at vctrl = 0 and with it the band span
XMNF nf nf vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1:1 with the copy
XMNG core nf vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1:1 with the diode

* vctrl to current
XMNV core vctrl deg vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ wide, so vctrl sets the current through the degeneration
XRV deg vss vss rppd w=0.5u l=30u b=0 $ sets the band span

* band decode, one enable per thermometer leg
XMPO1 nor1 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ series pair
XMPO2 en1b band1 nor1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ series pair
XMNO1 en1b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum
XMNO2 en1b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum
XMPE1 en1 en1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum
XMNE1 en1 en1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum
XMPA1 en3b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum
XMPA2 en3b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum
XMNA1 en3b band0 and1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ series pair
XMNA2 and1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ series pair
XMPE3 en3 en3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum
XMNE3 en3 en3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum
XMPE2 band1b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ minimum
XMNE2 band1b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum

* band mirror, 8 units always on plus 3, 3 and 5 for bands 1 to 3
* The legs are switched at their gates, because a series switch at vbn would
* starve itself (its source sits near 0.4 V) and spoil the ratio.
XC1 core core vdd line_pmir
XC2 core core vdd line_pmir

XA1 vbn core vdd line_pmir
XA2 vbn core vdd line_pmir
XA3 vbn core vdd line_pmir
XA4 vbn core vdd line_pmir
XA5 vbn core vdd line_pmir
XA6 vbn core vdd line_pmir
XA7 vbn core vdd line_pmir
XA8 vbn core vdd line_pmir

XMSN1 core en1 gate1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ pass, no DC current
XMSP1 gate1 en1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ holds the leg off
XMSQ1 core en1b gate1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ pass, carries the leg's gate charge
XB1 vbn gate1 vdd line_pmir
XB2 vbn gate1 vdd line_pmir
XB3 vbn gate1 vdd line_pmir

XMSN2 core band1 gate2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ pass, no DC current
XMSP2 gate2 band1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ holds the leg off
XMSQ2 core band1b gate2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ pass, carries the leg's gate charge
XD1 vbn gate2 vdd line_pmir
XD2 vbn gate2 vdd line_pmir
XD3 vbn gate2 vdd line_pmir

XMSN3 core en3 gate3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ pass, no DC current
XMSP3 gate3 en3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ holds the leg off
XMSQ3 core en3b gate3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ pass, carries the leg's gate charge
XE1 vbn gate3 vdd line_pmir
XE2 vbn gate3 vdd line_pmir
XE3 vbn gate3 vdd line_pmir
XE4 vbn gate3 vdd line_pmir
XE5 vbn gate3 vdd line_pmir

* replica, 11 starver units per side
XR1 vbn vbn vss line_nstarve
XR2 vbn vbn vss line_nstarve
XR3 vbn vbn vss line_nstarve
XR4 vbn vbn vss line_nstarve
XR5 vbn vbn vss line_nstarve
XR6 vbn vbn vss line_nstarve
XR7 vbn vbn vss line_nstarve
XR8 vbn vbn vss line_nstarve
XR9 vbn vbn vss line_nstarve
XR10 vbn vbn vss line_nstarve
XR11 vbn vbn vss line_nstarve
XK1 vbp vbn vss line_nstarve
XK2 vbp vbn vss line_nstarve
XK3 vbp vbn vss line_nstarve
XK4 vbp vbn vss line_nstarve
XK5 vbp vbn vss line_nstarve
XK6 vbp vbn vss line_nstarve
XK7 vbp vbn vss line_nstarve
XK8 vbp vbn vss line_nstarve
XK9 vbp vbn vss line_nstarve
XK10 vbp vbn vss line_nstarve
XK11 vbp vbn vss line_nstarve
XP1 vbp vbp vdd line_pstarve
XP2 vbp vbp vdd line_pstarve
XP3 vbp vbp vdd line_pstarve
XP4 vbp vbp vdd line_pstarve
XP5 vbp vbp vdd line_pstarve
XP6 vbp vbp vdd line_pstarve
XP7 vbp vbp vdd line_pstarve
XP8 vbp vbp vdd line_pstarve
XP9 vbp vbp vdd line_pstarve
XP10 vbp vbp vdd line_pstarve
XP11 vbp vbp vdd line_pstarve

* pump current
XMNI icp vbn vss vss sg13_lv_nmos w=8u l=2.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 1.6 starver units by W, centres the loop gain window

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
XMNL1 dl1 ph1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL1 ph1 vss cap_cmim w=2u l=2u
XMPL2 dl2 ph2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL2 dl2 ph2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL2 ph2 vss cap_cmim w=2u l=2u
XMPL3 dl3 ph3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL3 dl3 ph3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL3 ph3 vss cap_cmim w=2u l=2u
XMPL4 dl4 ph4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL4 dl4 ph4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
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
XMPL12 dl12 ph12 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PFD, detector and sampler inputs and 6 fF of wire
XMNL12 dl12 ph12 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCL12 ph12 vss cap_cmim w=2u l=2u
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
