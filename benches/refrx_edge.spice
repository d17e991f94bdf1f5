refrx edge and power at 50 MHz
.include corner.inc
.include cells/refrx.spice

* supplies
Vdd vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 2n 200p 200p 9.8n 20n)

* source impedance and load
Rsrc src in 1k
Xrx in out vdd 0 refrx
Cload out 0 50f

.control
set num_threads=1
tran 1p 62n
let vh = v(vdd)[0]
let v10 = 0.1*vh
let v50 = 0.5*vh
let v90 = 0.9*vh

meas tran r10 when v(out)=$&v10 rise=3
meas tran r90 when v(out)=$&v90 rise=3
meas tran f90 when v(out)=$&v90 fall=2
meas tran f10 when v(out)=$&v10 fall=2
meas tran in_r when v(in)=$&v50 rise=3
meas tran out_r when v(out)=$&v50 rise=3
meas tran in_f when v(in)=$&v50 fall=2
meas tran out_f when v(out)=$&v50 fall=2
meas tran qin integ i(Vsrc) from=42n to=44.5n
meas tran isup avg i(Vdd) from=41n to=61n

let rise_ps = (r90 - r10)*1e12
let fall_ps = (f10 - f90)*1e12
let delay_rise_ps = (out_r - in_r)*1e12
let delay_fall_ps = (out_f - in_f)*1e12
let power_uw = -isup*vh*1e6
let cin_ff = -qin/vh*1e15
print rise_ps fall_ps delay_rise_ps delay_fall_ps power_uw cin_ff
.endc
.end
