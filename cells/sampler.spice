* sampler: early/late flags of the ph24 rise against the ph0 rise

* static master-slave flop, rising edge
.subckt sampler_dff d ck q qb vdd vss

* clock phases
* The clock inverters are 3x and 2x so that the master closes soon after
* ck rises. With 1x inverters the flop took data 16 ps after its clock at
* tt, which moved the whole window late.
XM1 ckb ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u  ; 3x, drives five gates
XM2 ckb ck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u  ; 2x for pmos mobility
XM3 cki ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; 2x, drives four gates
XM4 cki ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; 2x for pmos mobility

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

* NMOS-starved inverter for the delta pairs, with its load cap on st outside
* Only the rising input matters, so the pull-up is a plain device that resets st
* quickly, and the fall runs at the starver's copy of the line's current. Two
* small inverters restore the slow ramp, so the flops' clocks stay sharp. With
* the driver alone after st, the late flop took its slow clock later than the
* early flop its fast one, and the window sat a fixed share of delta early.
.subckt sampler_starved a st y vb vdd vss
XMP st a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; recharges the load cap within the set path's delay
XMN st a s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; switch, small drop at the starver's current
XMS1 s vb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; copy of the bias diode, long for matching
XMS2 s vb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; copy of the bias diode, long for matching
XMPR r st vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; light load on st
XMNR r st vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; light load on st
XMPO y r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; sharpens the edge into the driver
XMNO y r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; sharpens the edge into the driver
.ends sampler_starved

.subckt sampler_slow a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.23u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; long, delays the window set
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.23u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; long, delays the window set
.ends sampler_slow

.subckt sampler_pulseinv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; long, sets the pulse width
XM2 y a vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u  ; long, sets the pulse width
.ends sampler_pulseinv

.subckt sampler_nand2 a b y vdd vss
XM1 y a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; stacked, 2x
XM2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; stacked, 2x
XM3 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; as the inverter pull-up
XM4 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; as the inverter pull-up
.ends sampler_nand2

* rising edge to a short low pulse
.subckt sampler_edge a pb vdd vss
Xd1 a d1 vdd vss sampler_pulseinv
Xd2 d1 d2 vdd vss sampler_pulseinv
Xd3 d2 d3 vdd vss sampler_pulseinv
Xg a d3 pb vdd vss sampler_nand2
.ends sampler_edge

* set-reset latch, low-active inputs
.subckt sampler_latch sb rb q qb vdd vss
Xg1 sb qb q vdd vss sampler_nand2
Xg2 rb q qb vdd vss sampler_nand2
.ends sampler_latch

.subckt sampler ph0 ph12 ph24 icp early late vdd vss

* delta bias from the line's pump current
* XMM1 and XMM2 are two units of the pump's diode in series, so they copy half
* of I_cp and vb follows band and vctrl as the line's starvers do. A narrower
* single device copied 0.29 of I_cp at 13 uA but 0.24 at 31 uA in this kit.
* XMM2's bulk stays on vdd, so the stack behaves as one unit of twice the length.
XMM1 mm icp vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u  ; unit of the pump's diode
XMM2 vb icp mm vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u  ; second unit, halves the copy
XMD1 vb vb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; unit of the starvers
XMD2 vb vb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; two units, as each starver
XCB vb vss cap_cmim w=18u l=18u  ; 0.5 pF, holds vb against the starvers' channel charge

* tap receivers, one small inverter on each tap
Xrx0a ph0 p0b vdd vss sampler_inv
Xrx0b p0b p0 vdd vss sampler_inv
Xrx12a ph12 p12b vdd vss sampler_inv
Xrx12b p12b p12 vdd vss sampler_inv
Xrx24a ph24 p24b vdd vss sampler_inv
Xrx24b p24b p24 vdd vss sampler_inv

* rising-edge pulses
Xe0 p0 e0b vdd vss sampler_edge
Xe24 p24 e24b vdd vss sampler_edge
Xe12 p12 e12b vdd vss sampler_edge

* late set of the window latch
* The window latch is set two long inverters after the clock latch, so
* its output moves only after the flops' clocks have fallen and the
* masters are open. Set together, the late flop's fast data would race
* its slow clock's falling edge through the slave.
Xset1 p12 p12db vdd vss sampler_slow
Xset2 p12db p12d vdd vss sampler_slow
Xe12d p12d e12db vdd vss sampler_edge

* window latch, set by ph12 and cleared by ph24
Xwin e12db e24b win winb vdd vss sampler_latch

* clock latch, set by ph12 and cleared by ph0
* It copies the window latch, so the ph0 rise reaches the flops through
* the same gates and loads as the ph24 rise reaches their data.
Xclk e12b e0b clk clkb vdd vss sampler_latch

* slow and fast pairs
* delta is the slow pair's delay less the fast pair's. The early flop gets
* slow data and a fast clock, the late flop fast data and a slow clock. All
* four pairs start with the same starved inverter, so their fixed delays
* cancel and delta is the extra charge on the slow node over the starver's
* current. That current is a copy of the line's, so delta follows the stage
* delay and the window keeps its share of T. The drivers after the starved
* nodes give the flops the same sharp edges on both sides.
Xsd3 winb sds sdb vb vdd vss sampler_starved
XCsd sds vss cap_cmim w=1.85u l=1.85u  ; 5.4 fF, 1.8 fF over the fast load sets delta
Xsd4 sdb sd vdd vss sampler_drv
Xfd1 winb fds fdb vb vdd vss sampler_starved
XCfd fds vss cap_cmim w=1.5u l=1.5u  ; 3.6 fF, keeps the charge shared with s small
Xfd2 fdb fd vdd vss sampler_drv
Xsc1 clkb scs scb vb vdd vss sampler_starved
XCsc scs vss cap_cmim w=1.85u l=1.85u  ; 5.4 fF, 1.8 fF over the fast load sets delta
Xsc2 scb sc vdd vss sampler_drv
Xfc1 clkb fcs fcb vb vdd vss sampler_starved
XCfc fcs vss cap_cmim w=1.5u l=1.5u  ; 3.6 fF, keeps the charge shared with s small
Xfc2 fcb fc vdd vss sampler_drv

* flags: winb high means the window was cleared
Xearly sd fc early earlyb vdd vss sampler_dff
Xlate fd sc lateq late vdd vss sampler_dff

* dummy flops, so every pair drives one data and one clock input
Xdummy1 sc sd dq1 dqb1 vdd vss sampler_dff
Xdummy2 fc fd dq2 dqb2 vdd vss sampler_dff
.ends sampler
