# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name their bench and corner.

## Pump

**Up/down mismatch of 14 %.** The plain 1 um mirrors lost their ratio to channel-length modulation as `vctrl` swung from 0.3 to 0.8 V (`cp_currents`, tt). A replica of the pump now has its middle node forced to `vctrl` by an amplifier that trims the NMOS mirror, so matching no longer rests on output resistance.

**Trim amplifier in triode.** Its NMOS half drove the mirror reference at 0.43 V and fell into triode above `vctrl` = 0.65 V, leaving the replica 170 mV off. A level-shift NMOS now sits between the amplifier and the reference.

**Idle buffer offset of 29 mV.** At slow and 0.8 V the wide NMOS input pair ran at VGS = 0.28 V, pushing its diode-side load into triode while the nearly-off PMOS half leaked an error current. A narrow, long NMOS pair (2u/2u) fixed it.

**Clamp windup.** With its integrating capacitor discharged to vss while off, the clamp acted about 80 mV late and rang, with 110 and 166 mV of undershoot at 25 and 50 uA (`cp_clamp`, tt). A weak follower now holds the capacitor near 0.4 V while the clamp is off.

**Clamp leakage of 2.6 uA.** The follower left the comparator output at 0.15 V, so the output mirror leaked into `vctrl` at 0.45 V. A low-threshold detector and a PMOS that ties the output mirror's gate to vdd bring the leakage to 0.14 nA at tt and 3.7 nA at slow.

**Reset width.** A two-inverter delay in the PFD's reset gave 306 ps at tt. Gate delay alone gives 234 ps at tt but still 331 ps at slow (`pfd_reset`), because the gate delay spreads 1.9:1 from fast to slow. This stays open against the 250 ps budget.

## Line

**Ratios set by width were wrong.** A single-finger sg13_lv_pmos of 60u carries 3.5 uA/um against 8.3 for 6u, and the NMOS current per micron rises from 3.4 to 6.3 between 1u and 60u, so replica ratios set by width were off by up to 2x. Every ratio is now built from identical unit devices.

**A band switch starved itself.** A PMOS series switch at `vbn` (about 0.4 V) had only 0.4 V of gate drive, and the band ratio came out at 1.39. The legs are now switched at their gates.

**No headroom in the first bias chain.** NMOS legs pulling `vbp` down to 0.16 V went into triode and band 3 spanned only 1.27:1. PMOS thermometer legs now feed the NMOS replica, and `vbp` comes from a copy.

**Slow operating point.** gmin stepping failed from zero and source stepping cost about 6 s a run. Benches set `.nodeset` on the bias nodes.

**Coarse time step.** A 0.5 ns maximum step put D 4 % off, and 0.1 ns brings it within 0.8 % of a 10 ps reference (`line_tuning`, tt).

## Multiplier

**Combiner too slow with a leg per tap.** Forty-eight drains on one node gave 300/240 ps edges and 240 ps from ph to the node, which no sizing improves. Pulses are now merged in groups of three taps, leaving eight legs each way, and the node's edges fell to about 54/50 ps.

**Pulses too long.** The first delay chain (L = 0.8u) gave 830 ps pulses. L = 0.3u gives 232 ps at tt and 164 to 338 ps over corners (`mult_pulses`).

**Skew depended on a tap's place in its group.** A group NAND3 with 1u NMOS had to charge its stack's inner nodes when a lower input switched, so skew moved by 38 ps with the tap pattern. Minimum 0.15u NMOS in those stacks, which only restore the idle level, brought the spread to about 8 ps.

**Fixed skew from the extra inverter of the set leg.** The set leg drives a PMOS and so has one more inversion than the reset leg. Narrower PMOS in the reset group gate (0.32u) centre the skew at -4.0 to +4.6 ps (`mult_pulses`, tt).

## Detectors

**Comparator trip point 20 to 35 mV high.** The StrongARM outputs drove the SR gates directly, whose load on the latch nodes depended on the stored state and acted as hysteresis. Equal inverters between the latch and the SR latch bring the trip error to 0.5 mV (`satcmp_levels`, tt).

**Sampler window too wide.** With delta taken from a plain inverter pair the window was 154 ps at tt, and 186 ps when the slow and fast pairs ended in different inverters. Both pairs now end in the same driver and differ only in their first stage, giving 112 ps.

## Closed loop

**The device count sets the loop's CPU time.** The first full-macro delay search ran 90 ns transients of about 1,400 PSP devices at a 20 ps step and took over 4 minutes a point, at about 12 us a device evaluation. The search now runs the receiver and line alone and takes the delay to ph6 four times, since the stages are identical and the tap buffers keep the ph loads off them. The loop itself runs at 33 ps steps while settling, and a dummy source with a breakpoint every 32 ps refines only the last cycles, where jitter is measured, to about 8 ps.

**The step comes too late for the slow corner.** With a = 0.20 at slow the error after the 0.5 ns step decays by 0.8 a cycle, and the run ends 7 comparisons after the step. The error was still 39 ps ten cycles before the end, so `loop.locked` reads 0 at slow although the loop is settling normally (bench `loop`, slow). The step must come earlier in the run.

**An unsettled baseline spoils the settling fit.** At fast the 15 mV start offset gave a 1.75 ns error that had not settled when the step came, so the baseline taken from the five errors before the step was 47 ps off and the fitted time constant read 9.6 cycles against 3.3 from the model (bench `loop`, fast). The baseline must come from the settled errors at the end of the run, and the start offset should have the same sign as the step's tail so that the two transients add.

**The step change shows in the phase.** Where the maximum step drops from 33 to 8 ps, the measured ph24 error jumps by about 20 ps (from +12 to -8 ps at tt). The coarse step therefore carries about that much error in absolute phase. Jitter is measured only in the fine part, but the lock window still spans both.

**Vectors lost between operating points.** In the pump-current deck each `op` made a new plot, and a vector set with `let` after the first `op` was gone by the time it was printed. Each value is now printed right after its own `op`.

## Tools and benches

**Inline `*` is not a comment on a device line.** ngspice reads `name=value` text after an inline `*` as an instance parameter, so a comment holding `w=10u` resized the device. Size comments use `$` or `;`.

**Comparisons in `let`.** ngspice reads `<` and `>` inside `let` as redirection. Benches use `lt` and `gt`.

**`tstep` caps the time step.** `tran 1p` on the whole multiplier took 27 minutes, and `tran 20p` on the comparators 19 minutes. Benches use a step that gives 50 to 200 points an output cycle.

**A shared driver faked a PFD mismatch.** One 1 kOhm reference resistor driving five PFD copies delayed ref by 54 ps. Each copy now has its own source resistor.

**`uic` lost a start voltage.** With `uic`, an `.ic` on a cap_cmim top plate is lost through the model's internal 55 mOhm series resistor. The clamp bench starts from an operating point instead.

## Behavioural loop

**Delay quantised to the time step.** With 20 mV-wide comparator edges the behavioural line's delay moved in 5 ps jumps as `vctrl` changed. Edges 100 mV wide make the delay continuous.

**PFD residue from the time grid.** The XSPICE PFD only sees edges at simulator time points, which left 2 to 5 ps of static error. The behavioural deck runs at a 5 ps step.
