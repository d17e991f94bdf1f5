mult out_en falling while clk_out is high
.include corner.inc
.include cells/mult.spice

.param tref=20n

* phase driver, a copy of the line's tap buffer
.subckt phdrv in out vdd vss
XMP1 mid in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMN1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMP2 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
XMN2 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
.ends phdrv

* supplies, the combiner on its own
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vhi hi 0 {vdd}

* 24 phases, Tref/24 apart
Vp0 s0 0 pulse(0 {vdd} {1n+0*tref/24} 100p 100p {tref/2-100p} {tref})
Rp0 s0 d0 1k
Xd0 d0 ph0 vdrv 0 phdrv
Vp1 s1 0 pulse(0 {vdd} {1n+1*tref/24} 100p 100p {tref/2-100p} {tref})
Rp1 s1 d1 1k
Xd1 d1 ph1 vdrv 0 phdrv
Vp2 s2 0 pulse(0 {vdd} {1n+2*tref/24} 100p 100p {tref/2-100p} {tref})
Rp2 s2 d2 1k
Xd2 d2 ph2 vdrv 0 phdrv
Vp3 s3 0 pulse(0 {vdd} {1n+3*tref/24} 100p 100p {tref/2-100p} {tref})
Rp3 s3 d3 1k
Xd3 d3 ph3 vdrv 0 phdrv
Vp4 s4 0 pulse(0 {vdd} {1n+4*tref/24} 100p 100p {tref/2-100p} {tref})
Rp4 s4 d4 1k
Xd4 d4 ph4 vdrv 0 phdrv
Vp5 s5 0 pulse(0 {vdd} {1n+5*tref/24} 100p 100p {tref/2-100p} {tref})
Rp5 s5 d5 1k
Xd5 d5 ph5 vdrv 0 phdrv
Vp6 s6 0 pulse(0 {vdd} {1n+6*tref/24} 100p 100p {tref/2-100p} {tref})
Rp6 s6 d6 1k
Xd6 d6 ph6 vdrv 0 phdrv
Vp7 s7 0 pulse(0 {vdd} {1n+7*tref/24} 100p 100p {tref/2-100p} {tref})
Rp7 s7 d7 1k
Xd7 d7 ph7 vdrv 0 phdrv
Vp8 s8 0 pulse(0 {vdd} {1n+8*tref/24} 100p 100p {tref/2-100p} {tref})
Rp8 s8 d8 1k
Xd8 d8 ph8 vdrv 0 phdrv
Vp9 s9 0 pulse(0 {vdd} {1n+9*tref/24} 100p 100p {tref/2-100p} {tref})
Rp9 s9 d9 1k
Xd9 d9 ph9 vdrv 0 phdrv
Vp10 s10 0 pulse(0 {vdd} {1n+10*tref/24} 100p 100p {tref/2-100p} {tref})
Rp10 s10 d10 1k
Xd10 d10 ph10 vdrv 0 phdrv
Vp11 s11 0 pulse(0 {vdd} {1n+11*tref/24} 100p 100p {tref/2-100p} {tref})
Rp11 s11 d11 1k
Xd11 d11 ph11 vdrv 0 phdrv
Vp12 s12 0 pulse(0 {vdd} {1n+12*tref/24} 100p 100p {tref/2-100p} {tref})
Rp12 s12 d12 1k
Xd12 d12 ph12 vdrv 0 phdrv
Vp13 s13 0 pulse(0 {vdd} {1n+13*tref/24} 100p 100p {tref/2-100p} {tref})
Rp13 s13 d13 1k
Xd13 d13 ph13 vdrv 0 phdrv
Vp14 s14 0 pulse(0 {vdd} {1n+14*tref/24} 100p 100p {tref/2-100p} {tref})
Rp14 s14 d14 1k
Xd14 d14 ph14 vdrv 0 phdrv
Vp15 s15 0 pulse(0 {vdd} {1n+15*tref/24} 100p 100p {tref/2-100p} {tref})
Rp15 s15 d15 1k
Xd15 d15 ph15 vdrv 0 phdrv
Vp16 s16 0 pulse(0 {vdd} {1n+16*tref/24} 100p 100p {tref/2-100p} {tref})
Rp16 s16 d16 1k
Xd16 d16 ph16 vdrv 0 phdrv
Vp17 s17 0 pulse(0 {vdd} {1n+17*tref/24} 100p 100p {tref/2-100p} {tref})
Rp17 s17 d17 1k
Xd17 d17 ph17 vdrv 0 phdrv
Vp18 s18 0 pulse(0 {vdd} {1n+18*tref/24} 100p 100p {tref/2-100p} {tref})
Rp18 s18 d18 1k
Xd18 d18 ph18 vdrv 0 phdrv
Vp19 s19 0 pulse(0 {vdd} {1n+19*tref/24} 100p 100p {tref/2-100p} {tref})
Rp19 s19 d19 1k
Xd19 d19 ph19 vdrv 0 phdrv
Vp20 s20 0 pulse(0 {vdd} {1n+20*tref/24} 100p 100p {tref/2-100p} {tref})
Rp20 s20 d20 1k
Xd20 d20 ph20 vdrv 0 phdrv
Vp21 s21 0 pulse(0 {vdd} {1n+21*tref/24} 100p 100p {tref/2-100p} {tref})
Rp21 s21 d21 1k
Xd21 d21 ph21 vdrv 0 phdrv
Vp22 s22 0 pulse(0 {vdd} {1n+22*tref/24} 100p 100p {tref/2-100p} {tref})
Rp22 s22 d22 1k
Xd22 d22 ph22 vdrv 0 phdrv
Vp23 s23 0 pulse(0 {vdd} {1n+23*tref/24} 100p 100p {tref/2-100p} {tref})
Rp23 s23 d23 1k
Xd23 d23 ph23 vdrv 0 phdrv

* out_en falls at 21.75 ns, in the high phase after the tap 0 set
Voe oes 0 pulse({vdd} 0 21.75n 100p 100p 1 2)
Roe oes oed 1k
Xoe oed out_en vdrv 0 phdrv

* x12 code
Xm ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11
+ ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23
+ hi 0 hi 0 hi 0 hi 0 hi 0 hi 0
+ hi 0 hi 0 hi 0 hi 0 hi 0 hi 0
+ 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi
+ 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi
+ out_en clk_out vdd 0 mult
Cload clk_out 0 100f

.control
set num_threads=1
save vdd clk_out out_en ph1 vdd#branch
tran 5p 42n
let vh = v(vdd)[0]
let v50 = 0.5*vh
let nominal = 20n/24
let start = 10.8n
let misses = 0

* the seven high phases from the middle of the first period to the out_en fall
let highs = vector(7)
let n = 0
while n < 7
  let k = n + 1
  let tr = -1
  let tf = -1
  meas tran tr when v(clk_out)=$&v50 rise=$&k td=$&start
  meas tran tf when v(clk_out)=$&v50 fall=1 td=$&tr
  if tr < 0 or tf < 0
    let misses = misses + 1
  end
  let highs[n] = tf - tr
  let n = n + 1
end
let last_high_ps = 1e12*highs[6]
let min_high_ps = 1e12*vecmin(highs)

* the last fall must come from the tap 1 reset after out_en fell
let toe = -1
let tp1 = -1
meas tran toe when v(out_en)=$&v50 fall=1
meas tran tp1 when v(ph1)=$&v50 rise=1 td=$&tr
let reset_to_fall_ps = 1e12*(tf - tp1)
let oe_in_high = 0
if toe > tr and toe < tf
  let oe_in_high = 1
end

* nothing after it
let quiet = tf + 100p
meas tran vmax max v(clk_out) from=$&quiet to=42n
let stays_low = 0
if vmax < 0.1*vh
  let stays_low = 1
end
let runt = 0
if vecmin(highs) < 0.9*nominal or stays_low = 0 or misses > 0
  let runt = 1
end
print misses oe_in_high runt stays_low last_high_ps min_high_ps reset_to_fall_ps vmax
.endc
.end
