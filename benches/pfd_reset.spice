* pfd_reset: reset width, phase error pulses and hold release of the pfd
.include corner.inc
.include cells/pfd.spice
.include cells/cp.spice

.param tper=20n tedge=80p ph8lag={tper/3}
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vcl vcl 0 {0.292*vdd}
Vclh vclh 0 {32/48*vdd}
Vpr vpr 0 {0.58*vdd}

* clocks through 1 kOhm, fb late by 0, +200 ps and -200 ps
Vref refs 0 pulse(0 {vdd} 10n {tedge} {tedge} {tper/2} {tper})
Vrefm refs refm 0
Rref refm ref 1k
Rrefl refs refl 1k
Rrefe refs refe 1k
Rrefh refs refh 1k
Rrefg refs refg 1k
Vfb0 fb0s 0 pulse(0 {vdd} 10n {tedge} {tedge} {tper/2} {tper})
Rfb0 fb0s fb0 1k
Vfbl fbls 0 pulse(0 {vdd} 10.2n {tedge} {tedge} {tper/2} {tper})
Rfbl fbls fbl 1k
Rfblh fbls fblh 1k
Rfblg fbls fblg 1k
Vfbe fbes 0 pulse(0 {vdd} 9.8n {tedge} {tedge} {tper/2} {tper})
Rfbe fbes fbe 1k
Vph8 ph8s 0 pulse(0 {vdd} {10n+ph8lag} {tedge} {tedge} {tper/2} {tper})
Vph8m ph8s ph8m 0
Rph8 ph8m ph8 1k
Rph8l ph8s ph8l 1k
Rph8e ph8s ph8e 1k
Rph8h ph8s ph8h 1k
Rph8g ph8s ph8g 1k

* hold is released at 25 ns for the timing cases
Vhold holds 0 pwl(0 {vdd} 25n {vdd} 25.2n 0)
Rhold holds hold 1k

* hold and long asserted 82 ns to 100 ns, released between ph8 (96.7 ns) and ref (110 ns)
Vhp hps 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 82n 0 82.2n {vdd} 100n {vdd} 100.2n 0)
Rhp hps hp 1k

Xz ref fb0 hold lo ph8 upz upbz dnz dnbz vdd 0 pfd
Xl refl fbl hold lo ph8l upl upbl dnl dnbl vdd 0 pfd
Xe refe fbe hold lo ph8e upe upbe dne dnbe vdd 0 pfd
Xh refh fblh hp lo ph8h uph upbh dnh dnbh vdd 0 pfd
Xg refg fblg lo hp ph8g upg upbg dng dnbg vdd 0 pfd

* each pfd drives its own pump; the zero-error pump has meters on its switch gates
Vm1 upz upzm 0
Vm2 upbz upbzm 0
Vm3 dnz dnzm 0
Vm4 dnbz dnbzm 0
Xcz upzm upbzm dnzm dnbzm lo lo vpr vcl vclh icz vcz vdd 0 cp
Xcl upl upbl dnl dnbl lo lo vpr vcl vclh icl vcl2 vdd 0 cp
Xce upe upbe dne dnbe lo lo vpr vcl vclh ice vce vdd 0 cp
Xch uph upbh dnh dnbh lo lo vpr vcl vclh ich vch vdd 0 cp
Xcg upg upbg dng dnbg lo lo vpr vcl vclh icg vcg vdd 0 cp
Icz icz 0 25u
Icl icl 0 25u
Ice ice 0 25u
Ich ich 0 25u
Icg icg 0 25u
Vcz vcz 0 0.6
Vcl2 vcl2 0 0.6
Vce vce 0 0.6
Vch vch 0 0.6
Vcg vcg 0 0.6

.control
set num_threads=1
tran 2p 140n 0 10p
let half = v(vdd)[0]/2
let vfull = v(vdd)[0]

* zero phase error, cycle at 70 ns
meas tran wuz trig v(upz) val=$&half rise=1 td=69n targ v(upz) val=$&half fall=1 td=69n
meas tran wdz trig v(dnz) val=$&half rise=1 td=69n targ v(dnz) val=$&half fall=1 td=69n
let reset_width_ps = 1e12*(wuz + wdz)/2
let reset_mismatch_ps = 1e12*(wuz - wdz)
print reset_width_ps reset_mismatch_ps

* no dead zone: the coincident pulse takes every switch gate within 10 % of the rail
meas tran pkup max v(upz) from=69n to=71n
meas tran pkdn max v(dnz) from=69n to=71n
meas tran pkupb min v(upbz) from=69n to=71n
meas tran pkdnb min v(dnbz) from=69n to=71n
let reset_swing_pct = 100*min(min(pkup, pkdn), vfull - max(pkupb, pkdnb))/vfull
print reset_swing_pct

* fb 200 ps late and 200 ps early
meas tran wul trig v(upl) val=$&half rise=1 td=69n targ v(upl) val=$&half fall=1 td=69n
meas tran wdl trig v(dnl) val=$&half rise=1 td=69n targ v(dnl) val=$&half fall=1 td=69n
meas tran wue trig v(upe) val=$&half rise=1 td=69n targ v(upe) val=$&half fall=1 td=69n
meas tran wde trig v(dne) val=$&half rise=1 td=69n targ v(dne) val=$&half fall=1 td=69n
let up_late_ps = 1e12*wul
let dn_late_ps = 1e12*wdl
let up_early_ps = 1e12*wue
let dn_early_ps = 1e12*wde
let net_late_ps = up_late_ps - dn_late_ps
let net_early_ps = dn_early_ps - up_early_ps
print up_late_ps dn_late_ps net_late_ps up_early_ps dn_early_ps net_early_ps

* complementary outputs cross together
meas tran tupr when v(upz)=$&half rise=1 td=69n
meas tran tupbf when v(upbz)=$&half fall=1 td=69n
meas tran tdnr when v(dnz)=$&half rise=1 td=69n
meas tran tdnbf when v(dnbz)=$&half fall=1 td=69n
let up_skew_ps = 1e12*(tupbf - tupr)
let dn_skew_ps = 1e12*(tdnbf - tdnr)
print up_skew_ps dn_skew_ps

* hold and long: quiet from the release at 100 ns until ph8 at 116.7 ns, pulses again at 130 ns
* (fb 200 ps late, so up must come back 200 ps plus the reset width wide)
meas tran hmaxu max v(uph) from=100.5n to=116n
meas tran hmaxd max v(dnh) from=100.5n to=116n
meas tran gmaxu max v(upg) from=100.5n to=116n
meas tran gmaxd max v(dng) from=100.5n to=116n
meas tran hmid max v(uph) from=82.5n to=100n
meas tran gmid max v(upg) from=82.5n to=100n
meas tran wuh trig v(uph) val=$&half rise=1 td=125n targ v(uph) val=$&half fall=1 td=125n
meas tran wug trig v(upg) val=$&half rise=1 td=125n targ v(upg) val=$&half fall=1 td=125n
let hold_quiet = (max(hmaxu, hmaxd) lt 0.2*vfull) * (hmid lt 0.2*vfull)
let long_quiet = (max(gmaxu, gmaxd) lt 0.2*vfull) * (gmid lt 0.2*vfull)
let hold_resume_ps = 1e12*wuh
let long_resume_ps = 1e12*wug
print hold_quiet long_quiet hold_resume_ps long_resume_ps

* input charge over one rising edge, as an equivalent capacitance
meas tran qref integ i(Vrefm) from=69.9n to=70.6n
meas tran qph8 integ i(Vph8m) from=76.5n to=77.3n
let tu1 = tupr - 100p
let tu2 = tupr + 150p
let td1 = tdnr - 100p
let td2 = tdnr + 150p
meas tran qup integ i(Vm1) from=$&tu1 to=$&tu2
meas tran qupb integ i(Vm2) from=$&tu1 to=$&tu2
meas tran qdn integ i(Vm3) from=$&td1 to=$&td2
meas tran qdnb integ i(Vm4) from=$&td1 to=$&td2
let cin_ref_ff = 1e15*abs(qref)/vfull
let cin_ph8_ff = 1e15*abs(qph8)/vfull
let cin_up_ff = 1e15*abs(qup)/vfull
let cin_upb_ff = 1e15*abs(qupb)/vfull
let cin_dn_ff = 1e15*abs(qdn)/vfull
let cin_dnb_ff = 1e15*abs(qdnb)/vfull
print cin_ref_ff cin_ph8_ff cin_up_ff cin_upb_ff cin_dn_ff cin_dnb_ff
.endc
.end
