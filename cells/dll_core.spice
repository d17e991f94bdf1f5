* apus-weave core: the leaf blocks wired together, no devices of its own
.include refrx.spice
.include line.spice
.include pfd.spice
.include cp.spice
.include loopcap.spice
.include hlock.spice
.include sampler.spice
.include satcmp.spice
.include mult.spice

* the loop without the multiplier
.subckt dll_loop ref_in band0 band1 preset pfd_hold hlock_en ref_clk
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl fwin early late long inper sat_lo sat_hi vdd vss

* reference receiver
xrefrx ref_in ref_clk vdd vss refrx

* line
xline ref_clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl band0 band1 icp vdd vss line

* phase detector, pump and loop capacitor
xpfd ph0 ph24 pfd_hold long ph8 up upb dn dnb vdd vss pfd
xcp up upb dn dnb fwin preset vpre vclamp vclamph icp vctrl vdd vss cp
xloopcap vctrl vss loopcap

* harmonic detector, sampler, saturation comparators
xhlock ph0 ph6 ph8 ph16 ph23 hlock_en long inper fwin vdd vss hlock
xsampler ph0 ph12 ph24 icp early late vdd vss sampler
xsatcmp vctrl ref_clk sat_lo sat_hi vpre vclamp vclamph vdd vss satcmp

* estimated wire loads, 1 fF plus 0.1 fF per um of route
cw_ref_clk ref_clk vss 13.0f $ 120 um, receiver to stage 0 and the comparators
cw_vctrl vctrl vss 16.0f $ 150 um, pump, capacitor, line bias and comparators
cw_icp icp vss 9.0f $ 80 um, line bias to pump mirror
cw_up up vss 3.0f $ 20 um, PFD to pump
cw_upb upb vss 3.0f $ 20 um, PFD to pump
cw_dn dn vss 3.0f $ 20 um, PFD to pump
cw_dnb dnb vss 3.0f $ 20 um, PFD to pump
cw_fwin fwin vss 7.0f $ 60 um, detector to pump
cw_vpre vpre vss 7.0f $ 60 um, ladder to preset gate
cw_vclamp vclamp vss 7.0f $ 60 um, ladder to clamp
cw_vclamph vclamph vss 7.0f $ 60 um, ladder to high clamp
cw_long long vss 7.0f $ 60 um, detector to PFD and logic
cw_ph0 ph0 vss 9.0f $ 80 um
cw_ph6 ph6 vss 7.0f $ 60 um
cw_ph8 ph8 vss 8.0f $ 70 um
cw_ph12 ph12 vss 7.0f $ 60 um
cw_ph16 ph16 vss 7.0f $ 60 um
cw_ph23 ph23 vss 7.0f $ 60 um
cw_ph24 ph24 vss 5.0f $ 40 um
cw_early early vss 9.0f $ 80 um to the logic
cw_late late vss 9.0f $ 80 um to the logic
cw_inper inper vss 9.0f $ 80 um to the logic
cw_sat_lo sat_lo vss 9.0f $ 80 um to the logic
cw_sat_hi sat_hi vss 9.0f $ 80 um to the logic
.ends dll_loop

.subckt dll_core ref_in band0 band1 preset pfd_hold hlock_en
+ set_en0 set_en1 set_en2 set_en3 set_en4 set_en5 set_en6 set_en7 set_en8 set_en9 set_en10 set_en11 set_en12 set_en13 set_en14 set_en15 set_en16 set_en17 set_en18 set_en19 set_en20 set_en21 set_en22 set_en23
+ rst_en0 rst_en1 rst_en2 rst_en3 rst_en4 rst_en5 rst_en6 rst_en7 rst_en8 rst_en9 rst_en10 rst_en11 rst_en12 rst_en13 rst_en14 rst_en15 rst_en16 rst_en17 rst_en18 rst_en19 rst_en20 rst_en21 rst_en22 rst_en23
+ out_en clk_out ref_clk ph0 ph24 vctrl early late long inper sat_lo sat_hi vdd vss

xloop ref_in band0 band1 preset pfd_hold hlock_en ref_clk
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24
+ vctrl fwin early late long inper sat_lo sat_hi vdd vss dll_loop

* multiplier
xmult ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23
+ set_en0 set_en1 set_en2 set_en3 set_en4 set_en5 set_en6 set_en7 set_en8 set_en9 set_en10 set_en11 set_en12 set_en13 set_en14 set_en15 set_en16 set_en17 set_en18 set_en19 set_en20 set_en21 set_en22 set_en23
+ rst_en0 rst_en1 rst_en2 rst_en3 rst_en4 rst_en5 rst_en6 rst_en7 rst_en8 rst_en9 rst_en10 rst_en11 rst_en12 rst_en13 rst_en14 rst_en15 rst_en16 rst_en17 rst_en18 rst_en19 rst_en20 rst_en21 rst_en22 rst_en23
+ out_en clk_out vdd vss mult

* estimated wire loads of the multiplier's taps
cw_ph1 ph1 vss 3.0f $ 20 um
cw_ph2 ph2 vss 3.0f $ 20 um
cw_ph3 ph3 vss 3.0f $ 20 um
cw_ph4 ph4 vss 3.0f $ 20 um
cw_ph5 ph5 vss 3.0f $ 20 um
cw_ph7 ph7 vss 3.0f $ 20 um
cw_ph9 ph9 vss 3.0f $ 20 um
cw_ph10 ph10 vss 3.0f $ 20 um
cw_ph11 ph11 vss 3.0f $ 20 um
cw_ph13 ph13 vss 3.0f $ 20 um
cw_ph14 ph14 vss 3.0f $ 20 um
cw_ph15 ph15 vss 3.0f $ 20 um
cw_ph17 ph17 vss 3.0f $ 20 um
cw_ph18 ph18 vss 3.0f $ 20 um
cw_ph19 ph19 vss 3.0f $ 20 um
cw_ph20 ph20 vss 3.0f $ 20 um
cw_ph21 ph21 vss 3.0f $ 20 um
cw_ph22 ph22 vss 3.0f $ 20 um
cw_clk_out clk_out vss 5.0f $ 40 um to the output pin
.ends dll_core
