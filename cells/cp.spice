* cp: current-steering charge pump with idle buffer, preset gate and both clamps
.subckt cp up upb dn dnb fwin preset vpre vclamp vclamph icp vctrl vdd vss

* pump current mirror
XMP0 icp icp vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ long for matching, saturated at 60 uA
XMP1 srcup icp vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ copy of XMP0, up source
XMP2 nrefx icp vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ copy of XMP0, feeds down mirror
XMP3 srcfw icp vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ copy of XMP0, fwin source
XMP4 srcrep icp vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ copy of XMP0, replica source
XMK nrefx nrefx nref vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ level shift, keeps the trim outputs saturated
XMN0 nref nref vss vss sg13_lv_nmos w=6u l=1u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ long for matching, wide to keep nrefx low
XMN1 snkdn nref vss vss sg13_lv_nmos w=6u l=1u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ copy of XMN0, down sink
XMN2 snkrep nref vss vss sg13_lv_nmos w=6u l=1u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ copy of XMN0, replica sink

* replica branch
* The amplifier below trims the current into nref and nrefx until the replica node equals vctrl,
* so the up and down currents match at whatever drain voltage vctrl sets.
XMR1 rep vss srcrep srcrep sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ as XMS1, always on
XMR2 rep vdd snkrep vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as XMS3, always on
XCR rep vss cap_cmim w=26u l=26u $ 1 pF, dominant pole of the trim loop

* steering switches
* The up pair sits in its own well at srcup, which the idle side holds at vctrl, so
* the drain junction on vctrl has no reverse bias and leaks nothing when hot.
XMS1 vctrl upb srcup srcup sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ low drop at 60 uA, own well
XMS2 idle up srcup srcup sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ same as XMS1
XMS3 vctrl dn snkdn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ low drop at 60 uA
XMS4 idle dnb snkdn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ same as XMS3

* fwin pump
* The extra source dumps into vss while fwin is low, so the idle buffer never carries it.
XMI1 fwinb fwin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ logic inverter
XMI2 fwinb fwin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ logic inverter
XMS5 vctrl fwinb srcfw vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ narrow, its drain junction leaks into vctrl
XMS6 vss fwin srcfw vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ as XMS1

* bias, about 10 uA
XRB vdd nb vss rppd w=0.5u l=27u b=4 $ 70 kOhm
XMB0 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long for mirror accuracy
XMB2 pb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 10 uA to the PMOS bias
XMB4 pb pb vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ PMOS bias diode

* idle buffer, NMOS half
XMB1 tn nb vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 20 uA tail
XMA1 pa vctrl tn vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ narrow, keeps the load side saturated at 0.8 V
XMA2 idle idle tn vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ pair with XMA1
XMA3 pa pa vdd vdd sg13_lv_pmos w=40u l=2u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u $ load, wide and long for low offset
XMA4 idle pa vdd vdd sg13_lv_pmos w=40u l=2u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u $ load, wide and long for low offset

* idle buffer, PMOS half
XMB3 tp pb vdd vdd sg13_lv_pmos w=12u l=1u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ 20 uA tail
XMA5 qa vctrl tp tp sg13_lv_pmos w=40u l=1u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u $ wide, own well for input range
XMA6 idle idle tp tp sg13_lv_pmos w=40u l=1u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u $ pair with XMA5
XMA7 qa qa vss vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ load, wide and long for low offset
XMA8 idle qa vss vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ load, wide and long for low offset
XCI idle vss cap_cmim w=18u l=18u $ 0.5 pF, buffer stability and switch kicks

* replica amplifier, NMOS half
* At 50 uA XMP2 sits near triode and delivers a few uA short, so the amplifiers run 20 uA
* with wide inputs to supply that trim with little error at rep.
XMB5 tn2 nb vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 20 uA tail
XMR3 ra rep tn2 vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ wide for gain
XMR4 nrefx vctrl tn2 vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ pair with XMR3
XMR5 ra ra vdd vdd sg13_lv_pmos w=40u l=1u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u $ load, wide for low offset
XMR6 nrefx ra vdd vdd sg13_lv_pmos w=40u l=1u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u $ load, wide for low offset

* replica amplifier, PMOS half
XMB6 tp2 pb vdd vdd sg13_lv_pmos w=12u l=1u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ 20 uA tail
XMR7 rb rep tp2 tp2 sg13_lv_pmos w=40u l=1u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u $ wide, own well for input range
XMR8 nref vctrl tp2 tp2 sg13_lv_pmos w=40u l=1u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u $ pair with XMR7
XMR9 rb rb vss vss sg13_lv_nmos w=12u l=1u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ load, wide for low offset
XMR10 nref rb vss vss sg13_lv_nmos w=12u l=1u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ load, wide for low offset

* preset gate
XMI3 presetb preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ logic inverter
XMI4 presetb preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ logic inverter
XMT1 vctrl preset vpre vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ well below 15 kOhm at 0.7 V
XMT2 vctrl presetb vpre vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u $ narrow for low drain leakage, still a few kOhm at 0.7 V

* low clamp comparator
XCV vclamp vss cap_cmim w=18u l=18u $ 0.5 pF, filters kickback into the ladder
XMC0 tc pb vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ 40 uA tail, fast enough to catch vctrl
XMC1 c1 vclamp tc tc sg13_lv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ own well, input near 0.35 V
XMC2 c2 vctrl tc tc sg13_lv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ pair with XMC1
XMC3 c1 c1 vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ wide, XMC4 sinks the full tail near vss
XMC4 c2 c1 vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ same as XMC3

* Rz gives the fast path that the vctrl integrator needs for phase margin, Cz the integral one.
XRZ c2 cz vss rppd w=0.5u l=19u b=1 $ 20 kOhm, tail times Rz pulls c2 to vss when off
XCZ cz vss cap_cmim w=20u l=21u $ 0.63 pF, integral gain
* Cz is held near 0.4 V while the clamp is off, so it does not wind up to vss and
* delay the clamp by tens of ns when vctrl comes down.
XMW vdd tc cz vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ follower, one VGS below tc

* low clamp output
XMC5 c3 c2 cs vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long for low leakage when off
XRS cs vss vss rppd w=0.5u l=19u b=0 $ 10 kOhm, limits loop gain
XMC6 c3 c3 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ mirror input
* While c2 is low the clamp is off. XMO ties c3 to vdd and XMC8 opens, so
* XMC7's channel and drain junction leak into cout and not into vctrl.
XMD1 d1 c2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ strong, low switching point
XMD2 d1 c2 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, low switching point
XMD3 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ logic inverter
XMD4 d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ logic inverter
XMO c3 d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ outruns XMC5 leakage
XMC7 cout c3 vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ 3x XMC6, up to about 100 uA
XMC8 vctrl d2 cout vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ off at VGS = -vctrl, its n+ drain leaks tens of pA at most

* high clamp comparator
* The low clamp's mirror image, sinking the up and fwin currents above vclamph. Its output
* mirror is 8x against the low clamp's 3x to sink both, so the tail is halved, Cz is four
* times larger and the mirror is short to keep the loop damped at a few uA.
XCVH vclamph vss cap_cmim w=18u l=18u $ 0.5 pF, filters kickback into the ladder
XMH0 th nb vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 20 uA tail, 2x XMB0
XMH1 h1 vclamph th vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ input near 0.8 V
XMH2 h2 vctrl th vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ pair with XMH1
XMH3 h1 h1 vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ wide, XMH4 sources the full tail near vdd
XMH4 h2 h1 vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ same as XMH3

XRZH h2 czh vss rppd w=0.5u l=19u b=1 $ 20 kOhm, as XRZ
XCZH czh vdd cap_cmim w=40u l=42u $ 2.5 pF, integral gain, to vdd because the output device is a PMOS
* Czh is held near vdd - 0.4 V while the clamp is off, so it does not wind up to vdd.
XMWH vss th czh vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ follower, one VSG above th

* high clamp output
XMH5 h3 h2 hs vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ long for low leakage when off, wide for 25 uA within the swing of h2
XRSH vdd hs vss rppd w=0.5u l=19u b=0 $ 10 kOhm, as XRS
XMH6 h3 h3 vss vss sg13_lv_nmos w=2u l=0.25u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ mirror input, short for a fast mirror pole
* While h2 is high the clamp is off. XMOH ties h3 to vss and XMH8 opens, so
* XMH7's channel and drain junction leak into hout and not into vctrl.
* XMH8 sits in its own well at hout, which XMHT holds at idle while the clamp is off,
* so its drain junction on vctrl has no reverse bias, as with the up switches. The
* well is not tied to idle itself, because idle falls far under vctrl while up alone
* is on and the junction then carries microamps. XMF opens under XMH7 while off, so
* the stack cuts the leakage that XMHT would draw from idle.
XME1 e1 h2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ as XMH5 without its resistor, so it turns on first
XME2 e1 nb vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ about 0.3 uA load, so e1 rises while XMH5 still carries almost nothing
XME3 e2 e1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ logic inverter
XME4 e2 e1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ logic inverter
XMOH h3 e2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ outruns XMH5 leakage
XMH7 hout h3 hf vss sg13_lv_nmos w=16u l=0.25u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ 8x XMH6, sinks up and fwin together, about 200 uA
XMF hf e1 vss vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ wide, a few mV at 200 uA
XMH8 vctrl e2 hout hout sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ low drop at 200 uA, own well
XMHT hout e1 idle hout sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ small, carries only leakage
.ends cp
