* satcmp: vctrl saturation comparators and threshold ladder

* StrongARM latch, nmos input, set-reset output
* out is high after a clock edge that saw inp above inn
.subckt satcmp_ncmp inp inn clk out vdd vss
XM1 tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ fast evaluation
XM2 x1 inp tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ offset divided by the preamp gain, small kick into it
XM3 x2 inn tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ matched to XM2
XM4 on op x1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ latch, offset divided by input gain
XM5 op on x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matched to XM4
XM6 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ latch pull-up
XM7 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matched to XM6
XM8 on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reset, 10 ns to do it
XM9 op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reset, 10 ns to do it
XM10 x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reset, 10 ns to do it
XM11 x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reset, 10 ns to do it

* output latch
* Equal inverters isolate the latch nodes. Hung straight on the set-reset
* gates, they saw a load that depends on the stored state, which showed up
* as about 20 mV of hysteresis.
XM12 set on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ small, same load on both sides
XM13 set on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2x for pmos mobility
XM14 reset op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ matched to XM12
XM15 reset op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matched to XM13
XM16 out reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ drives a few logic gates
XM17 out outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ drives a few logic gates
XM18 out reset n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ stacked, 4x
XM19 n1 outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ stacked, 4x
XM20 outb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ matched to XM16
XM21 outb out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ matched to XM17
XM22 outb set n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ matched to XM18
XM23 n2 out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ matched to XM19
.ends satcmp_ncmp

* StrongARM latch, pmos input, set-reset output
* out is high after a clock edge that saw inp below inn
.subckt satcmp_pcmp inp inn clkb out vdd vss
XM1 tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ fast evaluation
XM2 x1 inp tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ offset divided by the preamp gain, small kick into it
XM3 x2 inn tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ matched to XM2
XM4 on op x1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ latch, offset divided by input gain
XM5 op on x2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ matched to XM4
XM6 on op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ latch pull-down
XM7 op on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ matched to XM6
XM8 on clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reset, 10 ns to do it
XM9 op clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reset, 10 ns to do it
XM10 x1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reset, 10 ns to do it
XM11 x2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reset, 10 ns to do it

* output latch, isolated as in satcmp_ncmp
XM12 setb on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ small, same load on both sides
XM13 setb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2x for pmos mobility
XM14 resetb op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ matched to XM12
XM15 resetb op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matched to XM13
XM16 out setb n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ stacked, 2x
XM17 n1 outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ stacked, 2x
XM18 out setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ drives a few logic gates
XM19 out outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ drives a few logic gates
XM20 outb resetb n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matched to XM16
XM21 n2 out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matched to XM17
XM22 outb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matched to XM18
XM23 outb out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matched to XM19
.ends satcmp_pcmp

.subckt satcmp vctrl ref_clk sat_lo sat_hi vpre vclamp vclamph vdd vss

* threshold ladder
* Every segment is built from the same 2u x 3u unit, so the taps sit at k/48
* of vdd (vclamp 13, vlo 16, vpre 28, vhi 30, vclamph 32) whatever the sheet and
* contact resistance do. vclamp is 3/48 vdd (71 mV at 1.14 V) under vlo, and vclamph
* 2/48 vdd (47.5 to 52.5 mV over the supply range) over vhi. The ladder
* draws about 60 uA so that PRESET settles in about 140 ns at the slow corner.
XR1 vss u1 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR2 u1 u2 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR3 u2 u3 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR4 u3 u4 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR5 u4 u5 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR6 u5 u6 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR7 u6 u7 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR8 u7 u8 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR9 u8 u9 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR10 u9 u10 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR11 u10 u11 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR12 u11 u12 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR13 u12 vclamp vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR14 vclamp u14 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR15 u14 u15 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR16 u15 vlo vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR17 vlo u17 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR18 u17 u18 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR19 u18 u19 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR20 u19 u20 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR21 u20 u21 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR22 u21 u22 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR23 u22 u23 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR24 u23 u24 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR25 u24 u25 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR26 u25 u26 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR27 u26 u27 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR28 u27 vpre vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR29 vpre u29 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR30 u29 vhi vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR31 vhi u31 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR32 u31 vclamph vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR33 vclamph u33 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR34 u33 u34 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR35 u34 u35 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR36 u35 u36 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR37 u36 u37 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR38 u37 u38 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR39 u38 u39 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR40 u39 u40 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR41 u40 u41 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR42 u41 u42 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR43 u42 u43 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR44 u43 u44 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR45 u44 u45 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR46 u45 u46 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR47 u46 u47 vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm
XR48 u47 vdd vss rppd w=2u l=3u b=0 $ unit, about 0.43 kOhm

* reference decoupling
XC1 vhi vss cap_cmim w=18u l=18u $ 0.5 pF, quiet preamp reference
XC2 vlo vss cap_cmim w=18u l=18u $ 0.5 pF, quiet preamp reference
XC3 vpre vss cap_cmim w=18u l=18u $ 0.5 pF, more only slows PRESET through the ladder
XC4 vclamp vss cap_cmim w=18u l=18u $ 0.5 pF, quiet OTA reference
XC5 vclamph vss cap_cmim w=18u l=18u $ 0.5 pF, quiet OTA reference

* preamp bias, about 10 uA
XRB vdd nb vss rppd w=0.5u l=23u b=4 $ about 60 kOhm
XMB1 nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long for mirror accuracy
XMB2 pb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ copy of XMB1 into the PMOS diode
XMB3 pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ PMOS diode, wide for tail headroom

* Each latch looks at vctrl through a continuous preamp. A latch hung on vctrl
* itself pulled about 7.5 fC out of it at every rising ref_clk and gave it back
* at the fall, a 1.8 mV square wave on the loop capacitor.

* high preamp, nmos pair
XMH1 hn vctrl th vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 2.8 mV sigma offset, biased all the time
XMH2 hp vhi th vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ matched to XMH1
XMH3 th nb vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 10 uA tail, saturated with th at 0.26 V
XRH1 vdd hn vss rppd w=1u l=22u b=6 $ 40 kOhm, gain about 3, outputs near vdd for the nmos latch
XRH2 vdd hp vss rppd w=1u l=22u b=6 $ matched to XRH1

* low preamp, pmos pair in its own well
XML1 ln vctrl tl tl sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 2.2 mV sigma offset, biased all the time
XML2 lp vlo tl tl sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ matched to XML1
XML3 tl pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 10 uA tail, saturated with tl at 0.83 V
XRL1 ln vss vss rppd w=1u l=22u b=6 $ 40 kOhm, gain about 3, outputs near vss for the pmos latch
XRL2 lp vss vss rppd w=1u l=22u b=6 $ matched to XRL1

* clock
XM1 clkin ref_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ small load on ref_clk
XM2 clkin ref_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2x for pmos mobility
XM3 clk clkin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ fanout 2 into the tails
XM4 clk clkin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x for pmos mobility
XM5 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ drives the pmos tail
XM6 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x for pmos mobility

* comparators
Xhigh hp hn clk sat_hi vdd vss satcmp_ncmp
Xlow lp ln clkb sat_lo vdd vss satcmp_pcmp
.ends satcmp
