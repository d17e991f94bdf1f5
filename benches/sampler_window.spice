* sampler window: early and late thresholds against the ph24 offset, and decisions at other duties and delays
* icp comes from sampler_bias.inc, which benches/sampler_window.py writes for the 50 MHz lock point
.include corner.inc
.include cells/sampler.spice
.include sampler_bias.inc

.param per=20n edge=100p lag12=12n lag24=2n duty0=0.5 duty12=0.5 duty24=0.5

.subckt load_inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; logic gate input
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; logic gate input
.ends load_inv

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* taps through 1 kOhm, ph0 rising at 2 ns and every period after
Vph0 src0 0 PULSE(0 {vdd} 2n {edge} {edge} {duty0*per-edge} {per})
Vph12 src12 0 PULSE(0 {vdd} {lag12} {edge} {edge} {duty12*per-edge} {per})
Vph24 src24 0 PULSE(0 {vdd} {lag24} {edge} {edge} {duty24*per-edge} {per})
R0 src0 ph0 1k
R12 src12 ph12 1k
R24 src24 ph24 1k

Xsampler ph0 ph12 ph24 icp early late vdd 0 sampler

* flag loads
Xle1 early le1 vdd 0 load_inv
Xle2 early le2 vdd 0 load_inv
Xll1 late ll1 vdd 0 load_inv
Xll2 late ll2 vdd 0 load_inv

.option method=trap

.control
set num_threads=1
let period = 20e-9

* coarse sweep of D - T at 50 % duty, 10 ps steps
* The ph0 rise at 22 ns is read. At 2 ns no ph12 rise has set the latch
* yet.
let points = 41
let offset = vector(points)*10e-12 - 200e-12
let early_bit = vector(points)
let late_bit = vector(points)
* two entries because ngspice cannot index a scalar
let skew = vector(2)
let k = 0
while k lt points
  let o = offset[k]
  let l24 = 2e-9 + o
  let l12 = 2e-9 + (period + o)/2
  alterparam lag24 = $&l24
  alterparam lag12 = $&l12
  reset
  tran 1p 32n 0 20p
  let vd = -99
  let ef = -99
  let lf = -99
  let t0 = -99
  let t24 = -99
  meas tran vd find v(vdd) at=1n
  meas tran ef find v(early) at=30n
  meas tran lf find v(late) at=30n
  meas tran t0 when v(ph0)=v(mid) rise=2
  meas tran t24 when v(ph24)=v(mid) rise=2
  if vd lt -9 or ef lt -9 or lf lt -9 or t0 lt -9 or t24 lt -9
    echo "sampler_window: a measure failed at offset $&o"
    quit 1
  end
  let early_bit[k] = ef gt vd/2
  let late_bit[k] = lf gt vd/2
  let skew[0] = t24 - t0 - o
  destroy all
  let k = k + 1
end

* each flag must change exactly once across the sweep
let early_changes = 0
let late_changes = 0
let early_index = -99
let late_index = -99
let k = 1
while k lt points
  if early_bit[k] ne early_bit[k-1]
    let early_changes = early_changes + 1
    let early_index = k
  end
  if late_bit[k] ne late_bit[k-1]
    let late_changes = late_changes + 1
    let late_index = k
  end
  let k = k + 1
end
if early_changes ne 1 or late_changes ne 1 or early_bit[0] ne 1 or late_bit[points-1] ne 1
  echo "sampler_window: flags are not monotonic over the sweep"
  print early_bit late_bit
  quit 1
end

* bisection inside each 10 ps step
let bounds = vector(2)
let bracket = vector(2)
let flag = 0
while flag lt 2
  if flag eq 0
    let bracket[0] = offset[early_index-1]
    let bracket[1] = offset[early_index]
  else
    let bracket[0] = offset[late_index-1]
    let bracket[1] = offset[late_index]
  end
  let step = 0
  while step lt 6
    let o = (bracket[0] + bracket[1])/2
    let l24 = 2e-9 + o
    let l12 = 2e-9 + (period + o)/2
    alterparam lag24 = $&l24
    alterparam lag12 = $&l12
    reset
    tran 1p 32n 0 20p
    let vd = -99
    let ff = -99
    meas tran vd find v(vdd) at=1n
    if flag eq 0
      meas tran ff find v(early) at=30n
    else
      meas tran ff find v(late) at=30n
    end
    if vd lt -9 or ff lt -9
      echo "sampler_window: a measure failed at offset $&o"
      quit 1
    end
    * early is high below its threshold, late above its threshold
    if flag eq 0
      if ff gt vd/2
        let bracket[0] = o
      else
        let bracket[1] = o
      end
    else
      if ff gt vd/2
        let bracket[1] = o
      else
        let bracket[0] = o
      end
    end
    destroy all
    let step = step + 1
  end
  let bounds[flag] = (bracket[0] + bracket[1])/2 + skew[0]
  let flag = flag + 1
end

let early_threshold_ps = bounds[0]*1e12
let late_threshold_ps = bounds[1]*1e12
let window_ps = late_threshold_ps - early_threshold_ps
let pin_skew_ps = skew[0]*1e12
print early_threshold_ps
print late_threshold_ps
print window_ps
print pin_skew_ps
if early_threshold_ps lt 0 and late_threshold_ps gt 0
  let brackets_zero = 1
else
  let brackets_zero = 0
end
print brackets_zero

* decisions at other duties and delays
* Each case is D/T with the high times of ph0, ph12 and ph24. The level
* sampler read late at 0.2T and 0.5T with the short high times. The ph0
* rises at 22 and 42 ns are read just before the next ph0 rise, where the
* logic takes them, and the flags must not cross mid-supply in between.
let ratios = vector(6)
let ratios[0] = 0.2
let ratios[1] = 0.5
let ratios[2] = 1 - 250e-12/period
let ratios[3] = 1 + 250e-12/period
let ratios[4] = 1.5
let ratios[5] = 1.9
let duties = vector(9)
let duties[0] = 0.25
let duties[1] = 0.25
let duties[2] = 0.25
let duties[3] = 0.75
let duties[4] = 0.75
let duties[5] = 0.75
let duties[6] = 0.25
let duties[7] = 0.5
let duties[8] = 0.75
let cases = 18
let case_ratio = vector(cases)
let case_duty0 = vector(cases)
let case_duty24 = vector(cases)
let case_early = vector(cases)
let case_late = vector(cases)
let duty_cases_right = 0
let c = 0
let group = 0
while group lt 3
  let d0 = duties[3*group]
  let d12 = duties[3*group + 1]
  let d24 = duties[3*group + 2]
  alterparam duty0 = $&d0
  alterparam duty12 = $&d12
  alterparam duty24 = $&d24
  let r = 0
  while r lt 6
    let ratio = ratios[r]
    let l12 = 2e-9 + ratio*period/2
    let l24 = 2e-9 + ratio*period - period*(ratio ge 1)
    alterparam lag12 = $&l12
    alterparam lag24 = $&l24
    reset
    tran 1p 62n 0 20p
    let vd = -99
    let ef1 = -99
    let lf1 = -99
    let ef2 = -99
    let lf2 = -99
    let emin = -99
    let emax = -99
    let lmin = -99
    let lmax = -99
    meas tran vd find v(vdd) at=1n
    meas tran ef1 find v(early) at=41.8n
    meas tran lf1 find v(late) at=41.8n
    meas tran ef2 find v(early) at=61.8n
    meas tran lf2 find v(late) at=61.8n
    meas tran emin min v(early) from=23.5n to=61.8n
    meas tran emax max v(early) from=23.5n to=61.8n
    meas tran lmin min v(late) from=23.5n to=61.8n
    meas tran lmax max v(late) from=23.5n to=61.8n
    if vd lt -9 or ef1 lt -9 or lf1 lt -9 or ef2 lt -9 or lf2 lt -9 or emin lt -9 or emax lt -9 or lmin lt -9 or lmax lt -9
      echo "sampler_window: a measure failed at D/T = $&ratio"
      quit 1
    end
    let e1 = ef1 gt vd/2
    let l1 = lf1 gt vd/2
    let e2 = ef2 gt vd/2
    let l2 = lf2 gt vd/2
    let steady = (emin gt vd/2 or emax lt vd/2) and (lmin gt vd/2 or lmax lt vd/2)
    let case_ratio[c] = ratio
    let case_duty0[c] = d0
    let case_duty24[c] = d24
    let case_early[c] = e1 + 2*e2
    let case_late[c] = l1 + 2*l2
    * both reads early below T, both late above it
    if ratio lt 1
      let want_early = 3
    else
      let want_early = 0
    end
    if case_early[c] eq want_early and case_late[c] eq 3 - want_early and steady
      let duty_cases_right = duty_cases_right + 1
    end
    destroy all
    let c = c + 1
    let r = r + 1
  end
  let group = group + 1
end
print case_ratio case_duty0 case_duty24
print case_early case_late
print cases
print duty_cases_right
.endc
.end
