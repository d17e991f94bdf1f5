* sampler window: early and late thresholds against the ph24 offset
.include corner.inc
.include cells/sampler.spice

.param per=20n edge=100p off=0

.subckt load_inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; logic gate input
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; logic gate input
.ends load_inv

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* taps through 1 kOhm
Vph0 src0 0 PULSE(0 {vdd} 2n {edge} {edge} {per/2-edge} {per})
Vph24 src24 0 PULSE(0 {vdd} {2n+off} {edge} {edge} {per/2-edge} {per})
R0 src0 ph0 1k
R24 src24 ph24 1k

Xsampler ph0 ph24 early late vdd 0 sampler

* flag loads
Xle1 early le1 vdd 0 load_inv
Xle2 early le2 vdd 0 load_inv
Xll1 late ll1 vdd 0 load_inv
Xll2 late ll2 vdd 0 load_inv

.control
set num_threads=1

* coarse sweep, 10 ps steps
let points = 41
let offset = vector(points)*10e-12 - 200e-12
let early_bit = vector(points)
let late_bit = vector(points)
* two entries because ngspice cannot index a scalar
let skew = vector(2)
let k = 0
while k lt points
  let o = offset[k]
  alterparam off = $&o
  reset
  tran 1p 52n 0 20p
  let vd = -99
  let ef = -99
  let lf = -99
  let t0 = -99
  let t24 = -99
  meas tran vd find v(vdd) at=1n
  meas tran ef find v(early) at=50n
  meas tran lf find v(late) at=50n
  meas tran t0 when v(ph0)=v(mid) rise=3
  meas tran t24 when v(ph24)=v(mid) rise=3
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
  while step lt 7
    let o = (bracket[0] + bracket[1])/2
    alterparam off = $&o
    reset
    tran 1p 52n 0 20p
    let vd = -99
    let ff = -99
    meas tran vd find v(vdd) at=1n
    if flag eq 0
      meas tran ff find v(early) at=50n
    else
      meas tran ff find v(late) at=50n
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
.endc
.end
