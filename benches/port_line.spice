port line: the original's period-measurement cell on this kit, delay and supply drift
.include corner.inc
.include cells/refrx.spice

* measurement cell, two inverters and its latch
.subckt meas_cell in out vdd vss
XMP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ receiver-sized gate, the smallest on our taps
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ 2:1 for a trip point near vdd/2
XMP2 out mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as XMP1
XMN2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ as XMN1
XTN out vdd lat vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ latch input gate, open while the period is measured
XTP out vss lat vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ latch input gate, open while the period is measured
XMP3 q lat vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ latch inverter
XMN3 q lat vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ latch inverter
XMP4 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ latch feedback
XMN4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ latch feedback
XFN qb vss lat vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ feedback gate, shut while transparent
XFP qb vdd lat vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ feedback gate, shut while transparent
Cw out vss 1f
.ends meas_cell

* chains on vdd and on 1 % less
Vdd vdd 0 'vdd'
Vlow vlow 0 'vdd*0.99'

* reference through 1 kOhm into the receiver
Vsrc src 0 pulse(0 'vdd' 0.5n 200p 200p 3n 10n)
Rsrc src ref_in 1k
XRX ref_in ref vdd 0 refrx

* chain on vdd
XC0 ref c0 vdd 0 meas_cell
XC1 c0 c1 vdd 0 meas_cell
XC2 c1 c2 vdd 0 meas_cell
XC3 c2 c3 vdd 0 meas_cell
XC4 c3 c4 vdd 0 meas_cell
XC5 c4 c5 vdd 0 meas_cell
XC6 c5 c6 vdd 0 meas_cell
XC7 c6 c7 vdd 0 meas_cell
XC8 c7 c8 vdd 0 meas_cell
XC9 c8 c9 vdd 0 meas_cell
XC10 c9 c10 vdd 0 meas_cell
XC11 c10 c11 vdd 0 meas_cell
XC12 c11 c12 vdd 0 meas_cell
XC13 c12 c13 vdd 0 meas_cell
XC14 c13 c14 vdd 0 meas_cell
XC15 c14 c15 vdd 0 meas_cell
XC16 c15 c16 vdd 0 meas_cell
XC17 c16 c17 vdd 0 meas_cell
XC18 c17 c18 vdd 0 meas_cell
XC19 c18 c19 vdd 0 meas_cell

* chain on 0.99 vdd
XE0 ref e0 vlow 0 meas_cell
XE1 e0 e1 vlow 0 meas_cell
XE2 e1 e2 vlow 0 meas_cell
XE3 e2 e3 vlow 0 meas_cell
XE4 e3 e4 vlow 0 meas_cell
XE5 e4 e5 vlow 0 meas_cell
XE6 e5 e6 vlow 0 meas_cell
XE7 e6 e7 vlow 0 meas_cell
XE8 e7 e8 vlow 0 meas_cell
XE9 e8 e9 vlow 0 meas_cell
XE10 e9 e10 vlow 0 meas_cell
XE11 e10 e11 vlow 0 meas_cell
XE12 e11 e12 vlow 0 meas_cell
XE13 e12 e13 vlow 0 meas_cell
XE14 e13 e14 vlow 0 meas_cell
XE15 e14 e15 vlow 0 meas_cell
XE16 e15 e16 vlow 0 meas_cell
XE17 e16 e17 vlow 0 meas_cell
XE18 e17 e18 vlow 0 meas_cell
XE19 e18 e19 vlow 0 meas_cell

.control
set num_threads=1
option method=trap
let vsup = 0
op
let const.vsup = v(vdd)
destroy all
let vhalf = vsup/2
let vhalf_low = 0.99*vsup/2

tran 2p 7n 0 2p

* twelve cells, both edges
meas tran c4r when v(c4)=$&vhalf rise=1
meas tran c16r when v(c16)=$&vhalf rise=1
meas tran c4f when v(c4)=$&vhalf fall=1
meas tran c16f when v(c16)=$&vhalf fall=1
meas tran e4r when v(e4)=$&vhalf_low rise=1
meas tran e16r when v(e16)=$&vhalf_low rise=1
meas tran e4f when v(e4)=$&vhalf_low fall=1
meas tran e16f when v(e16)=$&vhalf_low fall=1
let cell_rise_ps = (c16r - c4r)/12*1e12
let cell_fall_ps = (c16f - c4f)/12*1e12
let cell_ps = (cell_rise_ps + cell_fall_ps)/2
let cell_low_ps = ((e16r - e4r) + (e16f - e4f))/24*1e12
if cell_ps <= 0 | cell_low_ps <= 0
  echo "Error: cell delay not positive"
  quit 1
end

* what the period measurement leaves at 25 and 50 MHz
let period_ps = 20000
let cells_25mhz = 2*period_ps/cell_ps
let lock_error_max_ps = cell_ps
let x12_spacing_error_pct = 100*23*cell_ps/period_ps
let step_deg_600mhz = 360*cell_ps/(period_ps/12)
let supply_sensitivity = 100*(cell_low_ps/cell_ps - 1)
let drift_ps_per_pct = period_ps*(cell_low_ps/cell_ps - 1)
echo "cell_rise_ps = $&cell_rise_ps"
echo "cell_fall_ps = $&cell_fall_ps"
echo "cell_ps = $&cell_ps"
echo "cell_low_ps = $&cell_low_ps"
echo "cells_25mhz = $&cells_25mhz"
echo "lock_error_max_ps = $&lock_error_max_ps"
echo "x12_spacing_error_pct = $&x12_spacing_error_pct"
echo "step_deg_600mhz = $&step_deg_600mhz"
echo "supply_sensitivity = $&supply_sensitivity"
echo "drift_ps_per_pct = $&drift_ps_per_pct"
rusage time
.endc
.end
