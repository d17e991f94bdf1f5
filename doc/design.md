# apus-weave design

apus-weave locks a 24-stage current-starved line to one period of a 25 to 50 MHz reference and combines the rising edges of its taps into x2, x4, x6 or x12. The loop is first order. A three-state PFD compares ph0 with ph24, a current-steering pump integrates the difference on one MIM capacitor, and the capacitor voltage `vctrl` sets the line current. Raising `vctrl` raises the current and shortens the line. Band 0 is the slowest of four bands and band 3 the fastest. Lock means D = T, where D is the delay from ph0 to ph24 and T the reference period.

Every analog block is a hand-written transistor netlist in `cells/`, one block a file, with the reason for each size beside the device. `cells/dll_core.spice` holds no devices. Its `dll_loop` wires the loop's blocks (everything but the multiplier) and `dll_core` adds the multiplier, each with an estimated wire load of 1 fF plus 0.1 fF per um on every net between blocks. Benches that need no `clk_out` run `dll_loop`, which has less than half the devices. The control logic is `rtl/dll_ctrl.sv`, clocked by `ref_clk`, and the phase-domain model is `weave/model.py`.

## Blocks

| block | ports | as built |
|---|---|---|
| `refrx` | in out vdd vss | two inverters, 2u/1u then 6u/3u |
| `line` | in ph0..ph24 vctrl band0 band1 icp vdd vss | 25 stages of two inverting halves with cap_cmim on every starved node, a stage ahead of stage 0 and a dummy after stage 24, equal tap loads, a bias of rppd currents set from fractions of vdd by three amplifier loops, band legs of unit PMOS fingers, `icp` sink |
| `pfd` | ref fb hold long ph8 up upb dn dnb vdd vss | two static flops, NAND reset, ph8-clocked enable cleared by `hold` or `long` |
| `cp` | up upb dn dnb fwin preset vpre vclamp vclamph icp vctrl vdd vss | current steering with a rail-to-rail idle buffer, replica trim, `fwin` source, preset gate, low and high clamps |
| `loopcap` | vctrl vss | one cap_cmim, 52 x 52 um, 4.06 pF at tt |
| `hlock` | ph0 ph6 ph8 ph16 ph23 en long inper fwin vdd vss | window flops, `long` and `inper` registered at ph0, `fwin` gated to ph0..ph6 |
| `sampler` | ph0 ph12 ph24 icp early late vdd vss | window latch set by the ph12 rise and cleared by the ph24 rise, sampled by two flops at ph0 - delta and ph0 + delta, delta from inverters starved by a copy of the line's current |
| `satcmp` | vctrl ref_clk sat_lo sat_hi vpre vclamp vclamph vdd vss | two continuous preamps, two clocked comparators with SR latches, rppd ladder for thresholds, `vpre`, `vclamp` and `vclamph` |
| `mult` | ph0..ph23 set_en0..23 rst_en0..23 out_en clk_out vdd vss | pulse generator per tap, groups of three merged, combiner with keeper, two-inverter buffer |
| `dll_ctrl` (RTL) | ref_clk rst_n ph0 early late long_delay inper sat_lo sat_hi mult_code band_ovr_en band_ovr band preset pfd_hold hlock_en out_en set_en rst_en lock cal_fail state | start-up sequencer, band search, lock detection, configuration synchronisers, `mult_code` decode |

### Port changes from the plan

`pfd` has two hold inputs, `hold` (the logic's `pfd_hold`) and `long` (from `hlock`), ORed inside. With one hold pin fed by `pfd_hold` alone, a line at D = 1.6T paired fb-first balances its down pulse against the forced up pulse and sticks there, and `dll_core` may contain no gate to combine the two.

`cp` has two more inputs, `vpre` and `vclamp`. The preset gate needs the preset voltage, and the clamp needs a reference at v_lo - 50 mV. Both come from the ladder in `satcmp`, which therefore has `vclamp` as an extra output. The high clamp's reference `vclamph` comes from the same ladder through a third extra output and a third input of `cp`. One ladder keeps both clamps, the thresholds and the preset level tracking each other over supply.

`sampler` has one more input, `icp`, the gate node of the pump's mirror diode. It carries the line's current (I_cp = k*I_line) to the sampler, whose window is a copy of that current charging a small capacitor, so the window follows the stage delay (review W1).

## Line

Each of the 25 stages is two inverting halves, and each half is an inverter starved on both sides (NMOS 6u/1u, PMOS 8u/0.45u) with 19 fF of cap_cmim on its starved node `st`, followed by two restoring inverters. An edge therefore passes one N-limited and one P-limited starved transition in every stage, so the rising and falling delays stay equal whatever the thresholds and the P/N current ratio do at a corner, and the reference's high time survives the line (49.1 % or more at every corner and crossing, bench `line`). The cap_cmim is about two thirds of the starved node by the sum of the device estimates, so the stage delay goes as the node capacitance over the bias current. Note that `line_taps` at tt reads an effective node of 42 fF, because the starver's current sags during the ramp, so that share has not been measured.

An extra stage ahead of stage 0 gives ph0 the same starved input edge as every other tap, and a dummy stage after stage 24 gives tap 24 the same load. Every tap drives the next stage and a two-inverter buffer that makes `ph<k>`. Dummy gates and a small cap_cmim inside `line` bring every `ph` output up to the load of ph0, which carries the PFD, the sampler, the detector and a multiplier input. The dummies copy the receivers and the wire loads of `dll_core` (ph12 now carries a sampler input, like ph6, ph16 and ph23 carry detector inputs), so a change there needs the same change here.

### Bias

Every bias current is an rppd current set by a fraction of vdd, so it goes as vdd/R and the stage delay as R*C, whatever the device thresholds do. An 11-unit rppd ladder gives `tb` at 3/11 and `tf` at 5/11 of vdd. Three loops hold their nodes, each with a PMOS sourcing from vdd and an amplifier:

| node | held at | resistor | current |
|---|---|---|---|
| `va` | `vctrl` | R_V to vss | vctrl/R_V, less a copy of the `vs` current injected into `va` |
| `vs` | `tb` | R_S = R_V to vss | tb/R_V |
| `vf` | `tf` | R_F to vss | tf/R_F, the fixed current |

The `vctrl` PMOS therefore carries (vctrl - tb)/R_V. It turns off below `tb`, and the fixed current keeps the line running, so the line never stops, even at `vctrl` = 0. No loop shares a node with another and no node is held by a regulated NMOS. A first version joined R_V and R_F at one low node held by an NMOS sink, and that loop oscillated. The amplifier has an NMOS and a PMOS input pair side by side, so it works from 0.3 to 0.85 V at 1.14 V, and the PMOS pair reaches the output through NMOS mirrors because a PMOS drain on the output cut off at fast process and 125 C. The `vctrl` amplifier runs at twice the current of the others, because its loop set most of the lag at slow.

The band legs are PMOS fingers on the `vctrl` and fixed gates, each band's group switched in its drain by a wide PMOS. Bands 0 to 3 add 18/16, 28/24, 45/37 and 76/62 fingers (`vctrl`/fixed). The faster bands take a larger share of `vctrl` fingers, because the unstarved part of their delay is larger and needs a wider current span. The `vctrl` fingers (and XMV) are 2.1u/0.35u and the fixed ones 3u/0.5u. Every `vctrl` finger hangs on `gv` in every band, so their gate charge sets the speed of the `vctrl` loop, and the shorter fingers carry half the charge of 3u/0.5u at the same W/L. The legs feed a replica of 6 NMOS starver units on `vbn`. A second set of legs, a third of the first (each band's totals divided by 3 and rounded down), feeds 2 starver units on a small node `vbx`, and 5 copies of `vbx` feed 5 PMOS starver units on `vbp`. Both starving gates are therefore driven by diodes, and `vbp` follows `gv` beside `vbn` rather than behind it. The rounding leaves the PMOS side up to about 3 % under the NMOS side's current, which the two halves of every stage share evenly, so the high time does not move. The pump mirror is one 3.3u/1u NMOS on `vbn`, about 0.55 of a starver unit, so I_cp follows the line current. The fixed loop's amplifier runs at half the current of the others, which pays for part of the second set of legs.

At a fixed band and vctrl/vdd the delay spreads 1.83:1 over process, supply and temperature (band 1 at vctrl = 0.5 vdd, 23.3 ns at fast process, 125 C, 1.26 V against 42.6 ns at slow process, -40 C, 1.14 V, bench `line`). The passives set most of it: rppd over its corners and temperature moves about 1.32:1 and cap_cmim about 1.22:1. The rest, about 1.13:1, comes from the amplifiers' finite-gain offsets, the unstarved gate delay (about 0.25 ns a stage) and the replica-to-stage mirror. The first bias, set by device thresholds and the supply, spread 3.9:1.

### Bias dynamics

The bias must follow `vctrl` within 2.5 ns, so that the loop stays first order. Bench `loop` measures the lag on the running line at its own lock point (50 MHz) from a 10 mV `vctrl` step, and the README gives that figure.

We read the step edge by edge. An edge of delay D whose transit runs t after the step and which sees the share f of the delay change has lost t - fD to the bias, which is the area between the normalised bias and the settled step over its transit. The first edge is in flight when `vctrl` steps and loses nearly all of the lag, and the later ones lose what is left, or gain it back where the bias overshoots. The figure `loop.bias_lag_ns` is the sum of these times without their signs, so a first-order lag of time constant tau reads tau, and an overshoot counts as lag rather than cancelling it. Summed with their signs they give the bias's mean delay (`bias_mean_delay_ns`), which sets the loop's extra phase at low frequencies but reads under zero at fast, where the second edge sees about 105 % of the step. A fitted time constant is not used, because at fast it ran into its lower bound and read 0.0006 ns.

The model carries the same response. Its bias follows `vctrl` through a first-order lag matched to the edge in flight, and a tail adds what each later edge saw beyond the lag, at the ages after a `vctrl` change at which it was measured, so the overshoot at fast is in the model as measured. A lag can't match an edge in flight that saw more than an instant bias would give, and the bench fails when that misfit exceeds 2 % of the step (`weave.blocks.LAG_MISFIT`). After the 0.5 ns phase step the line moves by about 100 ps, so 2 % is about 2 ps on the first late error, under the transistor run's own step error. At fast it is 0.5 %.

The same deck (`weave.blocks.running_line` and `bias_lag`) was run at lock points at both ends of each band's share of 25 to 50 MHz, on the schematic of the committed line:

| corner | band 0 | band 1 | band 2 | band 3 |
|---|---|---|---|---|
| slow | does not reach 25 MHz | 2.38 ns at 25 MHz, 1.39 at 32.3 | 1.47 at 26.5, 1.88 at 44 | 2.32 at 38, 2.07 at 50 |
| tt | 0.53 at 29.3 | 0.73 at 40 | 0.55 at 32, 0.80 at 50 | 0.90 at 46.2, 1.58 at 50 |
| fast | 3.59 at 25, 1.28 at 36.5 | 0.0 at 28.5 (no fit), 1.20 at 50 | 0.45 at 39.5, 1.39 at 50 | above 50 MHz |

The tt points at 25 MHz in bands 0 and 1 were not run. At 25 MHz only the edge in flight during the step sees the bias move, because the next edge starts 40 ns later, so the fit rests on that one edge. The 3.59 ns at fast read 4.59 ns on the previous line at the same point, and its cause is not found yet.

`benches/line_bias_step_band3.spice` steps `vctrl` down by 10 mV and then the supply up by 30 mV with the line at rest in band 3 (vctrl = 0.5 vdd):

| | tt | slow | fast |
|---|---|---|---|
| `vbn` 63 % time | 1.42 ns | 2.24 ns | 1.01 ns |
| `vbp` 63 % time | 1.70 ns | 2.53 ns | 1.26 ns |
| overshoot of `vbn` / `vbp` | 6.0 / 6.5 % | 2.6 / 6.2 % | 10.1 / 8.8 % |
| overshoot of `gv` | 48 % | 34 % | 60 % |
| supply +30 mV in 100 ps, pump current peak | +2.6 % | +2.6 % | +2.6 % |
| left of the supply step after 5 / 20 ns | 0.83 / under 0.01 % | 1.07 / 0.06 % | 0.31 / 0 % |

Both steps settle without sustained ringing, so the bias loops are stable at every corner. The `vctrl` loop is underdamped, since `gv` overshoots by a third to two thirds, but the diodes on `vbn` and `vbp` filter it to a few per cent. Before `vbp` had its own legs it followed `vbn` through its diode about 1 ns behind in this deck at slow, and the lag on the running line read 3.04 ns at slow in band 3 at 50 MHz.

## PFD and pump

The PFD uses two static D = 1 flops with an asynchronous clear. Each arms while its clock is low and sets on the rising edge, so a reset released mid-pulse waits for the next edge. The clear is the NAND of both outputs, NANDed with an enable, and gate delays alone set the coincident pulse width. The enable comes from the same flop type clocked by ph8 and cleared while `hold` or `long` is high, so after either falls the first pair compared is a ph24 edge and the following ph0 edge. Each output's complement goes through a transmission gate rather than an extra inverter, so the switch gates cross together.

The pump steers two always-on copies of the line's current into `vctrl` or into an idle node that a rail-to-rail unity-gain buffer holds at `vctrl`. The buffer is an NMOS-input and a PMOS-input amplifier in parallel, because neither alone covers 0.35 to 0.80 V at 1.14 V. Up and down currents are matched by a replica of the pump whose middle node a second amplifier forces to `vctrl`, trimming the NMOS mirror so that matching does not rest on output resistance. While `fwin` is high a third copy is steered into `vctrl`, and `preset` connects `vctrl` to `vpre` through a transmission gate. The low clamp is a comparator with a proportional-plus-integral network driving a PMOS mirror into `vctrl` through a series NMOS that turns off with the clamp. It is held hard off more than about 50 mV above `vclamp`, because its leakage becomes static phase error, and the series device keeps its off leakage under 0.04 nA at every corner. The up switches sit in their own well at their source, which the idle side holds near `vctrl`, to cut their drain junction leakage when hot.

The high clamp is the low clamp turned over, and keeps `vctrl` under `vclamph`, the ladder tap at 32/48 of vdd (47.5 to 52.5 mV over v_hi across the supply range, review W3). Without it a reference just above band 3's range let the pump drive `vctrl` past v_hi, where the band-3 line at tt still speeds up to about 1.25 times its v_hi frequency near 0.99 V, and the loop could lock there with the same flags as a lock 10 mV under v_hi. With the clamp such a reference holds `sat_hi` and `late`, and the band search steps past band 3 and sets `cal_fail`. An NMOS pair compares `vctrl` with `vclamph` and drives a proportional-plus-integral network (20 kOhm and 2.5 pF to vdd). Its output drives a degenerated PMOS into an 8x NMOS mirror that sinks from `vctrl` through a series PMOS. The mirror is 8x against the low clamp's 3x, because it must sink the up and `fwin` currents together (about 200 uA at fast in band 3), so the tail is halved to 20 uA and the mirror is short to keep the loop damped. A follower holds the integrating capacitor near vdd - 0.4 V while the clamp is off, so it does not wind up. While off, a detector ties the mirror's gate low and opens the series PMOS, whose well sits at the mirror's drain and is held at `idle`, so its drain junction on `vctrl` has no reverse bias, and a foot switch under the mirror cuts the off current that this path draws from `idle`. With UP and `fwin` held on from 0.6 V, `vctrl` settles within 3.3 mV of `vclamph` at 50 uA at every corner and both crossings, and within 10 mV at 100 uA except at slow (+35 mV) and the hot crossing (+18.5 mV), where 100 uA is about twice band 3's current. Catching a fast ramp it overshoots `vclamph` by up to 188 mV for a few tens of ns (cold crossing), and its ripple is under 1.5 mV (`cp_clamp`). It draws 25 to 41 uA while off.

The total idle current into `vctrl` (pump, both clamps, comparators and capacitor) is 0.12 nA at tt, 0.56 nA at slow, 0.24 nA at fast, 0.04 nA at slow process, -40 C and 0.88 nA at fast process, 125 C, 1.14 V (`cp_currents`, with the high clamp), mostly the pump's steering switches when hot. At 25 MHz in band 0 it costs about 5 ps of static phase.

The clear path was widened (1.5 um devices on `uq` and `vq`, 1 um on `ua` and `va`, and a 3 um pull-up in the reset NAND), so the coincident pulse is 160 ps at tt, 221 ps at slow and 119 ps at fast, and every switch gate still reaches the rail inside it (`pfd_reset`). The pump's replica trim amplifiers run 20 uA tails with 8u/1u NMOS inputs, and the NMOS mirror is 6 um wide, which keeps the PMOS copy that feeds the mirror out of triode at 50 uA, so up and down match within 1.2 % at every corner and crossing (`cp_currents`). The `fwin` switch and the preset PMOS are 2 and 3 um wide, because their drain junctions on `vctrl` set most of the idle current when hot.

The loop capacitor is one cap_cmim of 52 x 52 um (4.06 pF at tt, 4.47 pF at slow and 3.66 pF at fast). The stage nodes are mostly cap_cmim too, so a = k*N*C_node*(gm/I)/C is a ratio of like devices and the capacitor's corner spread largely cancels. The thick-oxide capacitor that stood here before is not one of the specification's devices.

## Multiplier

Each tap buffers its phase through one small inverter, so every `ph` input sees about 3 fF. Two identical NAND3s make a rising-edge pulse of about 230 ps, gated by `set_en AND out_en` for set and by `rst_en` for reset. Pulses are merged in groups of three taps, and each group drives one PMOS pull-up and one NMOS pull-down on the combiner node, which a weak feedback inverter holds between pulses. We merge by groups because 48 drains on one node made its edges far too slow. A two-inverter buffer drives `clk_out`. `out_en` gates only the set pulses, so a high phase always ends on a reset and never makes a runt. Note that `out_en` should change while `clk_out` is high, because a fall inside a set pulse can shorten that pulse.

| mult_code | output | set taps | reset taps |
|---|---|---|---|
| 00 | x2 | 0, 12 | 6, 18 |
| 01 | x4 | 0, 6, 12, 18 | 3, 9, 15, 21 |
| 10 | x6 | 0, 4, 8, 12, 16, 20 | 2, 6, 10, 14, 18, 22 |
| 11 | x12 | even taps | odd taps |

## Detectors

`hlock` decides harmonic lock from rising edges only, so the taps' duty cycle does not matter. ph0 opens a window that ph16 closes, and a flop clocked by ph8 records whether ph8 rose inside it. For any delay below three periods, ph8 misses the window exactly when D > 1.5T. A flop clocked by ph0 registers the result as `long`. `inper` works the same way, with ph23 tested against the window from ph8 to the next ph0. The windows are NAND set-reset latches driven by short pulses made from rising edges. `fwin` is the window from ph0 to ph6, gated by `en` and by the ph8 flop rather than by the registered `long`, because the ph8 flop only changes after ph6 and so `fwin` cannot glitch when `long` changes at ph0. The forced pump pulse therefore lasts about D/4 (8.35 ns with tap 23 at 1.6T).

`sampler` decides on rising edges only, so the reference duty never enters the band search. Each of ph0, ph12 and ph24 drives one small inverter (the same load as a receiver gate, 3 fF), and a pulse generator turns each rising edge into a short low pulse. A window latch of two NAND gates is set by the ph12 pulse and cleared by the ph24 pulse. An identical latch with identical loads is set by ph12 and cleared by ph0, and its output clocks the flops, so the ph0 rise reaches the flops through the same gates as the ph24 rise reaches their data. The early flop gets slow data and a fast clock, and the late flop fast data and a slow clock, and delta is the slow path's delay less the fast path's. `early` means the latch was already cleared at ph0 - delta (D < T), and `late` that it was still set at ph0 + delta (D > T). For T < D < 2T the ph24 rise of the edge before last clears the latch before the previous edge's ph12 rise sets it, so the latch reads set at ph0. The window latch is set two long inverters after the clock latch, so that its data changes only after the flops' clocks have fallen.

The pump's balance, the phase error at which up and down charge cancel, is a fixed charge per comparison, so in picoseconds it grows as the pump current falls, about as T. A window made of two gate delays was fixed in picoseconds and shrank at fast process, so at fast the balance (-20.6 ps at 50 MHz) lay outside the early threshold (-17.1 ps), `early` stayed high at lock and the logic never declared lock (review W1). The four inverters that set delta are now NMOS-starved inverters on `vb`, a diode of two NMOS units fed by two units of the pump's 24u/1u diode in series, so each starver carries half of I_cp, a fixed share of the line's current. We copy with whole units because a single narrower finger copied 0.31 of I_cp at 10 uA and 0.21 at 60 uA at fast, which narrowed the window at low current. The slow pairs load their starved node with 5.4 fF of cap_cmim and the fast pairs with 3.6 fF, so delta is about the extra 1.8 fF times the trip voltage over the starver's current. It follows the stage delay, which is T/24 at lock, while the gate delays common to both pairs cancel. Two small inverters restore each starved ramp before the flops' drivers, so the flops see sharp clocks (about 55 ps at fast). At equal D every band gives the same window, so the model takes each threshold as a straight line in D through its values at the 50 and 25 MHz lock points.

| corner, lock point | early | late | pump balance | margin, early / late |
|---|---|---|---|---|
| tt, 50 MHz | -77.3 ps (-0.387 % of T) | +69.5 ps (+0.348 %) | +1.6 ps | 78.9 / 67.9 ps |
| tt, 25 MHz | -157.0 ps (-0.393 %) | +147.7 ps (+0.369 %) | -37.7 ps | 119.3 / 185.4 ps |
| slow, 50 MHz | -74.2 ps (-0.371 %) | +66.4 ps (+0.332 %) | +17.5 ps | 91.7 / 48.9 ps |
| slow, 25 MHz | -164.8 ps (-0.412 %) | +153.9 ps (+0.385 %) | -4.5 ps | 160.3 / 158.4 ps |
| fast, 50 MHz | -85.2 ps (-0.426 %) | +57.0 ps (+0.285 %) | -20.7 ps | 64.5 / 77.7 ps |
| fast, 25 MHz | -150.8 ps (-0.377 %) | +122.7 ps (+0.307 %) | -75.5 ps | 75.3 / 198.2 ps |
| slow process, -40 C, 1.14 V, 50 MHz | -77.3 ps (-0.387 %) | +74.2 ps (+0.371 %) | +21.0 ps | 98.3 / 53.2 ps |
| slow process, -40 C, 1.14 V, 25 MHz | -171.1 ps (-0.428 %) | +169.5 ps (+0.424 %) | +20.3 ps | 191.4 / 149.2 ps |
| fast process, 125 C, 1.14 V, 50 MHz | -69.5 ps (-0.348 %) | +64.8 ps (+0.324 %) | -26.1 ps | 43.4 / 90.9 ps |
| fast process, 125 C, 1.14 V, 25 MHz | -135.2 ps (-0.338 %) | +128.9 ps (+0.322 %) | -96.1 ps | 39.1 / 225.0 ps |
| fast process, 125 C, 1.26 V, 50 MHz | -85.2 ps (-0.426 %) | +66.4 ps (+0.332 %) | -38.3 ps | 46.9 / 104.7 ps |
| fast process, 125 C, 1.26 V, 25 MHz | -138.3 ps (-0.346 %) | +130.5 ps (+0.326 %) | -118.3 ps | 20.0 / 248.8 ps |

The thresholds are the threshold deck at the lock points of bench `model` (tt, slow) and of `make sampler_window` (the crossings), and `make sampler_window` whole at fast and at fast process, 125 C, 1.26 V, all on the schematic. The balance is the PFD and pump deck at the same points, which has no sampler in it. Every threshold lies within 0.5 % of T. The narrowest early margin, 20 ps at fast process, 125 C, 1.26 V and 25 MHz, is thin, because the pump's balance there is -0.30 % of T and the window still narrows from -0.43 % of T at 50 MHz to -0.35 % at 25 MHz at that crossing for a reason not found yet (listed). Over repeated cycles the window moves by at most 4.7 ps against the single-shot deck. The sampler draws about I_cp/2, 15 to 22 uA at 50 MHz and 7 to 8 uA at 25 MHz. Note that the threshold deck's own current figure at 25 MHz reads about 5 uA high, because it averages while the slow ramps still run. `make sampler_window` also runs 18 duty and delay cases (25, 50 and 75 % duty, D from 0.2T to 1.9T), right at every corner and crossing. A level sample of ph24 read `late` for D < (1 - duty)T and misled the search.

`satcmp` has a ladder of 48 equal rppd units that gives `vclamph`, `v_hi`, `vpre`, `v_lo` and `vclamp` at 32/48, 30/48, 28/48, 16/48 and 13/48 of vdd, so `vclamp` sits 71 mV under `v_lo` and `vclamph` 47.5 mV over `v_hi` at 1.14 V, with about 5 kOhm behind `vpre`. Two StrongARM comparators clocked by `ref_clk` flag `vctrl` above `v_hi` and below `v_lo`. Each is fed by a continuous preamp (an NMOS pair for `v_hi`, a PMOS pair in its own well for `v_lo`, with 40 kOhm rppd loads), because StrongARM input devices on `vctrl` took about 7.5 fC from it at every `ref_clk` edge and made a 2 mV square wave on the loop capacitor. Equal inverters isolate each latch from its SR output latch to avoid state-dependent hysteresis.

## Receiver

`refrx` is two inverters. The input inverter (2u/1u) presents about 6 fF and has its trip point near vdd/2, squaring a 200 ps edge from a 1 kOhm source. The output inverter (6u/3u) drives `ref_clk` into stage 0, the two comparator clocks and the wire.

## Logic

`dll_ctrl` runs on `ref_clk` from the receiver. Reset is asynchronous: it asserts `preset` and `pfd_hold` at once and selects band 3, and it is released through two flops on `ref_clk`, so the line keeps running at `vpre` during reset. The flags from the ph0-clocked flops (`early`, `late`, `long`, `inper`) and the comparators are captured at each `ref_clk` rise. A toggle flop clocked by ph0, the only logic on a line tap, tells the logic whether the line produced an edge since the last capture, so a stalled line is seen even though every flag then stands still.

| state | what the logic drives | leaves when |
|---|---|---|
| PRESET (0) | `preset`, `pfd_hold`, detector off, for `PRESET_CYCLES` = 16 | the count is done: TRACK |
| TRACK (1) | PFD and detector active | `sat_lo` with `early` for 4 captures (32 in band 0): band - 1 and PRESET. `sat_hi` with `late` or `long` for 4 captures (32 in band 3): band + 1 and PRESET. 16 captures with neither `early` nor `late`, `inper` high and `long` low: LOCKED. `sat_hi` with `early`, or `sat_lo` with `late`, for 4 captures with `long` low: PRESET in the same band, `cal_fail` unchanged. 64 cycles without lock, or no ph0 edge for 2 cycles: PRESET in the next band of the search |
| LOCKED (2) | `lock` high | 16 captures outside the window, 2 of `long`, or no ph0 edge: TRACK with `lock` low |

The capture taken on the edge that ends PRESET and the two after it are ignored, because the first holds PRESET's flags and the next two are still settling. A step past band 0 or band 3 sets `cal_fail` and restarts the search from band 3, so the loop locks once the reference is back in range, and lock clears `cal_fail`. That step waits for 32 captures rather than 4. A loop that locks a few mV inside a comparator threshold with an offset reads the saturation flag together with `early` or `late` until it has settled, which took 7 captures in bench `logic` (case `band_edge_plus_10mv`, 10 mV offset at the bottom of band 0) and up to 24 in trial runs of the model with 15 mV offsets and the loop capacitance scaled to a = 0.145, the least loop gain the bandwidth rows allow. Stepping early past an outer band gains nothing, because it only restarts the search, while inner bands overlap, so their step keeps 4 captures and the lock times stay as they were. `out_en` rises at the first lock and stays high until the next PRESET, so a phase hit shows on `lock` without stopping `clk_out`. With `band_ovr_en` the band is `band_ovr` and the search is skipped. `mult_code`, `band_ovr_en` and `band_ovr` pass two synchronising flops, and a new `mult_code` takes effect with `out_en` low for two cycles. While the reference is absent the logic has no clock, so `lock` keeps its last value.

A saturation flag read together with a sampler flag that points back into the band means the PFD is paired the wrong way (review U6). With ref-first pairing the line is driven to its minimum and reads `sat_hi` with `early`, and a fb-first pairing at T < D < 1.5T, where `long` never rises, sits at the low clamp reading `sat_lo` with `late`. Four such captures with `long` low send the logic to PRESET in the same band, which restarts the PFD from its hold. `long` goes first, because above the range it stands together with an aliased `early`. The band's 64 TRACK cycles run from its first entry and these PRESETs never restart them, so a band that keeps re-presetting still times out and the search goes on (review V2). LOCKED keeps its own rules, so a wrong pairing there first takes the 16 captures back to TRACK. In the model a stopped reference leaves DN on from the last ph24, so `vctrl` reaches the low clamp within one cycle and the restart pairs correctly. The cases of bench `logic` that need a wrong pairing (`restart_at_high_rail`, `mispaired_at_low_rail`) set it up in the model by hand, and the harmonic sweep's free starts reach both pairings on their own.

`PRESET_CYCLES` = 16 comes from the worst start, the clamp's dip at slow process, -40 C, 1.14 V, where `vctrl` falls to 0.191 V with DN held on and then takes 259 ns to come within 10 mV of `vpre` with the cap_cmim loop capacitor (`cp_clamp`, and the preset run of bench `vctrl_ripple`'s decks at that crossing). That is 13 cycles at 50 MHz, and 16 leave 24 % margin. The ladder behind `vpre` (about 16 kOhm) charging the loop capacitor sets that time. Note that `out_en` must settle within one stage delay after a `ref_clk` rise, or it can shorten the set pulse of tap 0.

## Model

`weave/model.py` is the one model of the loop. It steps the loop one reference cycle at a time from the blocks measured at its corner (`weave/blocks.py`), and it decides every row of bench `model` and is the model that bench `loop` compares with the transistors. The line delay D(vctrl) of each band is interpolated in log D between measured points, and the line runs on a bias that follows `vctrl` with the lag measured on the running line, so an edge already in the line sees the part of a `vctrl` change that reaches the stages it has still to pass. The PFD is three-state with both hold inputs and the release at a ph8 rise. The pump's up and down currents are the DC sweeps scaled so that a late and an early error move `vctrl` exactly as the PFD and pump deck measured, because the PFD and pump move more charge per ns of error than their DC currents give, and the up pulse after the later edge gets its own width so that the charges cancel at the deck's balance error. The forced and idle currents and the preset pull are tables or time constants from their decks, and `vctrl` is held between `vclamp` and `vclamph` as the two clamps hold it. The line is measured up to half way from `vclamph` to vdd, so the fit keeps the line's shape above the high clamp, where a loop without the clamp would lock a reference above the range. `long`, `inper` and `fwin` are decided from the tap edges as the transistors decide them, the sampler as a latch set by the ph12 rise and cleared by the ph24 rise read at ph0 - delta and ph0 + delta, each threshold a straight line in the loop's present D through its measured values, and the comparators from their measured thresholds at each `ref_clk` edge.

The PFD and pump deck and the preset deck leave the line out. Its taps never toggle there, yet its 670 transistors were most of the decks' CPU, so the pump sees what it would see of the line: a current drawn from `icp` that follows `vctrl` through the line's own icp near the deck's `vctrl`, and 31 fF on `vctrl` for the input of the line's amplifier (26 fF at fast), which is 0.7 % of the loop capacitance. Bench `model` reads that icp from its line sweeps and bench `loop` from its pump sweep, and the current is a quadratic through the three points nearest the deck's `vctrl`, taken as a straight line there. The draw fades out below about 0.1 V on `icp`, as the line's output device does in triode, so that `icp` keeps a DC path when the pump takes no current from it (fault `pump_mirror`). Against the decks with the line, at both benches' lock points at tt, slow and fast, the gains moved by 0.23 % at most, the balance by 0.12 ps at most and the preset time constant by 0.2 %, close to the resolution of the printed `vctrl` readings (1 uV, or 0.1 % of a gain and 0.1 ps of balance). The PFD and pump deck now takes 20 to 31 s of CPU against 152 to 226 s, and the preset deck 2 to 4 s against 21 to 28 s.

The PFD and pump deck runs at the 50 MHz lock point, and the ratio of its gains to the DC currents' is carried to every band and `vctrl`, but the deck reads higher at low `vctrl` (at fast 1.08 times the DC currents' gain at the lock point, 0.65 V, and 1.20 at band 3's `v_lo`, 0.42 V, in hand runs with the line's icp there), so the bandwidth at the `v_lo` ends reads low. The bandwidth is the -3 dB point of aG/(z - 1 + aG) at both ends of every band, where G = 1 - beta(z - 1)/(z - q) is the lag's response and a comes from the measured pump gains, K_DL and the capacitance on `vctrl`. Without lag this is a/(z - 1 + a). Random jitter is an estimate: `.noise` gives the stage's and the pump's noise at the stage's bias points over a cycle, 20 to 50 small charge kicks in one transient give the stage's impulse sensitivity, and the loop's responses, with the same G, shape them. ngspice devices are silent in transient, so no noiseless run is read as random jitter. The harmonic sweep starts the loop from 200 delays in every band with the PFD held and released at ph8, and with a free PFD paired fb-first and ref-first, 2,400 starts a corner. `weave/sequencer.py` makes the logic's PRESET, TRACK and LOCKED decisions for one band during each start, as `dll_ctrl` does under `band_ovr_en`, including the wrong-pairing rule. It leaves out the 64-cycle time-out and the ph0 stall, which would move to another band, so a start that needs them counts as false. Without the logic, 200 of the 800 ref-first starts at tt stick at the line's minimum. The cocotb bench of the logic closes `dll_ctrl` around this model, fitted at typical (`tests/cases/model_tt.json`, written by `python3 -m weave.model_bench --write` from the clean-clone CI run of 58b1872), and for its one fast case at fast (`tests/cases/model_fast.json`, from the same run).

## Loop

The loop gain per reference cycle is a = I_cp*K_DL/C, and the sampled response a/(z - 1 + a) puts the bandwidth between fref/40 and fref/10 for a between 0.145 and 0.456. A reference phase step enters the line as well as the PFD, so the first comparison after a step of s sees the whole step, and with a bias that follows at once the following ones see a*s, a(1-a)*s and so on.

The whole transistor loop took 49 to 56 minutes of CPU a corner, so bench `loop` runs it in two parts. The settling run starts from reset with the RTL in ngspice through `d_cosim` and Icarus, the band override at the band that the line measurements give for 50 MHz, a behavioural line fitted to that corner's measured D(vctrl) and every other loop block on transistors, for 72 cycles. The logic presets `vctrl`, releases the PFD, and must reach LOCKED and raise `out_en` with the error settled (`doc/lock_transient.png`). The transistor run is the whole macro for 13 cycles, started at the lock voltage with the locked codes. The first edge through the line arrives about 35 ps early while the bias leaves its operating point, and the second is on time, so the PFD is released at the ph8 rise after the first edge. Four locked cycles then give DJ, power and the `vctrl` ripple, and a 0.5 ns reference step at edge 6 must be corrected with the right sign. The step leaves seven comparisons, because the error peaks one comparison late and falls to half its peak only at the sixth. `loop.locked` needs both runs' checks.

Bench `loop` fits the same model from its own decks of the band in use (line delays, pump currents, the PFD and pump deck, the lag on the running line at its lock point), starts it at the transistors' first locked error, and releases and steps it as in the transistor run. The agreement figure is the rms difference of the two error sequences over the comparisons after the step's own, each taken from its median before the step, as a share of the transistors' rms settling error. A loop gain 20 % off reads about 17 %, and 2 ps on every error moves the figure by about 3 % of a settling that peaks near 100 ps, so the figure is well conditioned. A decay constant fitted to five or six errors near the noise floor, which we used before, moved by 20 to 40 % with a few ps of step-size error. The largest difference as a share of the step (`settle_step_share_pct`) and the mean settling times (`transistor_settle_cycles`, `model_settle_cycles`) are printed beside it. The step's share is the looser of the two, since the settling after a 0.5 ns step peaks near 100 ps: a model that misses the first error after the step by 50 ps reads 10 % of the step there and about 38 % on the rms figure.

The error peaks late because of the line, not its bias. An edge launched after a gap longer than a period runs through the first half of the line faster, and the edges after it are on time again. With `vctrl` held and the reference stepped 0.5 ns late, the edge launched after the step ran 47.9 ps short at tt and 39.0 ps short at slow, nearly all of it before tap 12, and the edge arriving as the late edge was launched ran 4 to 8 ps long (running line by hand, lock points of the clean-clone CI run of 0c7a30d). In the loop the first late error after the step is that much smaller, and the next comparison carries the rest of the correction. The bias itself had settled: in the transistor run at tt, `vbn`, `vbp`, `vbx` and `va` reached their new levels within 2 to 3 ns of the pump pulse, and a running line whose `vctrl` was moved by the pump alone gave the first edge 93 % of the step, as the ideal step does. The model carries this as `spacing_gain`, the delay an edge gains per second by which its launch comes late on the one before. The running line measures it before its `vctrl` step: its sixth reference edge comes 0.5 ns late, and its delay is compared with the fourth edge's, which sets the lock point. The gain depends on where the edge before arrives against the late launch, so it must be read with D = T. After the `vctrl` step, where the edges arrive 0.35 ns after the next launch, it read 1.4 % at fast against 9.5 % at lock, and spaced as the third edge, while the bias still left its operating point at fast, it read 7.0 %. With it the settling figure reads 18.9 % at tt, 8.7 % at slow and 18.5 % at fast against 20 % (bench `loop`, CI run of 89f050e), where the model with the bias response alone read 49.3, 30.8 and 45.1 %.

Both runs step at most 20 ps throughout. The settling run stops 8.5 cycles after `out_en` rises, through a timer on `out_en`, so that its last eight comparisons, which its checks read, all follow `out_en`. The transistor run stops 0.5 ns after its last ph0 rise. The step is converged for the settling run, whose settled errors move by 0.12 ps at 10 ps, but not for the transistor run. At tt its errors after the phase step moved by up to 9.5 ps between 20 and 10 ps (hand runs of bench loop's deck from the clean-clone CI run of 0c7a30d, both from the 20 ps lock point). A 10 ps run costs about 1.7 times the CPU, so CI keeps 20 ps and the miss is listed. A finer step around the comparisons alone, forced by source breakpoints, doubled the time points and brought the errors no closer to the 10 ps run, so it was dropped.

## Mismatch

Bench `mismatch` runs `refrx`, `line` and `mult` on transistors at 50 MHz and x12 with no trim (set pulses on even taps, reset on odd, `out_en` high), each tap loaded as in the macro and `clk_out` driving 100 fF. It looks for the lock point on the line alone (the band as the logic's search would pick it, then `vctrl` where one edge in a running line gives D = T), starts the reference high, lets it fall half a period before the first rise and reads that rise's cycle. Every rise of a running line has the previous fall 12 taps ahead of it, and a rise that enters a line at rest crosses it 17 to 40 ps faster, while the bias nodes move by under 0.15 mV from one cycle to the next. The 12 duty cycles and 24 spacings of that cycle go through `waves.duty_error_pct` and `waves.spacing_error_pct`. signoff runs it with 30 fixed-seed mismatch samples at typical and nominal at every corner. A sample does not repeat the band search, which depends on the corner and not on the sample. It measures its own D on the lock deck at the nominal typical lock point (band 3, 0.44145 V) and takes one Newton step with the typical slope (38.4 ns/V), and it falls back to the search if D misses T by over 3 %. The nominal typical run fails if its own search lands more than 0.5 mV from that point, so the constant must be measured again whenever the line or the receiver changes. Over six samples the worst duty and spacing moved by at most 0.13 and 0.16 points against the full search, inside the figures' own scatter over lock points 0.2 mV apart (up to 0.13 and 0.20 points on a sample), and a sample takes 13 to 15 % less CPU (hand runs of bench `mismatch` at tt, samples 1 to 6). Reading the first cycle after a fall in place of the second of three edges cut the x12 deck from about 2,210 to 1,710 time points and the lock deck from 1,314 to about 930. Over the 30 samples at tt the worst duty went from 1.82 to 1.72 % and the worst spacing from 4.21 to 3.95 %, with the means within 0.03 points and single samples within 0.18 points of duty and 0.40 of spacing. That is about the spread between two runs of the same bench whose Newton steps started 0.7 mV apart (up to 0.12 and 0.37 points), because a sample's figures follow its lock point and the lock deck carries about 15 ps of noise at its 50 ps step (bench `mismatch` at tt with 30 samples and nominal at slow and fast, schematic, against the clean-clone CI run of 4e78dbe).

With mismatch the line no longer gives D = T at the nominal `vctrl`, and a search on the whole deck would cost 70 to 110 s of CPU a step, so the spacings are read against D/24 instead of T/24. In lock the loop moves only `vctrl`, and every starved stage takes its current from the same bias, so the loop reaches D = T by scaling every stage delay by T/D, and a spacing's error against T/24 in lock is its error against D/24 here. The one spacing that the reference sets rather than the line, ph23 to the next ph0, is taken with the next ph0 moved onto ph24, as lock puts it. The multiplier's own delays do not scale, but they enter only through (1 - T/D), under 0.01 % for a 1 % miss, and a miss over 1.5 % of T fails the bench. Runs with D 24 ps short and 127 ps long agreed within 0.1 % of the period on duty and 0.25 % of the ideal spacing.

## Layout

The line with its bias is the one drawn block. `layout/line.py` places the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim, with ntap1 and ptap1 ties) and wires them with plain shapes and vias, and `make layout` writes `build/layout/line.gds` (top cell `line`, 520.78 x 171.69 um, 89,413 um2). There is no router. A small `Block` class puts a mirrored PMOS row over an NMOS row, so that both rows face their gates into a middle channel and bring sources and drains out to a channel above and below. Every net gets one M2 track in each channel it uses, and a net used in more than one channel gets one M3 riser. The half stage and the tap buffer are drawn once and reused.

![layout](line_layout.png)

The stages sit in one row in tap order: the replicas (XRP, XRN, XCN, XRX), then stage XS, stages 0 to 24 and the dummy stage. The replicas sit left of XS in the same rows and orientation as the stages' starvers, with the same channels, so `vbp`, `vbn`, `vdd` and `vss` run along the whole row as abutted tracks. Each stage hands its tap down an M3 riser into its tap buffer below, and each buffer has its tap load under it, so every tap sees the same wiring (t0 to t24 carry 9.63 to 9.64 fF). Above the stages runs an M4 bus, one track a net at 1.2 um pitch, and above the bus sit the bias blocks (resistors, the three amplifiers, the V-to-I with its two capacitors, the band decode and the band legs). Each block brings its outside nets down to the bus on M3 risers. The amplifiers' input pairs sit in their own NWell on `tp`, 3 um from the vdd wells. Every port and the bias nets are labelled on metal in the top cell, so that decks can probe `vbn` or set a nodeset on it in the extracted line too.

`st` is the slow node, so its wiring was the one worked on. The input switches sit against the outer channels, so `st`'s drain wires are short, and `rs`, which swings against both `st` and `out`, keeps its tracks and riser away from theirs, since coupling between nodes that move apart counts about twice. Extraction gives `st` 5.8 fF, `rs` 5.6 fF and `out` 7.6 fF of wiring, and 3,332 fF over the whole line (`signoff run signoff/apus_weave_line.toml`, capacitance only). The bias nets carry more (`vbn` 307 fF, `vbp` 147 fF, `gv` 95 fF, `gf` 102 fF), which adds to their gate load and so to the bias lag.

`signoff/apus_weave_line.toml` checks the drawn line alone: the kit's KLayout DRC deck (no violation), LVS by Magic and netgen (778 devices and 32 ports match), capacitance extraction, and bench `line` on the extracted line at the corners and at slow process, -40 C, 1.14 V (rows `drawn_range_high` and `drawn_range_high_cold`), with the schematic receiver brought in by `APUS_LINE_DRIVER` because that configuration hands the bench the line alone. Fault `line_open` leaves the replicas' `vbx` riser off the bus and fails LVS. The macro's configuration `signoff/apus_weave.toml` still simulates the schematic line (see below).

Not checked on the drawn line: antennas and density, which signoff does not run for an analog block, and IR drop, because the capacitance-only extraction has no wire resistance. The supply tracks are 0.3 um like every other track, about 170 Ohm end to end by a sheet-resistance estimate, so wider rails are the next layout step. There is no LEF, and the pins are labels only. Each `ph` net also carries about 10.7 fF of its own drawn wiring besides the tap load dummies, which were sized for `dll_core`'s estimated 9 fF, so the dummies and `dll_core`'s wire estimates should be revisited with the macro's own layout.

### The macro on the drawn line

As drawn, with the schematic's 3.5 um cap_cmim on `st`, the extracted line runs 12 to 14 % slower at the top of the range and 8 to 10 % at the bottom (bench `line` on `signoff/apus_weave_line.toml`: fmax 66.2, 50.003 and 86.4 MHz at tt, slow and fast against 75.8, 58.2 and 97.7 on the schematic). The stage's restoring nodes carry a larger share of added wiring than `st`, so the top end loses more. We tried taking the drawn wiring back out of the stage capacitor rather than adding bias current, because that keeps every band's current, the line's power and the pump current. At slow, a 3.0 um cap gave fmax 55.8 MHz and a 2.8 um cap 58.3 MHz (bench `line` on the drawn line). The top of the range is bound by slow process at -40 C and the bottom by fast process at 125 C and 1.26 V, and 2.9 um shares the margin: 54.8 MHz and 23.0 MHz at those crossings against 50 and 25. A smaller `st` lowers K_DL by about 10 %, so the pump-current device XK went from 3.3 to 3.7 um to bring the loop gain back. With both changes and the line's layout key in `signoff/apus_weave.toml`, every macro row held at every corner and crossing except `model_agreement` at fast, 23.8 % against 20 % (clean-clone CI run of 06ee995). A row met on the schematic must be mended before the switch, so the macro and the drawn line keep the schematic's sizes until the cause at fast is found, and the switch is listed. As drawn with those sizes, the line fails two rows that the schematic meets: band 3 reaches only 47.77 MHz at slow process, -40 C, 1.14 V (row `drawn_range_high_cold`, bench `line` on the extracted line, signoff run of the line's configuration on 3063081 with its locked rows), and with the pump's gain taken at band 3's `v_lo` at fast the bandwidth there reads about 10.9 % of fref against fref/10 (hand runs at fast, see Model).

## Budgets

"CI run" below is the clean-clone run of `.ci/run` on commit 0c7a30d that the README describes.

| quantity | budget | as built (bench, corner, schematic) |
|---|---|---|
| range, schematic line | 25 to 50 MHz at every corner and crossing, overlap 10 % | 16.4 to 75.8 MHz at tt, 13.7 to 58.2 at slow, 20.1 to 97.7 at fast, overlap 18.3 % or more at every corner and crossing; 11.8 to 55.0 MHz at slow process, -40 C and 20.5 to 101.4 MHz at fast process, 125 C (bench `line`, CI run); with both thresholds 30 mV inward the overlap falls to 7.4 % at slow and 7.6 % at fast process, 125 C, 1.14 V (miss) |
| delay spread S | at most 2:1 at a fixed band and vctrl/vdd | 1.83:1 (band 1 at vctrl = 0.5 vdd over the corners and crossings, bench `line`) |
| band span | 1.7 to 1.8:1 | 1.66 to 1.80 at tt, 1.55 to 1.76 at slow, 1.71 to 1.83 at fast (bench `line`) |
| loop gain | 0.145 to 0.456, 0.26 aimed | 0.19 to 0.34 at tt, 0.19 to 0.35 at slow, 0.18 to 0.32 at fast at the band ends from DC currents (bench `line`), up to 0.40 at slow process, -40 C |
| bias lag | 2.5 ns | 0.90 ns at tt, 2.42 ns at slow and 0.96 ns at fast, read edge by edge on the running line at bench `loop`'s 50 MHz lock point (CI run of 89f050e); as a fitted time constant before, 2.38 ns at most at slow over 25 to 50 MHz and 3.59 ns at fast in band 0 at 25 MHz (listed, not read again edge by edge) |
| PFD reset width | 150 ps at fast, at most 250 ps at slow | 119 ps at fast, 160 at tt, 221 at slow, 213 and 151 at the cold and hot crossings (`pfd_reset`) |
| pump matching | 3 % | 0.60 % at tt, 1.11 % at slow, at most 1.15 % at every corner and crossing (`cp_currents`) |
| idle buffer error | 10 mV | 8.0 mV at tt, 12.7 mV at slow, 17.7 mV at fast process, 125 C with the high clamp (`cp_currents`, miss) |
| idle current into `vctrl` | 1 nA | 0.12 nA at tt, 0.56 at slow, 0.88 at fast process, 125 C, 1.14 V, both clamps included (`cp_currents`) |
| clamp | `vctrl` held above v_lo - 50 mV with DN held on | dips to 0.241 V at tt and 0.191 V at slow process, -40 C before the clamp catches it (`cp_clamp`) |
| ph24 high time | at least 40 % of the period | 49.2 % or more at every corner and crossing (bench `line`) |
| sampler window | holds the pump's worst balance with margin, within 0.5 % of T | -0.34 to -0.43 % of T early and +0.29 to +0.42 % late over the corners and crossings; early margin 64.5 ps or more at the corners and 20.0 ps at fast process, 125 C, 1.26 V, 25 MHz (threshold deck and `make sampler_window`, listed) |
| high clamp | `vctrl` held under about v_hi + 50 mV with UP held on | within 3.3 mV of `vclamph` at 50 uA at every corner and crossing, +35 mV at slow with 100 uA (`cp_clamp`) |
| static phase, PFD and pump balance | 9 ps | +1.6 ps at tt, +17.5 at slow, -20.6 at fast at bench `model`'s 50 MHz lock point, and -37.7, -4.5 and -75.6 ps at its 25 MHz point; -96.1 and -118.3 ps at fast process, 125 C, 1.14 and 1.26 V, 25 MHz (`make sampler_window`, miss) |
| mult pulse width | 150 to 350 ps | 164 ps at fast to 338 ps at slow (`mult_pulses`) |
| set/reset skew | at most 8 ps | 4.6 ps at tt, 7.0 ps at slow (`mult_pulses`) |
| comparator thresholds | `v_lo` 400 mV, `v_hi` 750 mV at tt | 399.2 and 750.2 mV (`satcmp_levels`, tt) |
| line power | 3.5 mW with the bias drivers | 3.33 mW at tt, 4.33 mW at fast (bench `line`, band 3 at v_hi) |
