* x12/x6/x4/x2 edge combiner

* one tap: rising-edge pulse, gated into a set and a reset pulse
.subckt mult_tap ph set_en rst_en out_en spb rpb vdd vss

* input buffer
XMPI1 phb ph vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ one small gate on each tap
XMNI1 phb ph vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u    $ one small gate on each tap
XMPI2 phi phb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u    $ drives both pulse gates and the delay
XMNI2 phi phb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ drives both pulse gates and the delay

* pulse delay
XMPD1 d1 phi vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u    $ long channel sets the pulse width
XMND1 d1 phi vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    $ long channel sets the pulse width
XMPD2 d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u    $ long channel sets the pulse width
XMND2 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    $ long channel sets the pulse width
XMPD3 dlyb d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u    $ sharp end of the pulse
XMND3 dlyb d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u    $ sharp end of the pulse

* set enable, static
* Change out_en while clk_out is high. A fall inside a set pulse can cut it short.
XMPE1 senb set_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u    $ static, minimum
XMPE2 senb out_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u    $ static, minimum
XMNE1 senb set_en ex vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u    $ static, minimum
XMNE2 ex out_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u    $ static, minimum
XMPE3 sen senb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u    $ static, minimum
XMNE3 sen senb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u    $ static, minimum

* set and reset pulses, low from phi rising until dlyb falls
XMPS1 spb phi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u    $ restores the idle level only
XMPS2 spb dlyb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u    $ restores the idle level only
XMPS3 spb sen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u    $ restores the idle level only
XMNS1 spb phi sx1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u    $ 3-high stack, fast falling pulse edge
XMNS2 sx1 dlyb sx2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u    $ 3-high stack, fast falling pulse edge
XMNS3 sx2 sen vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u    $ 3-high stack, fast falling pulse edge
XMPR1 rpb phi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u    $ restores the idle level only
XMPR2 rpb dlyb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u    $ restores the idle level only
XMPR3 rpb rst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u    $ restores the idle level only
XMNR1 rpb phi rx1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u    $ 3-high stack, fast falling pulse edge
XMNR2 rx1 dlyb rx2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u    $ 3-high stack, fast falling pulse edge
XMNR3 rx2 rst_en vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u    $ 3-high stack, fast falling pulse edge
.ends mult_tap

* three taps merged into one set leg and one reset leg
* One leg per tap put 48 drains on the combiner and slowed its edges to 300 ps.
.subckt mult_group spb0 spb1 spb2 rpb0 rpb1 rpb2 comb vdd vss

* set leg
XMPS1 sg spb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ parallel pull-up carries the edge
XMPS2 sg spb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ parallel pull-up carries the edge
XMPS3 sg spb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ parallel pull-up carries the edge
XMNS1 sg spb0 sx1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    $ minimum, little stack charge for the edge to lift
XMNS2 sx1 spb1 sx2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    $ minimum, little stack charge for the edge to lift
XMNS3 sx2 spb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    $ minimum, little stack charge for the edge to lift
XMPSD sgb sg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u    $ drives the set pull-up
XMNSD sgb sg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ drives the set pull-up
XMPU comb sgb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u    $ set pull-up, 2x the pull-down for equal edges

* reset leg
XMPR1 rg rpb0 vdd vdd sg13_lv_pmos w=0.32u l=0.13u ng=1 ad=0.0928p as=0.0928p pd=1.22u ps=1.22u    $ narrow, balances the set leg's extra inverter
XMPR2 rg rpb1 vdd vdd sg13_lv_pmos w=0.32u l=0.13u ng=1 ad=0.0928p as=0.0928p pd=1.22u ps=1.22u    $ narrow, balances the set leg's extra inverter
XMPR3 rg rpb2 vdd vdd sg13_lv_pmos w=0.32u l=0.13u ng=1 ad=0.0928p as=0.0928p pd=1.22u ps=1.22u    $ narrow, balances the set leg's extra inverter
XMNR1 rg rpb0 rx1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    $ minimum, little stack charge for the edge to lift
XMNR2 rx1 rpb1 rx2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    $ minimum, little stack charge for the edge to lift
XMNR3 rx2 rpb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    $ minimum, little stack charge for the edge to lift
XMND comb rg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u    $ reset pull-down
.ends mult_group

.subckt mult ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11
+ ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23
+ set_en0 set_en1 set_en2 set_en3 set_en4 set_en5 set_en6 set_en7 set_en8 set_en9 set_en10 set_en11
+ set_en12 set_en13 set_en14 set_en15 set_en16 set_en17 set_en18 set_en19 set_en20 set_en21 set_en22 set_en23
+ rst_en0 rst_en1 rst_en2 rst_en3 rst_en4 rst_en5 rst_en6 rst_en7 rst_en8 rst_en9 rst_en10 rst_en11
+ rst_en12 rst_en13 rst_en14 rst_en15 rst_en16 rst_en17 rst_en18 rst_en19 rst_en20 rst_en21 rst_en22 rst_en23
+ out_en clk_out vdd vss

* taps
Xtap0 ph0 set_en0 rst_en0 out_en spb0 rpb0 vdd vss mult_tap
Xtap1 ph1 set_en1 rst_en1 out_en spb1 rpb1 vdd vss mult_tap
Xtap2 ph2 set_en2 rst_en2 out_en spb2 rpb2 vdd vss mult_tap
Xtap3 ph3 set_en3 rst_en3 out_en spb3 rpb3 vdd vss mult_tap
Xtap4 ph4 set_en4 rst_en4 out_en spb4 rpb4 vdd vss mult_tap
Xtap5 ph5 set_en5 rst_en5 out_en spb5 rpb5 vdd vss mult_tap
Xtap6 ph6 set_en6 rst_en6 out_en spb6 rpb6 vdd vss mult_tap
Xtap7 ph7 set_en7 rst_en7 out_en spb7 rpb7 vdd vss mult_tap
Xtap8 ph8 set_en8 rst_en8 out_en spb8 rpb8 vdd vss mult_tap
Xtap9 ph9 set_en9 rst_en9 out_en spb9 rpb9 vdd vss mult_tap
Xtap10 ph10 set_en10 rst_en10 out_en spb10 rpb10 vdd vss mult_tap
Xtap11 ph11 set_en11 rst_en11 out_en spb11 rpb11 vdd vss mult_tap
Xtap12 ph12 set_en12 rst_en12 out_en spb12 rpb12 vdd vss mult_tap
Xtap13 ph13 set_en13 rst_en13 out_en spb13 rpb13 vdd vss mult_tap
Xtap14 ph14 set_en14 rst_en14 out_en spb14 rpb14 vdd vss mult_tap
Xtap15 ph15 set_en15 rst_en15 out_en spb15 rpb15 vdd vss mult_tap
Xtap16 ph16 set_en16 rst_en16 out_en spb16 rpb16 vdd vss mult_tap
Xtap17 ph17 set_en17 rst_en17 out_en spb17 rpb17 vdd vss mult_tap
Xtap18 ph18 set_en18 rst_en18 out_en spb18 rpb18 vdd vss mult_tap
Xtap19 ph19 set_en19 rst_en19 out_en spb19 rpb19 vdd vss mult_tap
Xtap20 ph20 set_en20 rst_en20 out_en spb20 rpb20 vdd vss mult_tap
Xtap21 ph21 set_en21 rst_en21 out_en spb21 rpb21 vdd vss mult_tap
Xtap22 ph22 set_en22 rst_en22 out_en spb22 rpb22 vdd vss mult_tap
Xtap23 ph23 set_en23 rst_en23 out_en spb23 rpb23 vdd vss mult_tap

* legs on the combiner
Xgroup0 spb0 spb1 spb2 rpb0 rpb1 rpb2 comb vdd vss mult_group
Xgroup1 spb3 spb4 spb5 rpb3 rpb4 rpb5 comb vdd vss mult_group
Xgroup2 spb6 spb7 spb8 rpb6 rpb7 rpb8 comb vdd vss mult_group
Xgroup3 spb9 spb10 spb11 rpb9 rpb10 rpb11 comb vdd vss mult_group
Xgroup4 spb12 spb13 spb14 rpb12 rpb13 rpb14 comb vdd vss mult_group
Xgroup5 spb15 spb16 spb17 rpb15 rpb16 rpb17 comb vdd vss mult_group
Xgroup6 spb18 spb19 spb20 rpb18 rpb19 rpb20 comb vdd vss mult_group
Xgroup7 spb21 spb22 spb23 rpb21 rpb22 rpb23 comb vdd vss mult_group

* keeper
XMPK comb combb vdd vdd sg13_lv_pmos w=0.2u l=1u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u    $ weak, any leg overrides it
XMNK comb combb vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    $ weak, any leg overrides it

* output buffer
XMPB1 combb comb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u    $ light load on the combiner
XMNB1 combb comb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ light load on the combiner
XMPB2 clk_out combb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u    $ 100 fF load at fanout 4
XMNB2 clk_out combb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u    $ 100 fF load at fanout 4

.ends mult
