* behavioural DLL loop at 50 MHz, polarity and settling check
.include corner.inc

.param period=20n
.param tstep={27*period + 15n}
.param ccell=10f
.param iline=6.873u
.param vknee=0.5
.param icp=26u
.param cloop=4p
.param vstart=0.52

* line stage
* A current I(vctrl) slews node x toward the rail set by the input, and a tanh
* comparator gives the tap. The soft tanh edges start each stage about 40 ps
* early, so iline is trimmed for D = 20 ns at vctrl 0.55 V. D stays
* proportional to 1/I, which gives K_DL = D/vknee = 40 ns/V there. Sharper
* edges (20 mV wide) quantize D to the time step.
.subckt stage in out vctrl
Bi 0 x I={iline*exp((v(vctrl)-0.55)/vknee)*tanh((vdd*0.5*(1+tanh((v(in)-vdd/2)/0.1))-v(x))/0.1)}
Cx x 0 {ccell}
Bo out 0 V={vdd*0.5*(1+tanh((v(x)-vdd/2)/0.1))}
.ends

* reference with a phase step
* The step switches between two copies while both are low, so the reference
* edges are delayed by 0.5 ns from the first rise after tstep.
Vra ra 0 PULSE(0 {vdd} 0 100p 100p {period/2-100p} {period})
Vrb rb 0 PULSE(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Bref ref 0 V={time < tstep ? v(ra) : v(rb)}

* line, tap 0 to tap 24
Xs0 ref ph0 vctrl stage
Xs1 ph0 ph1 vctrl stage
Xs2 ph1 ph2 vctrl stage
Xs3 ph2 ph3 vctrl stage
Xs4 ph3 ph4 vctrl stage
Xs5 ph4 ph5 vctrl stage
Xs6 ph5 ph6 vctrl stage
Xs7 ph6 ph7 vctrl stage
Xs8 ph7 ph8 vctrl stage
Xs9 ph8 ph9 vctrl stage
Xs10 ph9 ph10 vctrl stage
Xs11 ph10 ph11 vctrl stage
Xs12 ph11 ph12 vctrl stage
Xs13 ph12 ph13 vctrl stage
Xs14 ph13 ph14 vctrl stage
Xs15 ph14 ph15 vctrl stage
Xs16 ph15 ph16 vctrl stage
Xs17 ph16 ph17 vctrl stage
Xs18 ph17 ph18 vctrl stage
Xs19 ph18 ph19 vctrl stage
Xs20 ph19 ph20 vctrl stage
Xs21 ph20 ph21 vctrl stage
Xs22 ph21 ph22 vctrl stage
Xs23 ph22 ph23 vctrl stage
Xs24 ph23 ph24 vctrl stage

* pfd hold, released at the first ph8 rise after the fall
Vhold hold 0 PWL(0 {vdd} 44n {vdd} 44.1n 0)

* three-state pfd
Aref [ph0 ph24 ph8 hold] [ref_d fb_d ph8_d hold_d] sense
Aone one_d pullup
Ahold hold_d run_d inv
Aen run_d ph8_d zero_d zero_d en_d en_b dff
Aup one_d ref_d zero_d rst_d up_d up_b dff
Adn one_d fb_d zero_d rst_d dn_d dn_b dff
Aboth [up_d dn_d] both_d and_reset
Arst [both_d en_b] rst_d or
Azero zero_d pulldown
Aout [up_d dn_d] [up dn] drive
.model sense adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)
.model pullup d_pullup
.model pulldown d_pulldown
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model and_reset d_and(rise_delay=100p fall_delay=10p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* comparison level
Vhalf half 0 {vdd/2}

* pump and loop capacitor
Bcp 0 vctrl I={icp*(v(up)-v(dn))/vdd}
Cloop vctrl 0 {cloop}
.ic v(vctrl)={vstart}

.control
set num_threads=1
tran 5p 805n uic

* release, both pulses must start after it
meas tran release when v(ph8)=v(half) rise=1 from=44n
meas tran first_up when v(up)=v(half) rise=1
meas tran first_dn when v(dn)=v(half) rise=1

* per-cycle phase error, ph24 rise minus ph0 rise
* ph0 rise 4 is the first comparison after the release and rise 29 the first
* delayed reference edge.
let first = 4
let stepped = 29
let last = 41
let worst = 0
let n = first
while n <= last
  let tref = -1
  let tfb = -1
  meas tran tref when v(ph0)=v(half) rise=$&n > /dev/null
  let from = tref - 10n
  meas tran tfb when v(ph24)=v(half) rise=1 from=$&from > /dev/null
  if tref < 0 or tfb < 0 or tfb < tref - 10n
    echo "Error: comparison $&n not measured"
    quit 1
  end
  let error = (tfb - tref)*1e12
  echo "phase_error_ps_$&n = $&error"
  if n >= stepped - 10 and n < stepped and abs(error) > worst
    let worst = abs(error)
  end
  if n >= stepped and n < stepped + 12
    let index = n - stepped
    echo "step_error_ps_$&index = $&error"
  end
  let n = n + 1
end
echo "lock_error_max_ps = $&worst"
if worst < 25
  echo "locked = 1"
else
  echo "locked = 0"
end

set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ph0) v(ph8) v(ph24) v(vctrl) v(up) v(dn)
.endc
.end
