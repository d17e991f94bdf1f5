* hlock window: long, inper and fwin with tap 23 at 0.9, 1.1, 1.6 and 2.0 periods
.include corner.inc
.include cells/hlock.spice

.param per=20n edge=100p start=1n

.subckt load_inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; logic gate input
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; logic gate input
.ends load_inv

* taps k*d23/23 after ph0, each through 1 kOhm
.subckt taps ph0 ph6 ph8 ph16 ph23 vss d23=20n
V0 s0 vss PULSE(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
V6 s6 vss PULSE(0 {vdd} {start+6*d23/23} {edge} {edge} {per/2-edge} {per})
V8 s8 vss PULSE(0 {vdd} {start+8*d23/23} {edge} {edge} {per/2-edge} {per})
V16 s16 vss PULSE(0 {vdd} {start+16*d23/23} {edge} {edge} {per/2-edge} {per})
V23 s23 vss PULSE(0 {vdd} {start+23*d23/23} {edge} {edge} {per/2-edge} {per})
R0 s0 ph0 1k
R6 s6 ph6 1k
R8 s8 ph8 1k
R16 s16 ph16 1k
R23 s23 ph23 1k
.ends taps

* detector with its output loads
.subckt loaded ph0 ph6 ph8 ph16 ph23 en long inper fwin vdd vss
Xdet ph0 ph6 ph8 ph16 ph23 en long inper fwin vdd vss hlock
Xl1 long l1 vdd vss load_inv
Xl2 long l2 vdd vss load_inv
Xi1 inper i1 vdd vss load_inv
Xi2 inper i2 vdd vss load_inv
Xf1 fwin f1 vdd vss load_inv
Xf2 fwin f2 vdd vss load_inv
.ends loaded

Vdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc en 1k

Xt0p9 a0 a6 a8 a16 a23 0 taps d23={0.9*per}
Xd0p9 a0 a6 a8 a16 a23 en long_out_0p9 inper_out_0p9 fwin_out_0p9 vdd 0 loaded
Xt1p1 b0 b6 b8 b16 b23 0 taps d23={1.1*per}
Xd1p1 b0 b6 b8 b16 b23 en long_out_1p1 inper_out_1p1 fwin_out_1p1 vdd 0 loaded
Xt1p6 c0 c6 c8 c16 c23 0 taps d23={1.6*per}
Xd1p6 c0 c6 c8 c16 c23 en long_out_1p6 inper_out_1p6 fwin_out_1p6 vdd 0 loaded
Xt2p0 d0 d6 d8 d16 d23 0 taps d23={2.0*per}
Xd2p0 d0 d6 d8 d16 d23 en long_out_2p0 inper_out_2p0 fwin_out_2p0 vdd 0 loaded

.control
set num_threads=1
tran 1p 246n 0 50p

* last three periods, the last ph0 rise is at 221 ns
let vd = -99
meas tran vd find v(vdd) at=1n
if vd lt -9
  echo "hlock_window: supply measure failed"
  quit 1
end
let half = vd/2

foreach case 0p9 1p1 1p6 2p0
  let lv = -99
  let iv = -99
  let fmax = -99
  let fmin = -99
  meas tran lv find v(long_out_$case) at=245n
  meas tran iv find v(inper_out_$case) at=245n
  meas tran fmax max v(fwin_out_$case) from=181n to=245n
  meas tran fmin min v(fwin_out_$case) from=181n to=245n
  if lv lt -9 or iv lt -9 or fmax lt -9 or fmin lt -9
    echo "hlock_window: a level measure failed for $case"
    quit 1
  end
  let long_$case = lv gt vd/2
  let inper_$case = iv gt vd/2
  let forced_$case = (fmax gt vd/2) and (fmin lt vd/2)
  let shorter_$case = forced_$case and long_$case
  let fwin_ps_$case = 0
  if forced_$case
    let width = -99
    meas tran width trig v(fwin_out_$case) val=$&half rise=1 td=220n targ v(fwin_out_$case) val=$&half fall=1 td=220n
    if width lt -9
      echo "hlock_window: fwin width measure failed for $case"
      quit 1
    end
    let fwin_ps_$case = width*1e12
  end
  print long_$case inper_$case forced_$case shorter_$case fwin_ps_$case
end

* charge drawn by one rising tap edge, case 0p9
foreach tap 0 6 8 16 23
  let ich = (v(xt0p9.s$tap) - v(a$tap))/1000
  let t1 = 201e-9 + $tap*18e-9/23 - 0.1e-9
  let t2 = t1 + 2e-9
  let charge = -99
  meas tran charge integ ich from=$&t1 to=$&t2
  if charge lt -9
    echo "hlock_window: charge measure failed for ph$tap"
    quit 1
  end
  let cin_ff_ph$tap = charge/vd*1e15
  print cin_ff_ph$tap
end
.endc
.end
