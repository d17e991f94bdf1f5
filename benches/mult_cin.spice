mult ph input capacitance from the charge on one tap
.include corner.inc
.include cells/mult.spice

* supplies
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* tap 0 through 1 kOhm, the other taps held low
Vp s0 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rp s0 ph0 1k

* x12 code, out_en high
Xm ph0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ hi 0 hi 0 hi 0 hi 0 hi 0 hi 0
+ hi 0 hi 0 hi 0 hi 0 hi 0 hi 0
+ 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi
+ 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi
+ hi clk_out vdd 0 mult
Cload clk_out 0 100f

.control
set num_threads=1
tran 2p 12n
let vh = v(vdd)[0]
meas tran qr integ i(Vp) from=0.9n to=3.5n
meas tran qf integ i(Vp) from=5.9n to=8.5n
let cin_rise_ff = -1e15*qr/vh
let cin_fall_ff = 1e15*qf/vh
print cin_rise_ff cin_fall_ff
.endc
.end
