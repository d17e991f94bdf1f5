* sampler: early/late flags of ph24 against ph0

* static master-slave flop, rising edge
.subckt sampler_dff d ck q qb vdd vss

* clock phases
XM1 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; small local clock
XM2 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x for pmos mobility
XM3 cki ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; as XM1
XM4 cki ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; as XM2

* master, open while ck is low
XM5 d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; min pass gate
XM6 d cki m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; min pass gate
XM7 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; drives slave pass gate
XM8 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x for pmos mobility
XM9 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; keeper, minimum
XM10 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; keeper, minimum
XM11 mf cki m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; keeper pass gate, minimum
XM12 mf ckb m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; keeper pass gate, minimum

* slave, open while ck is high
XM13 mb cki s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; min pass gate
XM14 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; min pass gate
XM15 q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; drives keeper and one gate
XM16 q s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x for pmos mobility
XM17 sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; keeper, minimum
XM18 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; keeper, minimum
XM19 sf ckb s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; keeper pass gate, minimum
XM20 sf cki s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; keeper pass gate, minimum

* complement output
XM21 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; drives a few logic gates
XM22 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x for pmos mobility
.ends sampler_dff

.subckt sampler_inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; small load on the taps
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x for pmos mobility
.ends sampler_inv

.subckt sampler_drv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x, fast pair
XM2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; 2x for pmos mobility
.ends sampler_drv

.subckt sampler_slow a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.45u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; long, sets delta
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; long, sets delta
.ends sampler_slow

.subckt sampler ph0 ph24 early late vdd vss

* tap receivers
Xrx0 ph0 ck0b vdd vss sampler_inv
Xrx1 ck0b ck0 vdd vss sampler_inv
Xrx2 ph24 dat0b vdd vss sampler_inv
Xrx3 dat0b dat0 vdd vss sampler_inv

* slow and fast pairs
* delta is the slow pair delay less the fast pair delay. The early flop
* gets slow data and a fast clock, the late flop fast data and a slow
* clock. Both pairs end in the same driver, so the flops see the same edge
* rates and their setup time shifts the window rather than widening it.
Xsd1 dat0 sdb vdd vss sampler_slow
Xsd2 sdb sd vdd vss sampler_drv
Xfd1 dat0 fdb vdd vss sampler_drv
Xfd2 fdb fd vdd vss sampler_drv
Xsc1 ck0 scb vdd vss sampler_slow
Xsc2 scb sc vdd vss sampler_drv
Xfc1 ck0 fcb vdd vss sampler_drv
Xfc2 fcb fc vdd vss sampler_drv

* flags
Xearly sd fc early earlyb vdd vss sampler_dff
Xlate fd sc lateq late vdd vss sampler_dff

* dummy flops, so every pair drives one data and one clock input
Xdummy1 sc sd dq1 dqb1 vdd vss sampler_dff
Xdummy2 fc fd dq2 dqb2 vdd vss sampler_dff
.ends sampler
