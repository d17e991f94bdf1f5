* hlock: harmonic-lock window detector

.subckt hlock_inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; small load on the taps
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x for pmos mobility
.ends hlock_inv

.subckt hlock_slowinv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; long, sets the pulse width
XM2 y a vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u  ; long, sets the pulse width
.ends hlock_slowinv

.subckt hlock_nand2 a b y vdd vss
XM1 y a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; stacked, 2x
XM2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; stacked, 2x
XM3 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; as the inverter pull-up
XM4 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; as the inverter pull-up
.ends hlock_nand2

.subckt hlock_nand3 a b c y vdd vss
XM1 y a n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u  ; stacked, 3x
XM2 n1 b n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u  ; stacked, 3x
XM3 n2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u  ; stacked, 3x
XM4 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; as the inverter pull-up
XM5 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; as the inverter pull-up
XM6 y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; as the inverter pull-up
.ends hlock_nand3

* rising edge to a short low pulse
.subckt hlock_edge a pb vdd vss
Xd1 a d1 vdd vss hlock_slowinv
Xd2 d1 d2 vdd vss hlock_slowinv
Xd3 d2 d3 vdd vss hlock_slowinv
Xg a d3 pb vdd vss hlock_nand2
.ends hlock_edge

* set-reset latch, low-active inputs
.subckt hlock_latch sb rb q qb vdd vss
Xg1 sb qb q vdd vss hlock_nand2
Xg2 rb q qb vdd vss hlock_nand2
.ends hlock_latch

* static master-slave flop, rising edge
.subckt hlock_dff d ck q qb vdd vss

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
.ends hlock_dff

.subckt hlock ph0 ph6 ph8 ph16 ph23 en long inper fwin vdd vss

* tap receivers
Xrx0a ph0 p0b vdd vss hlock_inv
Xrx0b p0b p0 vdd vss hlock_inv
Xrx6a ph6 p6b vdd vss hlock_inv
Xrx6b p6b p6 vdd vss hlock_inv
Xrx8a ph8 p8b vdd vss hlock_inv
Xrx8b p8b p8 vdd vss hlock_inv
Xrx16a ph16 p16b vdd vss hlock_inv
Xrx16b p16b p16 vdd vss hlock_inv
Xrx23a ph23 p23b vdd vss hlock_inv
Xrx23b p23b p23 vdd vss hlock_inv

* rising-edge pulses
Xe0 p0 e0b vdd vss hlock_edge
Xe6 p6 e6b vdd vss hlock_edge
Xe8 p8 e8b vdd vss hlock_edge
Xe16 p16 e16b vdd vss hlock_edge

* windows
Xwlong e0b e16b wlong wlongb vdd vss hlock_latch
Xwper e8b e0b wper wperb vdd vss hlock_latch
Xwforce e0b e6b wforce wforceb vdd vss hlock_latch

* long: ph8 outside ph0 to ph16
Xhit8 wlong p8 hit8 miss8 vdd vss hlock_dff
Xlong hit8 p0 hitreg long vdd vss hlock_dff

* inper: ph23 inside ph8 to ph0
Xhit23 wper p23 hit23 miss23 vdd vss hlock_dff
Xinper hit23 p0 inper inperb vdd vss hlock_dff

* forced pump window
* The gate takes the ph8 flop, not the ph0 register. The ph8 flop only
* changes after ph6, so the window cannot glitch when long changes at ph0.
Xfg wforce miss8 en fwinb vdd vss hlock_nand3
XM1 fwin fwinb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; drives the pump's window input
XM2 fwin fwinb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; 2x for pmos mobility
.ends hlock
