* satcmp: vctrl saturation comparators and threshold ladder

* StrongARM latch, nmos input, set-reset output
* out is high after a clock edge that saw inp above inn
.subckt satcmp_ncmp inp inn clk out vdd vss
XM1 tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; fast evaluation
XM2 x1 inp tail vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 2.8 mV sigma offset
XM3 x2 inn tail vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; matched to XM2
XM4 on op x1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; latch, offset divided by input gain
XM5 op on x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; matched to XM4
XM6 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; latch pull-up
XM7 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; matched to XM6
XM8 on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; reset, 10 ns to do it
XM9 op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; reset, 10 ns to do it
XM10 x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; reset, 10 ns to do it
XM11 x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; reset, 10 ns to do it

* output latch
* Equal inverters isolate the latch nodes. Hung straight on the set-reset
* gates, they saw a load that depends on the stored state, which showed up
* as about 20 mV of hysteresis.
XM12 set on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; small, same load on both sides
XM13 set on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x for pmos mobility
XM14 reset op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; matched to XM12
XM15 reset op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; matched to XM13
XM16 out reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; drives a few logic gates
XM17 out outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; drives a few logic gates
XM18 out reset n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; stacked, 4x
XM19 n1 outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; stacked, 4x
XM20 outb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; matched to XM16
XM21 outb out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; matched to XM17
XM22 outb set n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; matched to XM18
XM23 n2 out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; matched to XM19
.ends satcmp_ncmp

* StrongARM latch, pmos input, set-reset output
* out is high after a clock edge that saw inp below inn
.subckt satcmp_pcmp inp inn clkb out vdd vss
XM1 tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; fast evaluation
XM2 x1 inp tail vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 2.2 mV sigma offset, short for less kickback
XM3 x2 inn tail vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; matched to XM2
XM4 on op x1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; latch, offset divided by input gain
XM5 op on x2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; matched to XM4
XM6 on op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; latch pull-down
XM7 op on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; matched to XM6
XM8 on clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; reset, 10 ns to do it
XM9 op clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; reset, 10 ns to do it
XM10 x1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; reset, 10 ns to do it
XM11 x2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; reset, 10 ns to do it

* output latch, isolated as in satcmp_ncmp
XM12 setb on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; small, same load on both sides
XM13 setb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x for pmos mobility
XM14 resetb op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; matched to XM12
XM15 resetb op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; matched to XM13
XM16 out setb n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; stacked, 2x
XM17 n1 outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; stacked, 2x
XM18 out setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; drives a few logic gates
XM19 out outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; drives a few logic gates
XM20 outb resetb n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; matched to XM16
XM21 n2 out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; matched to XM17
XM22 outb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; matched to XM18
XM23 outb out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; matched to XM19
.ends satcmp_pcmp

.subckt satcmp vctrl ref_clk sat_lo sat_hi vpre vclamp vdd vss

* threshold ladder
* Every segment is built from the same 1u x 6u unit, so the taps sit at
* k/24 of vdd (vclamp 7, vlo 8, vpre 14, vhi 15) whatever the sheet
* resistance and contact resistance do.
XR1 vss u1 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR2 u1 u2 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR3 u2 u3 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR4 u3 u4 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR5 u4 u5 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR6 u5 u6 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR7 u6 vclamp vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR8 vclamp vlo vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR9 vlo u9 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR10 u9 u10 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR11 u10 u11 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR12 u11 u12 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR13 u12 u13 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR14 u13 vpre vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR15 vpre vhi vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR16 vhi u16 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR17 u16 u17 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR18 u17 u18 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR19 u18 u19 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR20 u19 u20 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR21 u20 u21 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR22 u21 u22 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR23 u22 u23 vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm
XR24 u23 vdd vss rppd w=1u l=6u b=0  ; unit, about 1.6 kOhm

* reference decoupling
* The taps carry half the loop capacitance, so the kickback of a decision
* moves vctrl and its threshold by similar amounts.
XC1 vhi vss cap_cmim w=36u l=36u  ; 2 pF, see above
XC2 vlo vss cap_cmim w=36u l=36u  ; 2 pF, see above
XC3 vpre vss cap_cmim w=32u l=32u  ; 1.5 pF, holds vpre while the preset gate shares charge
XC4 vclamp vss cap_cmim w=18u l=18u  ; 0.5 pF, quiet OTA reference

* clock
XM1 clkin ref_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; small load on ref_clk
XM2 clkin ref_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x for pmos mobility
XM3 clk clkin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; fanout 2 into the tails
XM4 clk clkin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; 2x for pmos mobility
XM5 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; drives the pmos tail
XM6 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; 2x for pmos mobility

* comparators
Xhigh vctrl vhi clk sat_hi vdd vss satcmp_ncmp
Xlow vctrl vlo clkb sat_lo vdd vss satcmp_pcmp
.ends satcmp
