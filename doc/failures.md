# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name their bench and corner.

## Pump

**Up/down mismatch of 14 %.** The plain 1 um mirrors lost their ratio to channel-length modulation as `vctrl` swung from 0.3 to 0.8 V (`cp_currents`, tt). A replica of the pump now has its middle node forced to `vctrl` by an amplifier that trims the NMOS mirror, so matching no longer rests on output resistance.

**Trim amplifier in triode.** Its NMOS half drove the mirror reference at 0.43 V and fell into triode above `vctrl` = 0.65 V, leaving the replica 170 mV off. A level-shift NMOS now sits between the amplifier and the reference.

**Idle buffer offset of 29 mV.** At slow and 0.8 V the wide NMOS input pair ran at VGS = 0.28 V, pushing its diode-side load into triode while the nearly-off PMOS half leaked an error current. A narrow, long NMOS pair (2u/2u) fixed it.

**Clamp windup.** With its integrating capacitor discharged to vss while off, the clamp acted about 80 mV late and rang, with 110 and 166 mV of undershoot at 25 and 50 uA (`cp_clamp`, tt). A weak follower now holds the capacitor near 0.4 V while the clamp is off.

**Clamp leakage of 2.6 uA.** The follower left the comparator output at 0.15 V, so the output mirror leaked into `vctrl` at 0.45 V. A low-threshold detector and a PMOS that ties the output mirror's gate to vdd bring the leakage to 0.14 nA at tt and 3.7 nA at slow.

**Reset width.** A two-inverter delay in the PFD's reset gave 306 ps at tt. Gate delay alone gives 234 ps at tt but still 331 ps at slow (`pfd_reset`), because the gate delay spreads 1.9:1 from fast to slow. This stays open against the 250 ps budget.


**The clamp output leaked when off.** XMC7 sat at VSG = 0 with its drain on `vctrl`, so its channel and drain junction leaked 2.0 nA at slow and 13.5 nA at fast process, 1.14 V, 125 C (`cp_currents`). A series NMOS (XMC8) gated by the clamp detector now opens with the clamp, and the clamp's leak is under 0.04 nA at every corner and crossing.

**PMOS drain junctions leak when hot.** Each 8 um PMOS on `vctrl` leaks about 0.5 nA through its drain-to-well junction at 125 C. The up switch pair now sits in its own well at `srcup`, which cuts the slow total at 0.35 V from 1.87 to 1.40 nA. The fwin switch and the preset gate still leak, and the whole pump's quiescent current into `vctrl` is printed by `cp_currents`.

**A square wave on `vctrl` came from the comparators.** Taking blocks out of a held loop one at a time (bench `vctrl_ripple`, tt) showed that only the satcmp clock mattered: the StrongARM input devices on `vctrl` took about 7.5 fC at each rising `ref_clk` and gave it back at the fall, a 2.08 mV square wave. Continuous preamps between `vctrl` and the latches bring it to 0.21 mV at tt and 0.17 mV at slow.

**A filter on the comparator input joined the loop filter.** 50 kOhm into 2 pF ahead of the latches cut the ripple to 0.04 mV, but the 2 pF became part of the loop filter, with a pole-zero pair near 1.6 MHz inside the loop band, and PRESET slowed to 328 ns at tt. It was not kept.

**The comparator bench stops at nearly balanced decisions.** With the preamps, `satcmp_levels` stops at fast with "timestep too small" at the v_lo decision, and the original latches stopped at slow after only the ladder changed. Runs retried under gear integration completed, so it looks like trap-integration fragility at a balanced latch, but it is not mended.

**More clamp gain made it oscillate.** Doubling the zero resistor and halving the series one cut the clamp's dip to about 60 mV at tt and slow, but at fast with 25 uA it oscillated with 25 mV of ripple. The old compensation stays, and the dip of 79 mV at tt stays a budget item.

## Line

**Ratios set by width were wrong.** A single-finger sg13_lv_pmos of 60u carries 3.5 uA/um against 8.3 for 6u, and the NMOS current per micron rises from 3.4 to 6.3 between 1u and 60u, so replica ratios set by width were off by up to 2x. Every ratio is now built from identical unit devices.

**A band switch starved itself.** A PMOS series switch at `vbn` (about 0.4 V) had only 0.4 V of gate drive, and the band ratio came out at 1.39. The legs are now switched at their gates.

**No headroom in the first bias chain.** NMOS legs pulling `vbp` down to 0.16 V went into triode and band 3 spanned only 1.27:1. PMOS thermometer legs now feed the NMOS replica, and `vbp` comes from a copy.

**Slow operating point.** gmin stepping failed from zero and source stepping cost about 6 s a run. Benches set `.nodeset` on the bias nodes.

**Non-inverting halves ate the high time again.** The first two-part stage was a starved inverter plus one restoring inverter, twice. Each half was non-inverting, so a rising edge met two N-limited transitions and a falling edge two P-limited ones, falling edges ran about 30 % faster and ph24 stayed high for only 7 to 22 % of the period (bench `line`, development runs). A second restoring inverter makes each half invert, so every edge meets one N-limited and one P-limited starved transition.

**The fast end of each band is compressed.** While a starved inverter idles, its starver's drain collapses to the rail and the long starver's channel holds tens of fF, which the starved node shares at switch-on (a jump of about 0.45 V in 100 to 200 ps whatever the current). K_DL at v_hi therefore falls below D*gm/I, and band 3 spans only 1.59:1 at slow. A lower restoring threshold (1u P, 2u N), a node near 30 fF and a lower stage current reduced it, and the rest stays open as a budget item.

**A switch at the rail side left the output charging.** With the switch on the rail and the starver beside the output, the floating starver source kept charging the output after the input edge, about 8 ns a stage. It was abandoned.

**A 40 ps step was too coarse at fast.** Delays were up to 2 % off and K_DL up to 30 %, so a at v_lo came out below a at v_hi in band 2. A 25 ps step with the delay taken to ph6 agrees with ph24 at 10 ps within 0.4 % and K_DL within 2 %.

**A stale nodeset lost the fast operating point.** After the band mirror grew, gmin and source stepping failed at fast from the old `.nodeset` (core 0.55 V against about 0.8 V now). The shared bias guess was moved to the new operating point.

**A time limit scaled from the tap was too short when cold.** At slow process, 1.14 V, -40 C the delay reached about 140 ns and ph6 never arrived inside a stop time scaled from the first tap. The stop time now covers the whole sweep.

**NMOS pass devices left the band legs lagging.** The switched band legs took their gates from the core diode through NMOS pass devices. With the 16u/0.5u units the core sits near 0.8 V, so with body effect the 1u NMOS hardly conducted and the legs' gates followed `vctrl` over several reference cycles (after a vctrl step at tt, D moved by 37, 68, 77, 85, 94 and 100 ps over six edges against about 144 ps expected). In the closed loop the error after a phase step then peaked 2 to 5 comparisons late. PMOS pass devices in parallel (transmission gates) bring the next edge to 55 % of the change and the one after to 93 %.

**The bias still lags by about 10 ns.** With two starved halves a stage, `vbn` and `vbp` carry the gates of 51 starvers each, and the bias follows `vctrl` with a time constant of about 10 ns at tt. Doubling the replica's current moved the next edge only from 55 to 63 % of a step's change (line alone, tt). The lag stays open, and it is why the transistor loop's settling disagrees with the first-order model.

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

**Decks named after cells shadowed the cells.** A bench deck named `loopcap.spice` in the run folder was picked up by `dll_core`'s `.include loopcap.spice` in place of the cell, because ngspice looks in the working folder first, and the run failed on a second `vsupply`. Bench decks are now named after what they measure, and the transistor deck holds `dll_core`'s wiring without its includes.

**A single edge is faster than a running line.** Started at the lock voltage of a single edge, the line ran about 0.6 % long (errors of 26 to 141 ps at tt) and had not settled when the step came, because its bias needs two or three cycles after the first edge. The lock voltage now comes from the fourth edge of a running line, and the PFD is released after two cycles.

**The behavioural line left the operating point singular.** Its tanh stages saturate, and the wire loads copied from `dll_core` tied to a floating top-level `vss`. Each behavioural stage has 100 MOhm to ground, the run uses `rshunt=1e10` (0.06 nA from `vctrl`), and `vss` is ground.

**The step check assumed no lag.** The transistor run first required the last error after the step to be under half of the first. With the line's bias lag the first late error is the small one (28 ps at tt, then 115 ps), so a loop that corrected the step with the right sign failed the check. The check now takes the largest late error within three comparisons.

**The first-order model could not follow the lagged loop.** Compared with -1/ln(1 - a), the transistor run's decay after the phase step read 78.8 to 580 % off (CI run, every corner), because the line's bias lags `vctrl` by 10 to 18 ns and the late error peaks a comparison or two after the step. In a later run at tt the first late error (34 ps) sat under the fit's 10 ps floor above a baseline of 19 ps, so the fit from the second comparison would not have run at all. Bench `loop` now measures the lag, compares with the sampled model that carries it, starts that model from the transistor run's first error, and fits both decays from the largest late error. At slow the transistors still decay faster than the model (listed).

**The PFD and pump move more charge than their DC currents.** At slow the transistor loop decayed as if its gain were about 30 % above the 0.211 from the DC up and down currents, K_DL and C. A deck of the PFD, pump and loop capacitor driven by ph0, ph24 and ph8 sources showed 11.4 mV per ns of late error against the 9.2 mV/ns that the DC current gives, 8.7 mV/ns for the early step, and an offset that balances at a late error of about 9 ps (slow). The model in bench `loop` now takes its gains and balance from that deck.

**A flat top decided the fit.** With the measured gains the model's error sequence at slow lay within 3 ps of the transistors' from the peak on, yet its fitted constant read 4.58 comparisons against 3.20, because the model's two top errors were 82.5 and 82.3 ps and the fit started at the first, while the transistors' were 87.6 and 89.0 ps and it started at the second. The fit now starts at the last error within 10 % of the largest. This was changed after the runs had shown the two fits. With it and the measured gains the row still misses at slow and fast (README), because a few ps of drift toward the pump's balance and of step-size error move a fit over five or six errors by 20 to 30 %.

**The last edge of a run reads long.** In the lock point run the eighth and last edge took about 11 ps longer than the ones before it had settled to, which made the bias look slower (18 ns against 16 ns at slow). Launching the next edge speeds up the arriving one, and the last edge has no next edge. The run now launches one edge more than it measures.

**The lock point and the macro carry different step errors.** Run whole at tt at 20, 10 and 5 ps, each from its own lock point, the transistor run's first locked error read 19.5, 6.5 and 2.1 ps, and its errors after the phase step lay up to 3.9 ps (20 ps) and 1.8 ps (10 ps) from the 5 ps run. The line alone puts ph0 to ph24 at the lock voltage at 20,144, 20,117, 20,112 and 20,113 ps at 20, 10, 5 and 2.5 ps. The macro's line, with its real loads and fine windows around the comparisons, does not carry the same error as the line-alone lock point deck, so the run starts a few ps off lock by an amount that depends on the step. Tighter tolerances at 20 ps (trtol down to 0.1, reltol 1e-4, chgtol 1e-18) moved the line's delay by 5 to 26 ps at 1.5 to 4.7 times the CPU, no better than halving the step. A 10 ps transistor run costs about 1.8 times the CPU, which the bench's budget does not allow, so the bench stays at 20 ps and the miss is listed.

**A coarse step between comparisons moved the pump gain at slow.** Letting the PFD and pump deck step 100 ps between its comparisons (5 ps inside them) left every `vctrl` reading at tt within 1 uV of the 20 ps run, but at slow it moved the late gain from 0.260 to 0.240 and the model agreement from 23.9 to 30.0 % (CI run of b6763a3). The deck is back at 20 ps.

**Vectors lost between operating points.** In the pump-current deck each `op` made a new plot, and a vector set with `let` after the first `op` was gone by the time it was printed. Each value is now printed right after its own `op`.


## Model and window benches

**The pump sweep read the clamp's current as leakage.** The deck held `vclamp` at the old 7/24 vdd while the ladder now gives 0.325 V, so the first point at 0.35 V read the clamp's 24.6 uA as leakage. The deck now takes `vpre` and `vclamp` from the comparator deck.

**K_DL at v_hi came out at half its local value.** A smooth fit through v_hi and vdd, 0.45 V apart, gave 7.1 ns/V against a local 12.6 ns/V. Delays are now measured in pairs 20 mV apart around v_lo and v_hi, so K_DL at a band end is the pair's secant.

**Kick runs need a running line.** On the first line a 4 ns high time did not survive to ph24 (review finding T7), and on the new line the first edges after rest run about 1.4 % fast for about 8 edges while a kick's charge moves the next two edges. The kick run now has 9 wake edges 6 ns apart, a kick on every third edge with the edge before as its baseline, and the largest shift must stand 8 times above the baseline scatter.

**Sixteen charge kicks.** The kick run took 8 kicks into each of the two starved nodes, 16 in all, under the 20 to 50 in one transient that the architecture asks for (apus-weave architecture, Benches and CPU). It now takes 10 a node, which moved `rj_ps` at tt from 7.63 to 7.74 ps (bench `model`, `signoff sim`).

**`.noise` found no input.** It aborted with "ac input not found" until the input source had `ac 1`.

**The window bench read the first line wrongly.** With the line that ate the high pulse, the 1.1T start at tt got its first tap-23 rise 3.08 periods late, and the 1.6T start read "shorter" only because the PFD saw no ph24 and pumped up. The bench now refuses a start whose tap 23 is more than 0.05 periods off its case or whose ph24 misses an edge.

**A coarse step made the line fast in the window bench.** Tap 23 of the 2.0T start read 1.943 periods at a 200 ps maximum step, 1.961 at 100 ps and 1.981 at 50 ps. The bench runs at 100 ps, inside its start check, to stay within 5 minutes of CPU.

**The capacitance read negative at the clamp.** The first capacitance table had a point at `vclamp`, where the clamp amplifier holds `vctrl`, and its AC current read as -0.8 to -2.9 pF, so bench `model` stopped at every corner. The table now starts 25 mV under v_lo, and the model holds that value below it.

**One capacitance in mid-window hid a rising part.** The rest of the load on `vctrl`, mostly the line's V-to-I input, grows from about 0.15 pF at v_lo to 0.37 pF at v_hi. It eats about half of the new capacitor's fall, and at fast the total dips and rises again inside the window (3.91, 3.75 and 3.80 pF). The model now reads C at each `vctrl`.

## Measurement code

**An error after an unterminated line was missed.** stdout and stderr were joined directly, so an error at the start of stderr followed stdout's last line without a break and the line-anchored pattern missed it. A line break now goes between them.

**An INF figure let an earlier value stand.** ngspice prints an overflowed figure as `INF`, which the value pattern skipped, so an earlier value of the same name was used. The last value of a requested name must now be a finite number.

**Unrelated output crashed the value parser.** Any line such as `name = 1.2.3` crashed it with a bare `ValueError`. Only requested names are parsed now, and a missing ngspice raises `SimulationError` instead of `FileNotFoundError`.

## Logic

**Counters sized by hand.** The band-step counters were 3 bits wide, so a trial with a larger step count made the step unreachable without any error. Every counter width now comes from its count through `$clog2`.

**The capture at the end of PRESET carries PRESET's flags.** The flags captured on the edge that ends PRESET were sampled while the PFD and detector were still held. That capture is skipped in addition to the two that the logic ignores after PRESET.

**The bench's relock check passed on the old lock.** A relock check was first satisfied by the LOCKED state from before the disturbance. It is now judged at the end of a fixed run, with the state LOCKED, D within 1 % of T and the error under 25 ps.

**A reference at the bottom of band 0 stepped past it.** With the comparators 10 mV high, a reference that locks 5 mV above v_lo in band 0 (16.6 MHz at tt) read `sat_lo` with `early` for 7 captures while it settled, because K_DL is about 128 ns/V there. The four-capture rule stepped past band 0, set `cal_fail` and restarted the search (bench `logic`, case `band_edge_plus_10mv`, on two successive fits at tt). Eight captures had passed on one fit and failed on the next, since the time spent inside an offset threshold goes as the log of K_DL times the offset over the loop gain. A step past band 0 or band 3 now waits for 32 captures, and steps between inner bands keep 4.

**The sampler misreads a line shorter than half a period.** With a 50 % reference and D < T/2, ph24 is low at ph0, so `early` reads as `late`, `sat_lo` with `early` never fires, and the search leaves such a band only through the 64-cycle time-out (bench `logic`, 16.6 MHz). This costs lock time wherever band 3 at the clamp stays under T/2.

## Tools and benches

**Inline `*` is not a comment on a device line.** ngspice reads `name=value` text after an inline `*` as an instance parameter, so a comment holding `w=10u` resized the device. Size comments use `$` or `;`.

**Comparisons in `let`.** ngspice reads `<` and `>` inside `let` as redirection. Benches use `lt` and `gt`.

**`tstep` caps the time step.** `tran 1p` on the whole multiplier took 27 minutes, and `tran 20p` on the comparators 19 minutes. Benches use a step that gives 50 to 200 points an output cycle.

**A shared driver faked a PFD mismatch.** One 1 kOhm reference resistor driving five PFD copies delayed ref by 54 ps. Each copy now has its own source resistor.

**Hand-run corners had no thick-oxide models.** The corner files of the hand-run decks loaded only the thin-oxide MOS library, so `make cp_clamp` stopped with "unknown subckt sg13_hv_pmos" once the loop capacitor became a thick-oxide device. Each corner file now loads both MOS libraries.

**`uic` lost a start voltage.** With `uic`, an `.ic` on a cap_cmim top plate is lost through the model's internal 55 mOhm series resistor. The clamp bench starts from an operating point instead.

**Bench `loop` started last in CI.** signoff starts a configuration's runs in the order of its rows, eight at a time on eight cores, so the corners of bench `loop`, whose rows come after those of `line`, `window` and `model`, started 250 to 520 s into the spec check (CI runs of 9c20e11 and b6763a3), and its measurements before the transistor run then took 330 to 350 s among the other benches. Bench `line` now runs its four bands at once, `window` and `model` run their decks two at a time with the kick run started as soon as the line decks end, and bench `loop` measures its bands and delay table at once and starts the transistor run from a short lock point deck, with the bias lag in a deck of its own alongside.

## Behavioural loop

**Delay quantised to the time step.** With 20 mV-wide comparator edges the behavioural line's delay moved in 5 ps jumps as `vctrl` changed. Edges 100 mV wide make the delay continuous.

**PFD residue from the time grid.** The XSPICE PFD only sees edges at simulator time points, which left 2 to 5 ps of static error. The behavioural deck runs at a 5 ps step.

## Sampler

**Level samples of ph24 followed the reference duty.** Flops clocked by ph0 sampled ph24's level, so a line shorter than (1 - duty)T read `late`. The sampler now decides on rising edges: ph12 sets a latch, ph24 clears it, and the flops read the latch at ph0 - delta and ph0 + delta. With 25 % and 75 % duty, and with ph0 at 25 % and ph24 at 75 %, D of 0.2T and 0.5T reads `early` at every corner (`sampler_window`).

**Data buffers in the flop moved the window too far.** To center the window, which sat 16 ps late at tt, two small inverters were put ahead of the master. The window moved 58 ps early (-96 to +11 ps at tt), and two 2x inverters still moved it 46 ps, far more than two gate delays. Larger clock inverters in the flop (3x and 2x) close the master sooner instead, and the middle of the window now lies within 4 ps of zero at tt, slow, fast and both crossings.

**Data from the latch's other output.** Taking the flops' data from the window latch's `win` output, while the clock came from the clock latch's `clkb`, put the early threshold at -164 ps at tt. The two outputs carry different loads and edges. Data and clock now come from the same output of identical latches with identical loads.

**The threshold deck took twice the CPU.** With a latch to set before ph0, the deck runs 2.8 ns instead of 1.6 ns, and at a 2 ps step it took 68 s of CPU at tt against 26 s before. A 5 ps step gives the same thresholds to 0.1 ps at tt in 32 s.

## PFD reset, pump matching and PRESET with the cap_cmim loop capacitor

**Reset pulse of 331 ps at slow.** The clear devices on the flops' outputs were 0.5 um wide and the reset NAND's 2 um pull-up drove all eight clear gates, so `uq` took 126 ps to fall after `rst` rose (`pfd_reset`, slow). Clear devices of 1.5 um on `uq` and `vq`, 1 um on `ua` and `va`, and a 3 um pull-up give 221 ps at slow and 119 ps at fast, with every switch gate taken to the rail in the coincident pulse. Widening the first NAND's stack as well gave 149 ps at slow but only 82 ps at fast, so it stays at 1 um.

**Pump mismatch of 3.4 % at slow and 3.9 % at slow process, -40 C.** At 50 uA the PMOS copy that feeds the NMOS reference sat at 0.19 V VSD through the level shift, in triode and about 6 uA short. The trim amplifiers, with 10 uA tails and 2u/2u inputs, could only make that up with the replica node 50 to 100 mV off `vctrl` (`cp_currents`, slow). A 6 um NMOS mirror lowers the reference, and tails of 20 uA with 8u/1u NMOS inputs bring the worst mismatch to 1.15 % at the corners and crossings.

**Idle current of 1.4 nA at slow and 1.8 nA at fast process, 1.14 V, 125 C.** Most of it was the p+ drain junctions on `vctrl` of the fwin switch and the preset PMOS, 8 um each with their wells on vdd, about 0.7 nA apiece when hot. They are now 2 um and 3 um, which gives 0.56 and 0.85 nA. The narrower preset PMOS costs 16 ns of PRESET settling at slow.

**Idle buffer error of 11 to 17 mV.** Each half of the buffer is a single-stage follower with a loop gain near 30, so `idle` trails `vctrl` by about 3 % of `vctrl` (`cp_currents`, slow, fast process at 1.14 V and 125 C). Resizing the pairs and loads moved where the error crosses zero but not its slope, and wide NMOS inputs push XMA1 into triode at 0.8 V. This stays open; a buffer with cascoded loads or a second gain stage is needed.

**PRESET sized from the earlier capacitor.** With one cap_cmim of 52 x 52 um the clamp's dip reaches 0.19 V at slow process, -40 C, 1.14 V (`cp_clamp`), and from there `vctrl` takes 259 ns to come within 10 mV of `vpre`, because the ladder behind `vpre` (about 16 kOhm) recharges the whole loop capacitor and `vpre` itself is pulled down 0.45 V at the start. `PRESET_CYCLES` is now 16.

**Bench `vctrl_ripple` does not run at slow process, -40 C, 1.14 V.** Its lock point needs 20 ns of line delay and the line reaches only 25.9 ns there. The PRESET settling at that crossing was run on its own.

**Gmin stepping failed in the window bench.** Three of the four starts fell through dynamic and true gmin stepping to source stepping, which left the operating point at about half of a start's CPU. The starts now go straight to source stepping, which reaches the same operating point.

## Mismatch bench

**A stale nodeset slowed the operating point.** The line's nodeset in the shared deck pieces puts `vbn` at 0.3 V and `vbp` at 0.7 V, while the present line rests at 0.456 and 0.441 V (tt, band 3). On the line-and-mult deck it made gmin stepping fail, and source stepping took 3,394 iterations (36 s). Without it dynamic gmin stepping converged in 625 iterations (6.7 s). The mismatch bench sets no nodeset, since it must not depend on the line's inner nodes.

**The sparse solver lost a mismatch sample's operating point.** At tt, sample 1, every node went to NaN in the first gmin step, and gmin stepping, source stepping and the transient operating point all failed, for the line alone as for the whole deck. With KLU the same deck converged in 2.4 s. The mismatch decks now select KLU.

**A vctrl search on the whole deck did not fit the budget.** One run of the line and mult over three reference edges takes 67 to 114 s of CPU on this host, depending on its load, so a search of two or three such runs would have cost several minutes a sample. The bench finds the lock point on the line alone and reads the output against the measured D instead. A first version took the lock point from single edges, which cross the line about 0.6 % faster than the edges of a running line (tt), and D came out 127 to 211 ps long (tt and three samples). The lock point is now measured on a rise of a running line, and D lands within 200 ps of the period at tt, slow and fast and within 60 ps in the 30 samples at tt.

**Samples ran past an 8-minute time-out.** With the host loaded to 12 on 8 cores, three samples of the 30-sample run at tt were still in their line-and-mult run after 8 minutes of wall time, although each needs only about 2 minutes of CPU. The bench's time-out is now 15 minutes.

## One model

**The bandwidth rows miss once the model carries the lag and the PFD's gains.** With the DC pump currents and no lag, bench `model` at tt put the largest bandwidth at 9.51 % of fref (band 0 at v_lo). The same fit with the PFD and pump deck's gains, 1.28 times the DC up current for a late error and 1.04 times the down current for an early one, gives 11.9 %, and the bias lag of 12.4 ns peaks the sampled response and puts it at 13.3 % against 10 %. At tt the loop gain at the top of band 0 must come down by at least 11 % even with no lag, so the pump ratio has to be re-centred on the PFD's gains once the faster bias has landed.

**The running line's windows missed ph0.** The lag run's fine windows were first placed about 1 ns after each reference edge, while ph0 follows the reference by 2.0 ns at tt, and its `vctrl` step came 0.4 ns before the fourth edge reached ph24. The windows now cover a stage plus 0.2 to 2.0 ns after each reference edge, and the step waits a stage plus 2 ns.

**Bench `model` ran six decks at once.** The four line decks ran together beside the two block decks, which raised every deck's CPU time on a loaded host. All decks of benches `model` and `loop` now go through one pool of three.

**A single lag overstates what the first edge sees.** After the 0.5 ns step at tt (bench `loop`, 20 ps step) the transistors' first late error was 11 ps over their baseline against 58 ps in the model, while the next four agreed within 5 ps. The bias of this line has three poles of 2.5 to 6 ns, so it starts slower than the single 13.7 ns time constant fitted to the running line, and the edge launched as the pump acts sees less of the correction than the fit gives. The faster bias should leave one pole, which the fit describes.

**The transistor run's lock point depends on the step.** With the fine windows of the transistor run added to the running line, the line alone read a shorter D at 20 ps, and the transistor run started 25.0 and 26.4 ps late against 19.5 and 20.8 ps before, so `transistor_settled_ok` failed at tt by 1.4 ps. The two decks do not carry the same step error at 20 ps, whatever windows they share.

**The 20 ps step is still not converged.** Bench `loop` at tt was run whole at 20 ps (`signoff sim`) and again at 10 ps from its own lock point with the same decks (by hand, with the header and netlist of the first run). The transistor run's errors before the phase step moved by up to 15.5 ps (25.0, 26.4, 20.2 and 14.7 ps against 9.5, 13.5, 12.1 and 10.6 ps), and those after it by up to 5.1 ps, so neither part is within 2 ps. DJ read 44.6 against 33.3 ps. The agreement figure moved from 9.45 to 8.66 %, where the decay constant fitted before moved from 9.6 to 31.1 % between the same steps.

## Threshold-free line bias

**A shared low node made the bias oscillate.** In the first threshold-free bias, R_V and R_F met at one node held near 0.3 V by an NMOS sink and a PMOS-input amplifier. That loop had two poles of similar size (the amplifier output and the node itself) and oscillated with 0.8 V on the sink's gate (`benches/line_bias_step.spice`, tt), which cut the ph24 high time to 41 % (pinning vbn and vbp at their operating point gave 49.7 %). With 2 pF on the gate it became a slow growing oscillation in which va and vf rode on the shared node, because on that time scale they were held by current sources only. R_V and R_F now return to vss and a third PMOS loop puts tb/R_V into va, so no two loops share a node.

**A PMOS drain on the amplifier output was cut off.** The first rail-to-rail amplifier had its PMOS pair's output device on the output node. At fast process, 125 C and v_lo, gv sat above that pair's tail, so the device was off and va settled 80 mV above vctrl. The PMOS pair now works into NMOS diodes and reaches the output through mirrors. A systematic offset of 5 to 20 mV remains from the amplifier's finite gain.

**The unstarved delay compressed the fast bands.** Two restoring inverters driven by the slow ramp on st take about 0.25 ns a stage (6 ns of D at tt), which is 30 to 45 % of D in band 3 at v_hi. With equal vctrl and fixed legs the spans fell from 1.59 in band 0 to 1.39 in band 3 at tt. The faster bands now take more vctrl fingers than fixed ones, which widens their current span, at the cost of a higher loop gain at their v_lo.

**The operating point failed at slow process and -40 C.** The line deck stopped with "Transient op failed, timestep too small" (trouble at node ref_in) for one vctrl of a sweep even with a nodeset on every bias node. The line's decks now take gmin stepping at once and put 1 TOhm from every node to ground (`.option noopiter rshunt=1e12`).

**The vctrl loop set most of the bias lag at slow process.** After a 10 mV vctrl step at slow process (line at rest, band 1), va reached 39 % of its step in 2 ns and the pump current's 63 % point came 5.5 ns after the step, with vbp a further 2 ns behind (`benches/line_bias_step.spice`). The vctrl amplifier now runs at twice the current, and the PMOS starver unit is 8/0.45 um instead of 12/0.6 um, which halves the charge on vbp. That gave 3.8 ns at slow and 2.4 ns at tt in the same deck.

## Charge kicks on the rebuilt line

Bench `model` stopped at every corner in its charge-kick deck on the rebuilt line (clean-clone `signoff run` of 6769591): the largest shift from a 2 fC kick stood only 5.8 (slow), 7.6 (tt) and 6.7 (fast) times above the scatter of the unkicked edges (4.1 to 6.6 ps rms), against the eight times that the deck asks for. The amplifier-held bias lets edges in flight move each other by a few ps, where the diode-held bias did not. The kicks are now 4 fC, about a tenth of the starved node's swing charge, which passed the check at slow in a run of the deck alone (largest response 12,800 s/C against 11,900 s/C at 2 fC, so the response is near linear). A longer gap between edges was tried beside it and not finished in time.

## Logic bench and the pump's balance on the rebuilt line

**A stale fit decided the out-of-range case.** Case `above_range` of the logic bench failed three checks on a `tests/cases/model_tt.json` made on the earlier line. In that fit band 3 still reached a reference 1.25 times its fastest frequency at about 1.09 V, and the loop held there with `late` flickering, so the step past band 3 never counted its 32 captures and the search went back and forth between bands 3 and 2 with `cal_fail` low. With the file made again by bench `model` at tt on the rebuilt line, all 17 cases pass.

**That pass rests on one segment of the line above v_hi.** The fit interpolates log D over a single segment from v_hi + 10 mV to vdd. A band-3 line deck at tt with points every 50 mV above v_hi gives 10.97 ns at 0.95 V and 10.37 ns at 1.00 V, so the line reaches the case's 10.52 ns near 0.99 V, where the fit's up current as the PFD drives it (96 uA) is still above its down current (87 uA). The fit puts that delay at 1.06 V, where the up current has already fallen below the down current, so the modelled loop cannot hold it and `cal_fail` rises. With the measured band-3 points added to a copy of the fit, the loop locks at 0.988 V and the case fails the same three checks. Nothing bounds `vctrl` above v_hi, and a lock there carries the same flags as case `band_edge_minus_10mv` (lock 5 mV inside v_hi with the comparators 10 mV low), which must stay locked. A reference above the top band can therefore only be refused if `vctrl` is held near v_hi, for example by a clamp about 50 mV above v_hi in the pump, mirroring the low clamp.

**The pump's balance is not one number.** Bench `model` at fast puts the balance of the PFD and pump deck at -20.7 ps (band 2, 0.548 V, 50 MHz), outside the sampler's early threshold of -17.1 ps, so the modelled loop never counts 16 quiet captures. We checked the deck by hand at fast: `vctrl` rises 0.170 mV every comparison at zero error, the same with a 20, 10 or 5 ps step, with 56 ps instead of 250 ps edges on ph0 and ph24, and with the line running from a reference in step with ph0, while a held PFD moves it by 1 uV. Current probes on the two `vctrl` switches read 3.66 fC up against 3.00 fC down per comparison at fast, and 5.43 against 5.74 fC at slow (band 2, 0.55 V), with the idle node 4 and 6 mV under `vctrl`. The deck is therefore right and the offset is the pump's own.

**The pump's offset grows as its current falls.** At tt the same deck gives +0.7 ps in band 3 at 0.442 V (the 50 MHz lock), -33.5 ps in band 1 at 0.444 V (the 25 MHz lock, against an early threshold of -28.8 ps) and -42.8 ps in band 0 at 0.60 V. At fast it gives -76 ps at the 25 MHz lock (band 0, 0.526 V) and -25.5 ps at 40 MHz (band 2, 0.425 V), and -51 ps at slow in band 0 at 0.41 V, so none of the three lock points measured at fast (25, 40 and 50 MHz) lies inside its sampler window. At tt the extra up charge per comparison reads 0.73, 0.60, 0.51 and 0.0 fC at pump currents of 9.5, 13.6, 14.4 and 35 uA, close to 0.95 fC less 27 ps times the current. So the pump carries a fixed up charge of about 1 fC and a down term that grows with the current, which cancel only near 35 uA. We take the first to be the steering switches' gate charge and the second their timing (at the start of a pulse `dnb` falls about 6 ps before `dn` rises), but neither has been isolated. Both must go for the balance to stay small in every band. The model takes the balance at one point and turns it into an up-pulse width, so it scales the offset with the pump current and reads far less than the transistors in the low bands. Its lock figures at tt and slow come from that one point too. Halving the up switch pair (8 to 4 um) moved the offset by about -0.26 fC at both fast and slow, so sizing alone cannot centre both corners. The transistor settling run that locks at fast runs at a 20 ps step with no fine windows, which is not converged (see above), so it does not show the balance.

## Bench CPU

**A stop on time moved the lock point.** A `stop when time > ...` condition on the mismatch bench's lock run, meant to end it at the second arrival on ph24, moved the measured D by 15 ps at tt (19.8541 to 19.8391 ns), because ngspice puts a breakpoint at that time and the steps after it change. The x12 run and the running lock run now stop on a reference edge, which is a breakpoint already, and on the measured arrival.

**`delete all` drops the saves.** The decks that remove a `stop when` with `delete all` lost their `save` with it, so every run after the first kept every vector. Each run now sets its own `save`.

**The x12 figures move with the step.** At tt with nominal devices and the same vctrl, the x12 run read 0.46 % duty and 1.02 % spacing error at 10 ps, 0.53 and 1.15 % at 20 ps and 1.04 and 2.24 % at 40 ps, and D moved by 7 ps between 10 and 20 ps. The bench keeps 20 ps, since a coarser step doubles both figures.

**Band sources moved the window's figures.** Band bits from sources in one deck, where the committed decks tie them to vdd or ground, moved the line's delays by up to 2 ps. Through a start 7 uV away this moved tap 23 of the 0.9 case by 0.1 % and its vctrl change by 0.4 mV. The band decks keep tied bits.

**CPU time follows the host's load.** The same x12 deck took 44.6 and 67.3 s of CPU in two runs ten minutes apart, with the host loaded to 12 to 14 on 8 cores, so a saving under about 30 % can't be shown from one run of each version.

## Transistor run and CPU of bench loop

**Five comparisons after the step were too few.** Cut from 14 to 12 cycles, the transistor run stepped the reference at edge 7 and left five comparisons after it. With the rebuilt line (a near 0.22 and its bias lag) the error peaked at the second of them and fell only to 53 % of that peak by the fifth (39.5, 86.5, 70.4, 62.0 and 47.7 ps at tt), so `transistor_step_ok` failed at tt and slow while the loop corrected normally. The rebuilt line's second edge already arrives on time (the first is 36 ps early while the bias leaves its operating point, the second 0.2 ps off), so the PFD is now released after edge 1 and the step comes at edge 6 of 13. That leaves seven comparisons (39.8, 79.6, 79.0, 58.9, 48.2, 37.1 and 27.4 ps at tt) for about 8 % more time points.

**A longer step breaks the settling run.** The settling run took 789 s of CPU at tt, and its 82,883 time points over 72 cycles are nearly all set by the 20 ps step. Run by hand at 50 ps, its last eight errors spread from -13 to +37 ps, against 3.5 to 10.3 ps at 20 ps, and at 100 ps it never reached LOCKED. Each behavioural stage switches its slewing current within a few ps, and the step does not shrink there by itself, probably because 10 fF on a stage node holds less charge than ngspice's default charge tolerance. The settling run stays at 20 ps.

**KLU and saved vectors did not shorten the runs.** The first 30 ns of the transistor deck took 127 s of CPU with KLU against 122 s with the default solver, and saving only the probed vectors cut the first 300 ns of the settling deck by under 2 %. The PSP device evaluations set the transistor run's CPU, at about 45 ms a time point.

## CPU of bench model

**Three block figures move with the time step more than they are held to.** While cutting the CPU of bench `model`, we ran its decks by hand with the header and netlist of a `signoff sim` run and only the step changed. The PFD and pump deck's late gain at slow read 9.96 mV/ns at 20 ps throughout, but 9.78, 9.80 and 10.04 mV/ns with 40, 100 and 200 ps between the comparisons (the last with 20 ps for 3 ns after each fine window), while tt and fast moved by at most 0.1 %. The running line's bias lag at tt read 2.37 ns at 10 ps, 2.21 ns at 20 ps and 2.87 ns at 40 ps, so the 20 ps figure is about 7 % under the finer one. The charge-kick deck's isf_square moved by up to 23 % for one node when the edges came 4 ns apart instead of 6 ns, and by 9 % with 5 wake edges instead of 9, which moved rj_ps by -7.2 % and -3.4 %. These decks therefore keep their steps, and their figures carry that scatter.

## Bias lag at slow process

**A full second set of legs slowed the vctrl loop.** The first parallel path for `vbp` copied every band leg into its own six-unit diode. That doubled the gate charge on `gv`, so after a 10 mV `vctrl` step at slow process (line at rest, band 3) `gv` reached 63 % in 2.09 ns against 1.27 ns, `vbn` in 3.81 against 2.83 ns, and `vbp` gained only 0.2 ns. Every `vctrl` finger sits on `gv` whatever the band, so that charge sets the loop's speed. The `vctrl` fingers are now 2.1u/0.35u, and the second set of legs is a third of the first, into two units on `vbx`.

**The vctrl loop rings.** On the committed line in band 3 at fast process, `gv` overshot a 10 mV `vctrl` step by 53 % and `vbn` by 11 % (line at rest). The shorter fingers raised the loop's speed and the overshoot of `gv` with it. Mirrors of half the length inside the `vctrl` amplifier took the overshoot at slow process from 35 to 24 %, but the lag on the running line came out 2.17 ns against 1.99 ns without them, with 2 mV more offset, so they were left out. The diode nodes filter the ringing, so the line sees a few per cent at most.

## Pump balance

**The balance is a fixed charge per comparison, not a pulse-width error.** With current probes on the two vctrl switches in the PFD and pump gain deck (bench `model`'s netlists, zero phase error), the up and down pulses measured where each complementary pair crosses differed by only 1.6 to 3.4 ps at tt (band 1, 0.444 V), fast (band 2, 0.548 V) and slow (band 2, 0.55 V). The net charge was +0.51, +0.65 and -0.32 fC per comparison, against pump currents of 10 to 29 uA, so it sets tens of ps of balance on its own. It comes from the switch pairs' own channel charge and from their source nodes (srcup, snkdn), which swing by 50 to 200 mV during each hand-over and settle through the switches' on-resistance. Its sign and size move with the corner and with vctrl, which is why the balance followed the band and the pump current.

**Make-before-break drivers made it worse.** Skewing the PFD's last inverters so that each switch pair overlaps while handing over (strong pull-down and weak pull-up on up and upb, the reverse on dn and dnb) raised the net up charge to +1.75 fC at tt, band 1 and +2.95 fC at fast, band 2. Doubling the up and upb drivers to match the twice-wider up switches delayed the start of the up pulse by 30 to 40 ps against dn, because uq then carried the larger first stage, and the charge error stayed.

**The idle buffer's offset is a small part.** Tying the idle-side switches to vctrl in the same deck moved the net charge at slow, band 2 by only 0.09 fC.

**Narrower switch pairs.** Halving both switch pairs and the replica switches (up 4 um, down 2 um) roughly halves their channel charge and the switch part of the source nodes' capacitance. In the PFD and pump gain deck the balance went from -33.5 to +1.3 ps at tt, band 1, 0.444 V, from -76 to -15.3 ps at fast, band 0, 0.526 V, from -20.7 to +6.8 ps at fast, band 2, 0.548 V and from -51 to +3.4 ps at slow, band 0, 0.41 V. It went from +0.7 to +14.8 ps at tt, band 3, 0.442 V, and slow, band 2, 0.55 V reached +32.3 ps. The spread over the lock points narrowed, but every point moved towards a positive balance, so the 9 ps budget is still missed. We did not keep it. Bench model at tt on the narrower pairs and the line with vbp's own legs measured +21.4 ps at its own point (band 2, 0.672 V), and since the model scales that charge by the pump current, the balance at 30 and 40 MHz passed the sampler's late threshold (+24.9 ps) and the modelled loop never locked at tt (400 cycles), where the committed pump locks in 115. At fast the same change mended the lock (133 cycles against 400). The pump goes back to the wider pairs until both pairs hand over alike.

## Operating point of the line with vbp's own legs

**Bench model stopped at tt in its band-1 line deck.** After vbp got its own legs, the operating point at vctrl = v_lo - 10 mV in band 1 at tt failed with "Transient op failed, timestep too small": dynamic and true gmin stepping and source stepping all failed from the bias nodesets. We ran the operating point alone at every point of bench model's line grid, in every band, at tt, slow, fast and the two crossings (140 points). With `noopiter` only that one point failed, and without it only band 3 at 0.325 V at fast failed. Twenty gmin steps mended the first and broke two others (band 1 at fast process, 125 C and band 2 at 0.325 V at tt), and nodesets moved to the new bias's values did not help. So `spice.run` now runs a deck whose operating point fails once more without `noopiter`, and keeps the first log beside the second. The two sets of failing points share no deck, so every point of the grid has an operating point from one start or the other.

## Fine step around the comparisons

**Breakpoint windows cost more than a finer step and bought nothing.** The loop's transistor run and running line held the step to a quarter of 20 ps around every ph0 with a dummy PWL source. ngspice cuts the step to a tenth of the breakpoint spacing after every breakpoint and drops to first-order integration there, so each 5 ps interval took several steps. On bench loop's tt decks from the clean-clone CI run of 0c7a30d, the running line took 22,035 time points and 266 s with the windows against 8,444 points and 123 s without, and its edge delays moved by 1.5 to 2.2 ps. Run at 5 ps throughout, the same deck read 9 to 11 ps shorter delays than either 20 ps run and 2 to 4 ps shorter than a 10 ps run, so the windows did not bring the line closer to convergence. The transistor run without the windows took 13,484 time points and 769 s against 25,347 points and 1,104 s, and its errors after the phase step moved by at most 5.3 ps. A 10 ps run without windows (26,726 points, 1,291 s, started from the same 20 ps lock point) differed from the windowed 20 ps run by up to 11.2 ps and from the plain 20 ps run by up to 9.5 ps. Both runs of bench loop now step at 20 ps throughout, and the transistor run's convergence stays listed.

## PFD and pump deck without the line

**An ideal draw on icp left the node without a DC path under fault `pump_mirror`.** The first stand-in for the line in the PFD and pump deck was a linear VCCS and a DC source on `icp`. With the fault's patch the pump's mirror takes its input from a fixed resistor, so nothing else is tied to `icp`, and ngspice stopped on a singular matrix at `icp` (bench `model`'s point at tt, the fault's netlist). The deck with the line had run, because the line's output device falls into triode and carries nothing. The stand-in's draw is now multiplied by tanh(v(icp)/0.1 V), which changes it by about 1e-5 at the 0.55 to 0.65 V where the pump's diode holds `icp`. Under the fault the deck reads the gains within 0.15 % and the balance within 0.06 ps of the deck with the line, at tt and fast.

## CPU of the charge-kick deck

**Kicks in stages far apart spoiled each other's baselines.** We kicked the first starved node in stage 2 and the second in stage 14 on the same edges, read over ph0 to ph5 and ph12 to ph17, which cut the deck to 58 % of its length. A kick moves every edge that switches in the few ns after it, though. The stage-14 kick came 0.2 to 1.5 ns before the next baseline reached ph0, and the stage-2 kick 2 to 4 ns before the edge ahead entered ph12. At the five far offsets the stage-14 shifts read -4 to -11 ps at tt and -7 to -9 ps at slow, where the old deck reads about zero. With the stage-14 source silenced (its breakpoints kept), the ph12 to ph17 baselines after near stage-2 kicks still sat 8 ps above their spacers. The line's share of rj_ps came out 14 % low at slow, and at fast the deck failed its scatter check (77.7 ps against 9.8 ps rms). This was not kept.

**An edge moved by a kick keeps drifting.** Stages 2 and 4 on the same edge (ph0 to ph2, then ph2 to ph7) keep all kicks of an edge within 3.5 ns, as in the old deck. But a shift at ph2 grew by about 14 % more by ph7 at tt (7 % at fast, 4 % at slow), so a near stage-2 kick added 4 to 11 ps to the stage-4 shift on its edge. Read at ph2, ph3, ph4, ph5, ph6 and ph7, the same tt run of the old deck gave rj_ps of 2.955, 2.903, 2.978, 3.047, 3.180 and 3.195 ps, so the tap at which a shift is read moves rj_ps by about 5 % either way. The deck now gives each kick within -0.45 to +0.3 stage delays of the crossing an edge of its own, read over ph0 to ph5 as before, and pairs the far kicks on shared edges, where the first shift is a few ps. A check raises if the first kick's shift, through the second node's slope and the drift measured on the lone edges, could move the second shift by more than the baseline scatter (at most 2.3, 1.2 and 4.2 ps against 4.6, 2.2 and 6.6 ps at tt, slow and fast).

**The kick deck's own rj_ps scatters by a few per cent.** Run again with every edge and kick 3 ps later, which changes no physics, the old deck's rj_ps at tt went from 3.047 to 3.139 ps (+3.0 %), and with 6 wake edges instead of 9 it read 3.053 ps. Single points of h moved by up to 5 ps/fC between these runs (the first node at +56 ps read 8.69, 10.42 and 13.75 ps/fC), which is more than the baseline scatter of 5.2 ps rms over 4 fC suggests. So one run of one schedule can't hold another schedule to within 3 %. Over four runs each at tt (wake, timeline and order changed), the committed schedule read rj_ps of 3.104 to 3.256 ps (mean 3.169 ps) and the old one 2.978 to 3.139 ps (mean 3.054 ps). The new schedule therefore reads about 4 % higher, mostly through larger peaks of h at the near offsets, which it measures exactly as the old one did. We have not found why.

**The old deck passed its scatter check at fast by chance.** In the clean-clone run it passed at fast by 0.7 % (73.2 ps against eight times 9.09 ps). Rerun with every edge and kick 3 ps later, it failed (67.7 ps against 10.4 ps rms), and with 6 wake edges it passed with rj_ps 6.3 % above the clean-clone figure. The committed deck pools the short ph0 to ph2 window into the scatter and passed at fast with 74.9 ps against 6.6 ps rms.

## Bias response and model agreement

**A fitted time constant read an overshoot as no lag.** At fast the running line's edges after the 10 mV step saw 96, 105 and 99 % of the step (band 2, 0.544 V), so the single-lag fit stopped at its lower bound (0.0006 ns, misfit 2.9 %) and `loop.bias_lag_ns` read met on an artefact. The step is now read edge by edge: each edge's lost time (its transit after the step less its share times its delay) is summed without signs into the figure, the model's lag is matched to the edge in flight, and a tail carries the later edges' excess. On the running line logs of the clean-clone CI run of 0c7a30d the figure reads 1.10 ns at tt, 2.21 ns at slow and 1.24 ns at fast, and the edge in flight is missed by 0.48 % of the step at fast, where the bias gives it slightly more than an instant step would. A misfit over 2 % fails the bench.

**The model's lag was not why the first late error was small.** With the new bias response the agreement still read 49.3, 30.8 and 45.1 % (offline, same CI run), and only a lag near 10 ns, four to ten times the running line's, brought it under 20 %. Probes in the transistor deck at tt showed the bias settled 2 to 3 ns after the pump pulse, yet the first half of the edge launched at the step was 3.5 ps faster than before it and the second half 49.5 ps slower. A running line with `vctrl` held and only the 0.5 ns reference step gave the same picture: the edge after the longer gap ran 47.9 ps short at tt and 39.0 ps at slow. The model now starts that edge ahead by the measured spacing gain, which took the agreement to 19.1 % at tt, 9.4 % at slow and 25.0 % at fast offline, and bench `loop` at tt then read 19.6 % with its own running line (spacing gain 9.38 %).

**The tail's bounds shrank the model's steps without end.** The model dates each cycle's `vctrl` change at the mean of its parts, which moves while the pump or preset acts, and the tail's step in share came a little later at every step. The lock runs of bench `model` at fast ran for 27 minutes of CPU against 10 s before (killed), and 60 cycles from preset took 57 s. A bound closer than a 256th of a period is now left to the next step, and the same runs take 1.6 to 1.8 times as long as without a tail.

**The spaced edge reads short at fast.** Bench `loop` at fast read the spacing gain at 7.04 % and the agreement at 24.7 %, against 9.5 % from a hand-run deck whose spaced edge came after five settled edges. At fast the first edges still drift by 5 to 10 ps while the bias leaves its operating point, and the lock point edge after the spaced one read 6 ps short of the same edge without the reference step. With 9.5 % in the bench's own fast model the agreement reads 19.8 % (offline). Moved after the settled edges of the `vctrl` step, the spaced edge read only 1.4 % at fast (bench `loop`, agreement 36.0 %), because after the 10 mV step the line is 0.35 ns longer than a period, so the edges already arrive well after the next launch and a late launch changes little. The gain is a property of the lock, so the spaced edge now comes sixth, before the `vctrl` step and after the lock point's fourth edge, and is compared with that edge. The fifth edge, which arrives without a launch beside it, is left out, since it runs 4 to 8 ps long.

## Sampler window that follows the period

**A window of gate delays missed the pump's balance at fast.** The sampler's delta was a slow inverter's delay less a fast one's, -17.1/+17.0 ps at fast, while the pump's balance read -20.6 ps at the 50 MHz lock point there (bench `model`). `early` stayed high at lock, the logic never counted 16 quiet captures, and row `lock_time` read 400 cycles. The balance is a fixed charge per comparison, so it grows as T (-75.6 ps at fast, 25 MHz), and a gate delay does not. Delta now comes from inverters starved by a copy of the line's current, and the window is -0.37 to -0.43 % of T early at the corners (threshold deck at bench `model`'s lock points).

**A starver above its switch robbed the bias.** With the starver on the starved node and the switch under it, the node between them floated up to about 0.48 V while the input was low, and when the switch closed the starver's channel took its charge from `vb`, pulling it from 0.395 to 0.26 V (8-finger 16u starvers, threshold deck at tt). The fast pair's fall lasted 1.5 ns, and `early` never switched inside +-400 ps. The switch now sits on the starved node with the starver under it, so the starver always conducts, the starvers are two 2u/1u units, and `vb` has 0.5 pF.

**The driver alone after the starved node put the window off centre.** With only the flop driver after the slow ramp, the window read -211.7/+150.8 ps at tt, 50 MHz (2.2 um against 1.5 um of cap_cmim), because the late flop took its slow clock later than the early flop took its fast one. Two small inverters now restore each ramp before the driver, and the tt window is -74.2/+64.8 ps.

**A fast load that nearly trips on charge sharing stops the scaling.** The switch's source node takes a share of the starved node's charge at the first instant, and with a small fast load that share almost reached the trip point, so the fast pair tripped at once and delta stopped following 1/I (-53.9/+22.7 ps at 50 MHz and -64.8/+39.8 ps at 25 MHz, tt). The fast load of 3.3 fF keeps the share well under the trip point.

**The static current was read at a balanced flop.** The threshold deck first read the sampler's supply current at the end of the last bisection step, where the deciding flop sits near its balance, and gave 72.6 uA at the cold crossing. It is now read on the first run, with ph24 and ph0 together, and reads 5.5 to 8.8 uA.

**A narrow single finger did not copy a constant share of the pump's current.** With a 3u/1u PMOS copying the pump's 24u/1u diode, the window narrowed at fast from -0.387 % of T at 50 MHz to -0.295 % at 25 MHz, and the early margin at fast process, 125 C, 1.26 V, 25 MHz was 4.4 ps (`make sampler_window`). An operating-point probe showed the finger copying 0.310 of I_cp at 10 uA and 0.211 at 60 uA at fast. Two units of the pump's diode in series (the second with its bulk on vdd) into two NMOS units now copy 0.493 to 0.506 of I_cp from 10 to 60 uA, and with the slow loads raised from 1.8u to 1.85u the margin there is 20.0 ps and fast at 25 MHz 75.3 ps. With the series pair alone the margin at that crossing fell to 1.2 ps, because the window still narrows there from -0.43 to -0.35 % of T for a reason not found (a 1 pF bias capacitor changed nothing), so it stays listed.

## Relock at fast

**No relock was the lock window, not a harmonic lock.** The stretch rows of bench `model` at fast read no relock in 600 cycles and one false lock after the 30 to 48 MHz step. With the old -17.1/+17.0 ps thresholds put back into the new fast fit, a cycle-by-cycle trace of the relock showed the loop never locked at 30 MHz before the step: in band 1 it reached D/T = 0.999 by cycle 100 with the error at -16 to -42 ps, under the early threshold, so `early` stayed high and TRACK timed out after 64 cycles, then again in band 0, and the search wrapped round until the limit. `relock_figures` counts a run that never locked before the step as the limit and as a false lock, so that it fails both stretch rows, and that hid the cause. Nothing ended harmonic, and the new window relocks in 39 cycles with no false lock (bench `model`, fast).

## High clamp

**The first high clamp limit-cycled with UP held.** With the low clamp's sizes, a 6x and then 8x output mirror and a ratioed detector inverter, `vctrl` swung 90 to 126 mV peak to peak with UP and `fwin` held at 25 and 50 uA at fast (`cp_clamp`). The detector switched only once the comparator output was about 0.45 V under vdd, past the point where the output device conducts, so the switch closed late, the loop overshot and opened the switch again. A stronger ratio left the same swing, because the 8x mirror had also tripled the loop gain. A detector built like the output device with a 0.3 uA load, a 20 uA tail, 2.5 pF of integral capacitance and a short mirror bring the ripple under 1.5 mV at every corner and crossing.

**Too little sink.** With a 6x mirror and a 4u output PMOS, `vctrl` settled at 0.95 V at tt with 100 uA into the pump, because the comparator output could not swing low enough. An 8u PMOS and an 8x mirror mend it.

**A series PMOS with its well at vdd leaked into vctrl.** Its p+ drain on `vctrl` was reverse biased by vdd - vctrl, and the leakage into `vctrl` at 0.45 V rose from 0.48 to 1.01 nA at slow (`cp_clamp`, a scratch variant). The well now sits at the mirror's drain, held at `idle` while the clamp is off.

**Gmin stepping lost a point of the model's line sweep.** Bench model's band-1 sweep at tt failed its operating point at v_lo - 10 mV after 38,356 iterations of dynamic and true gmin stepping and source stepping, and ran again whole with the plain start, which took 13,491 iterations for its ten points. Source stepping alone (`gminsteps=0`) found all 120 points of the model's line grid at tt, slow and fast in about 2,000 to 3,700 iterations a band, so the sweeps, the stage noise and the loop capacitance of bench model now start there. The transient of a sweep is the same work (15,166 against 15,156 iterations, band 1 at tt).

**The pump decks keep their gmin start.** Started from source stepping, the four pump decks took 11 to 12 s in place of 18 to 35 s, but the idle current on `vctrl` read 4 to 8 pA lower from the second sweep point on in every band (tt). With tight tolerances both starts kept their own values, so they end in different DC states of the pump and comparators.

**The kick decks keep their gmin start.** With only the start changed, the fast kick deck read 9.3 ps rms of baseline scatter, against 6.6 ps from the gmin start, and its largest kick shift of 69.3 ps fell under the eight times the deck asks for, so bench model stopped.

**Half a line moved the sweep's delays.** The 17 stages after stage 8 replaced by their starvers alone halved the MOS count of a sweep and its CPU (band 1 at tt, 83 to 33 s), but moved the delays by up to 537 ppm and K_DL at v_hi by 1.8 %, so the sweep keeps the whole line.

**The well held at idle drew the mirror's off current from the idle buffer.** The mirror's off current, 0.85 uA at fast process, 125 C, 1.14 V, flowed from `idle`, and the idle buffer error rose from 16.9 to 24.5 mV. Tying the well to `idle` directly kept the buffer error, but with UP alone held on at slow and 50 uA, `idle` falls 0.61 V under `vctrl` at 0.80 V, the drain junction forward biased, and the DC pump mismatch read 7.85 % against 1.11 % (`cp_currents`). A foot switch under the mirror now opens while the clamp is off, and the well stays at the mirror's drain. Mismatch is back at 1.11 % at slow and the buffer error at fast process, 125 C is 17.7 mV.

**The logic case above the range did not need the clamp.** On a fit whose line points stopped 10 mV over `vclamph`, the case `above_range` ended in `cal_fail` even with the model's clamp removed, because the fit drew band 3 above that point as one segment to vdd and the search gave up on band 3 before the unclamped loop could lock. The fit now has a point half way from `vclamph` to vdd, and on the typical fit made with it the case fails three checks (locked above v_hi, no `cal_fail`) when the model's clamp is taken out in a scratch copy, and passes with the clamp (bench `logic`).

## Mismatch samples

**The x12 run alone at the typical lock point moved the spacing.** A sample run at the typical `vctrl` with its figures read against its own D left D 254 ps long on sample 2 (1.27 % of T, 85 % of the bench's miss limit) and moved its spacing by 0.29 points, beyond the scatter of the figures over nearby lock points (0.20). Each sample now measures its own D on the lock deck at the typical point and takes one Newton step.

**One edge does not give a sample's D.** A single edge to ph24 costs half the two-edge deck, but its D fell short of the running line's by -0.11 to -0.36 % over the nominal run and three samples, a spread of 50 ps, so no constant ratio can stand in for the second edge.

**The first x12 cycle was thrown away for the wrong reason.** The bench ran three reference edges and read the second cycle, on the belief that the bias settles over the first. Read over three edges at tt and on sample 9, the bias nodes moved by under 0.15 mV between cycles. The first rise was fast because it entered a line at rest, while every rise of a running line has the previous fall 12 taps ahead of it, so the first stages ran up to 5 ps faster and D came out 17 to 40 ps short. The reference now starts high and falls half a period before the measured rise, in the x12 deck and the running lock decks, and the first cycle is read.

**A nodeset from the lock deck stops KLU.** A `.nodeset` of the line's nodes, taken from the lock deck's operating point to shorten the x12 deck's, made ngspice stop with "KLU mode cannot create a new element" (tt and sample 9). The bench needs KLU and sets no nodeset.

**A sample's figures follow the lock deck's noise.** Two runs of the same bench whose Newton steps started 0.7 mV apart put the lock points of samples 1 to 8 up to 1.14 mV apart and moved a sample by up to 0.12 points of duty and 0.37 of spacing. At its 50 ps step the lock deck's D carries about 15 ps of noise. The steady cycles of the old and the new x12 deck on sample 23 also stay 0.1 to 0.3 points apart with D equal, for a reason not found.

## Window bench CPU

**Nothing in bench `window` saves CPU without moving a figure.** At tt the four case decks take 345 of its 472 s. Saving fewer vectors moved nothing and saved nothing measurable, KLU saved 3 % and moved tap 23 and `dvctrl`, the operating point is 9 % of a deck, and a shorter run changes `dvctrl` and `fwin_ns`, which are read over the last periods. The bench is unchanged.

**Gmin stepping set half of a line deck's CPU.** Every transient of a line deck found its operating point by gmin stepping from the bias guess, about 4.5 s of CPU a point on the line alone (band 1 at tt: 35.5 of 73.5 s). Source stepping alone reaches the same point within 2e-5 in about 1.4 s, so bench line and the delay decks of bench window go to it first and fall back to gmin stepping where it fails. No run at the corners or at two crossings needed the fallback. A plain Newton start failed at every point and took 71.7 s, and a transient operating point (`optran`) failed at three of seven points and moved I_cp by up to 4.7 % where it converged.

**The high time scatters at its 200 ps step.** A 2e-5 change of the operating point moved one band end of `ph24_high_min_pct` by 0.17 points, and the new delays moved single band ends by up to 1.31 points (the worst band end by 0.01 to 0.30). At 100 ps the same deck costs about the same CPU and scatters by about 0.3 points in place of 0.5, but it moves the figures by up to 1.3 points and has not been run at every corner, so the bench keeps 200 ps. The row holds with over 9 points of margin.

**The case decks of bench window have no cut.** A 1.6T case stopped after its first forced window reads `dvctrl` 4.4 mV, under the 5 mV threshold, so `shorter_1p6` would read 0, and the four cases run in different bands, so they can't share a start. Only the delay and start decks changed.

## Wrong pairing and the harmonic sweep

A ref-first start could not be swept without the logic: 200 of the 800 ref-first starts at tt stick at the line's minimum (176 at slow, 218 at fast), and nothing in the model alone ends them. The sweep now runs the logic's decisions through `weave/sequencer.py`, and every start settles after one PRESET.

The first version of that twin was called before each model cycle, so it read its first counted capture one cycle early, and its own test helper had the same offset, so the known-answer tests passed. Working the RTL's capture pipeline through by hand (edge e + 4 acts on the flags of cycle e + 2) showed the slip. The twin is now called after each cycle, and its tests expect the counts of the RTL cases.

Case `at_15mhz` first asked for `cal_fail` at 15 MHz at typical and failed, because band 0 reaches 13.5 MHz with `vctrl` at the low clamp and 15 MHz locks at D = T with `sat_lo` high. The logic cannot tell that lock from one a few mV inside `v_lo` with a comparator offset. The check stays in as a known miss, and `cal_fail` there would need the low clamp moved nearer `v_lo`.

## Drawn line

The first ties were plain Activ with contacts and Metal1, in NWell for the wells and under pSD for the substrate. KLayout's DRC accepted them, but Magic's extraction left every well and the substrate floating (330 PMOS and 317 NMOS bodies off their ports), because the kit's Magic technology takes an n tie only under nBuLay and a p tie only under the Substrate mark, as the ntap1 and ptap1 PCells draw them. The ties are now those PCells, the ntap1 1 um wide for NBL.a.

With those ties Magic's extraction ran for over 12 minutes without an end, and a single tap buffer cut from the GDS hung too. The tie PCells' Metal1 ends 130 nm inside the tie, and our wire started 100 nm inside, which left a 30 nm Metal1 gap (also M1.b). The wire now starts at the middle of the tie, and the whole line extracts in about 7 s.

LVS found the V-to-I amplifier's inputs swapped (`line_amp_fast`'s plus is `va`), and 42 PMOS sources and bodies off `vdd` where a variable holding the rows' right end was reused for the bus's end, so the rails of the tap buffer and load rows stopped at 242 um. Both were drawing slips, fixed in the script.

On the way to a clean DRC: PMOS 0.6 um apart broke pSD.b, so devices sit 0.7 um apart. The ties' nBuLay of the `vdd` and `tp` wells broke NBL.c and NBL.d, so wells of different nets are 3 um apart. Two 0.38 um via pads on a 0.3 um track left M2.b notches, so pads keep to the track's width. Short stubs broke M2.d and M4.d, so tracks are at least 0.6 um long, and halving put track ends off the 10 nm grid.

The first drawn line reached only 52.3 MHz at tt against 75.8 MHz on the schematic (bench `line` on the drawn line). `st` carried 11.6 fF of wiring, 4.5 fF of it to `rs`, which swings against `st` and so counts about twice, because their tracks were neighbours in all three channels and their risers ran side by side. Moving `st`'s tracks next to quiet nets and the risers beside their devices gave 6.7 fF and 62.5 MHz, and the input switches against the outer channels with `rs` kept away from `st` and `out` gave 5.8 fF and 66.2 MHz.

With the bias bus at 0.6 um pitch, adjacent tracks ran together for up to 400 um and coupled `gv` to `gf` by 29 fF, `va` to `vs` by 50 fF and `vbn` to `vbx` by 75 fF. The bus went to 1.2 um pitch, with `vdd` between `vbn` and `vbx`, which took these to 12, 28 and 19 fF.

Even at 5.8 fF on `st`, the drawn line at slow reached 50.003 MHz against the 50 MHz row, because the restoring nodes gained 5.6 to 9.6 fF each and the unstarved delay is a larger share of D at the top of a band. Taking the stage capacitor from 3.5 to 2.9 um and the pump-current device from 3.3 to 3.7 um re-centred the range, but with the macro on the extracted line `model_agreement` at fast read 23.8 % against 20 % (clean-clone CI run of 06ee995), so both stay at the schematic's sizes for now (see the design's Layout section).

The drawn line's own configuration first ran bench `line` at tt, slow and fast only, where slow passed by 3 kHz, so nothing ran it at slow process, -40 C, 1.14 V, the crossing that the macro's `range_high_cold` holds on the schematic, and the documents called the drawn line signed off. There band 3 reaches 47.77 MHz at `v_hi` (bench `line` on the extracted line), because of the drawn wiring. The locked row `drawn_range_high_cold` now runs that crossing and stays listed until the line is re-centred (`layout_macro`). The same reading found that the model carries the PFD and pump deck's gain from the 50 MHz lock point to every band and `vctrl`, while the deck reads 1.20 times the DC currents' gain at band 3's `v_lo` at fast against 1.08 at the lock point. With the gain taken at that end the drawn line's bandwidth there reads about 10.9 % of fref against fref/10, and the schematic's 8.8 % against 7.5 % as carried (hand runs at fast). The model still carries the one ratio, and a deck at each band end is not built.

The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder, so two layout runs at once could read each other's. `layout/line.py` gives each run its own folder.

Bench `model`'s running line at slow stopped on the drawn line with its time step too small at a reference fall (trouble at the pump-current sink's branch), at both pump-current sizes tried. The same deck run by hand with the truncation error tolerance at 1 under trapezoidal integration, and with gear, both finished, with arrivals 28 ps apart. `weave/spice.py` now runs a transient that stops that way once more with `trtol=1`, keeping the first log as `NAME.stuck.log`.

During that attempt, XK at 3.5 um in place of 3.7 um gave a bandwidth of 2.99 to 8.78 % of fref at fast against 3.21 to 9.41 % (bench `model` at fast on the drawn line). By the line's loop gains the smallest bandwidth at slow would then fall to about 2.65 %, so 3.7 um was kept, with the fast corner's top nearest its row.

