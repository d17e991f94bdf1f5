Design review findings
======================

The plan was reviewed twice before design work. The first review worked concrete cases through the plan by hand (R1 to R12), and the second added three cases (S1 to S3). The first closed loop was then reviewed from its netlists, benches and waveforms (T1 to T10), the landing of the logic, model and corners from its netlists, benches, documents and CI reports (U1 to U11), the plan as revised after that review once more by hand (V1 to V4), and the landing of the rebuilt line from its netlists, run folders and a clean-clone CI run (W1 to W5). Every serious finding has a test or a run here, or a pending row where it belongs to a part not built yet. The state column says what the current tree runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, state now
   * - R1
     - A plain NMOS V-to-I spans 6 to 13:1 across the saturation window, so with a fixed pump current the loop gain runs from 0.28 to over 2 and a 35 MHz lock at typical diverges.
     - serious
     - Replica bias of a fixed current plus an rppd-degenerated V-to-I, bands of 1.7 to 2:1, pump current taken from the line current, bandwidth from the exact sampled response.
     - Bench ``line`` measures span, coverage and a at both ends of every band at every corner (run). Bench ``model`` holds the bandwidth rows at both ends of every band (run; missed at slow at the top of band 3, listed). Bench ``loop`` measures a at lock (run at every corner). The 35 MHz loop (``make loop-35mhz``) was recorded with the first line and is not rerun on this one.
   * - R2
     - A long DN pulse at the fast corner starves the line, ph0 stops, every ph0-clocked flag freezes and TRACK has no exit.
     - serious
     - Fixed line current that runs at vctrl = 0, a pump clamp above v_lo - 50 mV, satcmp clocked by ref_clk, a ph0 freshness toggle and a 64-cycle TRACK time-out.
     - ``make cp_clamp`` holds DN on (run at typical): the clamp catches ``vctrl`` after a 78 mV dip under its threshold and settles within 19 mV of it, which stands as an open budget item. satcmp is clocked by ref_clk in the netlist. Bench ``logic`` runs a stopped reference, one missing edge and a 50 to 25 MHz step around the model (run, all pass). Bench ``model`` runs lock from reset with the RTL from 25 to 50 MHz at every corner (run, 92 to 110 cycles). The transistor run from PRESET at 25 MHz at fast is pending.
   * - R3
     - A lock a few mV under v_hi plus comparator offset steps the band past 3, sets cal_fail and restarts the search forever.
     - serious
     - A band step needs a saturation flag together with the sampler's verdict for 4 captures, and 32 for a step past band 0 or band 3, vpre 50 mV under v_hi, flags ignored for two captures after PRESET, range designed with thresholds 30 mV inward.
     - Thresholds and vpre are measured by ``make satcmp_levels`` (run at typical). Bench ``model`` moves the thresholds by 15 mV in its lock-time sweep (run, met at every corner). Bench ``logic`` has a band-edge case for each sign of a 10 mV offset, at the top of band 3 and at the bottom of band 0 (16.6 MHz at tt, under the range). Both pass since a step past an outer band waits 32 captures (run on the model fitted at tt); with 4 captures the band-0 case stepped past band 0 and set ``cal_fail``.
   * - R4
     - ``out_en`` followed LOCKED, so the loop bench's own 0.5 ns phase step would stop clk_out for about 16 cycles.
     - serious
     - ``out_en`` rises at first lock and stays high until PRESET; LOCKED is left only after 16 captures outside the window or 2 of ``long``.
     - Bench ``loop`` keeps ``out_en`` high through its phase step and counts 12 clk_out rises in every cycle (run). Bench ``logic`` has a 0.5 ns phase-step case that must keep ``out_en`` high (run, passes).
   * - R5
     - Short starving devices give 3.9 % stage-current sigma, so 3.5 sigma spacing error is 14 % against 8 %.
     - serious
     - Starving devices 2 to 3 um long and 4 to 6 um wide, a replica of 150 uA or more, restoring NMOS of 0.5 um2 or more.
     - Sizes are in the line netlist. The mismatch bench's duty and spacing rows (30 samples, and nominal at every corner) are pending.
   * - R6
     - The transistor loop costs 22 to 36 minutes a corner, and the serial chain of benches was an hour.
     - serious
     - The loop bench measures only what its start and comparison need, runs about 40 cycles and records its CPU time.
     - Bench ``loop`` prints its CPU time, and the README records it with CI's wall time (run).
   * - R7
     - A level ``force`` gave the pump no defined width.
     - minor
     - ``fwin`` is ``long`` and ``en`` gated to ph0..ph6 inside hlock; the PFD is held by the registered ``long``.
     - ``make hlock_window`` prints the forced pump width (run at typical).
   * - R8
     - One inverter after the combiner made clk_out rise on reset taps.
     - minor
     - A non-inverting output buffer.
     - ``make mult_pulses`` and bench ``loop`` measure clk_out rising edges on the set-tap grid (run).
   * - R9
     - A 350 ps reset delay with 5 % mismatch gives 17.5 ps static error and the jitter budget overflows.
     - minor
     - Reset delay at most 250 ps at slow, pump matched within 3 %.
     - ``make pfd_reset`` and ``make cp_currents`` (run at typical). DJ of bench ``loop`` at slow is in CI.
   * - R10
     - 15 ps set/reset skew used 1.8 % of a spacing.
     - minor
     - Skew at most 8 ps.
     - ``make mult_pulses`` prints the skew (run at typical). The nominal duty and spacing rows at every corner are pending with the mismatch bench.
   * - R11
     - An asynchronous reset dropped ``out_en`` mid-pulse and cut a runt.
     - minor
     - ``out_en`` gates set pulses only.
     - ``make mult_outen`` drops ``out_en`` while clk_out is high (run at typical).
   * - R12
     - Wide bands let D reach 4T, where ``long`` aliases and a x3 output passes every lock test.
     - minor
     - Bands of at most 2:1 keep D under 3T during a search. The datasheet says that a band override can still reach it.
     - Bench ``model`` runs 1,600 starts up to 2.2 periods in every band at every corner (run, no false lock).
   * - S1
     - Neither the loop's lock figure nor any row looks at the sampler, so a sampler whose setup time leaves ``late`` high at perfect lock would never let the logic declare lock.
     - serious
     - ``loop.locked`` also needs ``early`` and ``late`` low over the last 10 cycles. Both sampler thresholds are measured on transistors so the model can take them.
     - Bench ``loop`` requires both flags low (run; both stayed low at every corner). ``make sampler_window`` prints both thresholds (run at typical, slow and fast). Bench ``model`` measures both thresholds at its corner and the model uses them (run).
   * - S2
     - With one hold pin fed by ``pfd_hold`` alone, D = 1.6T paired fb-first balances a 0.4T down pulse against the 0.4T forced up pulse and sticks.
     - serious
     - The PFD has two hold inputs, ``hold`` and ``long``, ORed inside, and both release at the next ph8 rise.
     - ``make pfd_reset`` checks the release for both inputs (run at typical). Bench ``window`` runs ``dll_loop`` with the PFD started fb-first at 1.6T and reads ``vctrl`` rising at 1.6T and 2.0T (run at every corner, met). At 2.0T a ph8 release always pairs ref-first, so the 1.6T case carries the fb-first start.
   * - S3
     - Settling time read as the time to stay within 10 % of the step hardly depends on loop gain, so a = 0.15 and a = 0.45 can read as equal.
     - serious
     - Settling time is the decay time constant fitted to the ph24 errors after the step, in both the transistors and the model. The fit starts at the last error within 10 % of the largest after the step comparison, which is the first one in a loop without lag.
     - Bench ``loop`` fits the constant after the step in the transistor run and in the sampled model with the line's bias lag and the PFD and pump gains measured at the same corner, started from the same first error (run at every corner; see the README for the figures and ``signoff/pending`` for the miss). The fit is tested in ``tests/test_waves.py`` and the lagged model in ``tests/test_predict.py``.
   * - T1
     - At slow with ``vctrl`` at v_hi the V-to-I device leaves saturation above 0.615 V, gm/I falls 2.1:1 inside a band and a at the top of band 3 is about 0.104.
     - serious
     - Band-mirror unit 16u/0.5u, which lowers the core diode's VSG, so the V-to-I stays saturated up to v_hi with at least 38 mV of margin at every corner and crossing (DC sweeps).
     - Bench ``model`` prints the bandwidth at both ends of every band (run at every corner). On the first line with a cap_cmim loop capacitor the top of band 3 gave 2.23 % at slow (a about 0.13). The line rebuilt with the threshold-free bias keeps a inside its window with the loop capacitor as one cap_cmim (``cells/loopcap.spice``, review U2), and the row is met at every corner: 2.83 to 8.59 % of fref over the corners in the CI run of 89f050e. Bench ``line`` prints a at both ends of every band.
   * - T2
     - Unequal tap loads (ph0 26.1 fF, other taps 6 fF) skew the x12 edges; the rise from ph2 sat 30 ps early at tt, most of the 45.9 ps of DJ.
     - serious
     - Dummy gates and a cap_cmim inside ``line`` bring every ``ph`` output to the ph0 load, and an extra stage drives stage 0 so that it sees a starved edge like every other stage.
     - ``make line_taps`` prints the spread of the 24 tap spacings under the real loads: 10.6 ps (1.08 %) at tt and 12.1 ps at slow (run). Bench ``loop`` prints DJ at every corner (run, see README).
   * - T3
     - The clamp's off leakage into ``vctrl`` (2.8 to 4.1 nA at slow, 14 to 18 nA at fast process, 1.14 V, 125 C) turns into up to 51 ps of static phase at 25 MHz, and ``vclamp`` sat only 47.5 mV under v_lo.
     - serious
     - A series NMOS that turns off with the clamp, the up switches in their own well, and a 48-unit ladder with ``vclamp`` at 13/48 vdd, 71 mV under v_lo at 1.14 V.
     - ``make cp_currents`` prints the clamp's off leakage (under 0.04 nA at every corner and both crossings) and the whole pump's quiescent current (at most 1.40 nA at slow and 1.82 nA at fast process, 1.14 V, 125 C); run by hand. Bench ``model`` measures the pump's leakage at its corner. The crossing runs at 25 MHz are pending.
   * - T4
     - The loop bench's coarse step carried about 20 ps of phase error.
     - serious
     - A 20 ps maximum step throughout both runs of bench ``loop``, and ``make loop-halfstep`` (bench ``loop_halfstep``) reruns the whole bench at half the step and compares the errors. A 5 ps step around every comparison, forced by source breakpoints, was tried and dropped, since it doubled the time points and brought the errors no closer to a 10 ps run.
     - Run once at tt outside CI, the whole bench at 20, 10 and 5 ps, each from its own lock point. The settling run is converged at 20 ps: its settled errors move by 0.46 ps at 10 ps, while its deck rerun at 30 and 40 ps moved them by 22 and 15 ps. The transistor run is not: against the 5 ps run its errors move by up to 17 ps before the step and 3.9 ps after it at 20 ps, and by 4.4 and 1.8 ps at 10 ps, and DJ reads 39.4, 32.8 and 30.0 ps. A 10 ps transistor run takes about 1.8 times the CPU of the 20 ps one, which the bench's CPU target and the CI time do not allow, so the miss is listed in ``signoff/pending``. On the rebuilt line at tt, without the breakpoint windows, the errors after the phase step moved by up to 9.5 ps between 20 and 10 ps (hand runs of the CI deck of 0c7a30d).
   * - T5
     - A 2 mV square wave on ``vctrl`` each reference cycle, present while the PFD is held.
     - serious
     - Removing one block at a time from a held loop showed that the comparators' input devices took about 7.5 fC from ``vctrl`` at each ``ref_clk`` edge. Continuous preamps now sit between ``vctrl`` and the latches.
     - Bench ``vctrl_ripple`` (held loop): 2.08 mV before, 0.21 mV at tt and 0.17 mV at slow after. Bench ``loop`` prints the ripple within a locked cycle of the transistor run: 0.64 mV at tt, 0.78 at slow and 0.72 at fast with the cap_cmim loop capacitor (CI run of 89f050e). The spikes of 3.6 to 4.8 mV seen with the earlier thick-oxide capacitor went with it.
   * - T6
     - ``weave/spice.py`` had no tests, seven of its mutations passed every test, and the loop figures were untested.
     - serious
     - Tests with known answers, both orders of a worst, and garbled input for every measurement that decides a row.
     - The test suite (``make test``). The mutation pass over ``weave/`` is recorded in the README.
   * - T7
     - The line ate the reference's high pulse: fall over rise delay of 0.51 to 0.81, and at fast process, 1.14 V, 125 C ph23 and ph24 never rose.
     - serious
     - Each stage is two inverting halves, a starved inverter and two restoring inverters each, so every edge meets one N-limited and one P-limited starved transition.
     - Row ``line_high_time`` of the project's configuration, bench ``line``: ph24 high for 50.3 % (tt), 49.7 % (slow) and 50.0 % (fast) of the period at worst in the CI run; run once at fast process, 1.14 V, 125 C (48.2 %) and slow process, 1.14 V, -40 C (49.9 %).
   * - T8
     - Four PRESET cycles left ``vctrl`` about 50 mV under ``vpre``.
     - minor
     - PRESET lasts ``PRESET_CYCLES`` = 12, from the measured settling at slow (136 ns from 0.35 V, 7 cycles at 50 MHz) with the new ladder's lower source resistance.
     - Bench ``vctrl_ripple`` prints the settling time, and the settling run of bench ``loop`` starts from reset through PRESET (run at every corner).
   * - T9
     - README figures from earlier revisions or with misses not written as misses.
     - minor
     - Every figure names its run on this tree, and misses are written as misses.
     - The README's results table.
   * - T10
     - The crossings and the transistor run from PRESET at 25 MHz at fast were promised but neither built nor listed.
     - minor
     - Listed until they run.
     - ``signoff/pending``. The line bench was run once at both crossings: fast process, 1.14 V, 125 C misses ``range_low`` (30.6 MHz) and slow process, 1.14 V, -40 C misses ``range_high`` (35.5 MHz), listed. The transistor run from PRESET at 25 MHz at fast was started once and stopped at bench ``loop``'s 35-minute limit. ``make loop-full`` now runs it as bench ``loop_full``, which no row uses and which allows 300 minutes; it has not been run again, so it stays listed.
   * - U1
     - The line missed 25 to 50 MHz at the crossings (30.5 and 32.3 MHz at its slowest at fast process, 125 C; 35.5 MHz at its fastest at slow process, -40 C, 1.14 V), because its bias was set by device thresholds and the supply, and bench ``line`` did not run at slow process, -40 C.
     - serious
     - A bias of rppd currents set from fractions of vdd by amplifier loops, a stage whose starved node is mostly cap_cmim, bands re-centred, and ``.option noopiter`` with new nodesets for the cold operating point.
     - Locked rows ``range_low_hot``, ``range_high_cold``, ``band_overlap_hot``, ``band_overlap_cold`` and ``high_time_hot`` run bench ``line`` at the crossings in CI. Met at every corner and crossing in the CI run of 0c7a30d: lowest frequency 11.8 to 21.1 MHz, highest 55.0 to 101.4 MHz, overlap 18.3 % or more, ph24 high 49.2 % or more, and the delay spread S 1.83:1 at a fixed band and vctrl/vdd. With both thresholds 30 mV inward the overlap is 7.4 to 11.4 % (listed).
   * - U2
     - The loop capacitor was two thick-oxide PMOS devices, not one of the specification's devices.
     - serious
     - One cap_cmim of 52 x 52 um, with the loop gain a ratio of like devices through the cap_cmim stage node.
     - Every cell uses sg13_lv_nmos, sg13_lv_pmos, rsil, rppd and cap_cmim only. The bandwidth rows of bench ``model``. One cap_cmim (4.06 pF at tt). Bench ``model`` reads 2.83 to 8.57 % of fref at every corner (CI run of 0c7a30d).
   * - U3
     - The bias lagged ``vctrl`` by 8 to 16 ns, so the loop was second order and the fitted decay moved 20 to 40 % with a few ps.
     - serious
     - Three amplifier loops hold the bias nodes from vdd and drive the band legs' gates directly, so only the ``vbn`` and ``vbp`` diodes remain in the path.
     - Project row ``bias_lag`` on ``loop.bias_lag_ns`` (at most 2.5 ns), now read edge by edge so that an overshoot counts as lag, with a 2 % misfit bound that fails the bench. With ``vbp`` fed from its own legs beside ``vbn``, bench ``loop`` reads 0.90 ns at tt, 2.42 ns at slow and 0.96 ns at fast (CI run of 89f050e). At 25 MHz the earlier fit read 3.59 ns at fast in band 0 (listed, not read again).
   * - U4
     - The rows and the comparison used two different models, one without the lag and with DC pump currents.
     - serious
     - One model in ``weave/model.py`` with the measured lag, the PFD and pump gains and balance, and the rising-edge sampler; bench ``loop`` fits it from its own decks and compares it through the rms difference of the settling sequences.
     - Bench ``model`` rows and ``model_agreement``. Built. The harmonic, bandwidth and jitter rows are met at every corner (CI run of 89f050e). ``lock_time`` is met at tt (114 cycles) and slow (110) and misses at fast, because the pump's balance of -20.8 ps lies outside the sampler's -17.1 ps threshold; the balance is the pump's own fixed charge per comparison (listed). ``model_agreement`` is met at 18.9 % at tt, 8.7 % at slow and 18.5 % at fast (CI run of 89f050e), once the model carries the line's spacing gain, the faster run of an edge launched after a longer gap, which the running line measures. The logic bench passes its cases on the fit regenerated at tt.
   * - U5
     - Most of the code that assembles a row's figure had no test (18 mutants of a copy survived).
     - serious
     - Every figure that decides a row is assembled by a small function with a known-answer test, with unequal values in both orders where a worst is picked and garbled input that must fail; bench loop's settling agreement and bias figures moved into ``settling_figures`` and ``bias_figures``, and ``model.rms_jitter`` refuses a spectrum holding a nan.
     - The test suite and ``scripts/mutate_rows.py`` (33 written mutants of the row code, all caught). ``scripts/mutate.py`` was rerun over ``loop_bench``, ``model_bench``, ``mismatch`` and part of ``model``, with the survivors in row code killed by new tests; the other modules were not rerun, and two ``loop_bench`` survivors and ``model``'s unsorted survivors are listed.
   * - U6
     - A reference that stops and restarts can leave the PFD paired the wrong way.
     - serious
     - In TRACK, ``sat_hi`` with ``early``, or ``sat_lo`` with ``late``, for 4 captures with ``long`` low sends ``dll_ctrl`` to PRESET in the same band with ``cal_fail`` unchanged. The harmonic sweep runs the same decisions through ``weave/sequencer.py`` and starts from both pairings of a free PFD.
     - Bench ``logic`` cases ``restart_at_low_rail``, ``restart_at_high_rail``, ``mispaired_at_low_rail`` and ``pairing_counts`` (24 cases, 0 failed checks, model fitted at tt), and bench ``model``'s 2,400 starts a corner, held, fb-first and ref-first, with no false start at tt, slow or fast (sweep run by hand on the fits of the CI run of 58b1872). In the model a stopped reference leaves DN on, so the restart itself pairs correctly, and the two wrong pairings are set up by hand in their cases.
   * - U7
     - Static phase over its share: 331 ps of PFD reset and 3.40 % pump mismatch at slow.
     - minor
     - A wider clear path in the PFD, and a stronger replica trim and wider NMOS mirror in the pump.
     - ``make pfd_reset``: 160, 221 and 119 ps at tt, slow and fast, 213 and 151 ps at the cold and hot crossings. ``make cp_currents``: mismatch within 1.15 % at every corner and crossing, idle current under 0.85 nA. The idle buffer still reads 12.7 mV at slow and 16.9 mV at the hot crossing against 10 mV (listed). The PFD and pump deck at the lock points shows a balance of +0.7 to -76 ps that follows the pump current, a fixed charge per comparison from the steering switches (listed with three attempts).
   * - U8
     - ``PRESET_CYCLES`` came from a run with an earlier loop capacitor, and the clamp's dip at slow process, -40 C reaches about 0.2 V.
     - minor
     - ``PRESET_CYCLES`` = 16 from the worst start with the cap_cmim loop capacitor.
     - ``make cp_clamp`` at every corner and both crossings (lowest 0.191 V at the cold crossing), and the preset run of bench ``vctrl_ripple``'s decks from that dip: 259 ns to within 10 mV of ``vpre``. Bench ``vctrl_ripple`` itself stops at the cold crossing, because its lock point at 50 MHz is outside the old line's range there; it was not rerun on the new line at that crossing.
   * - U9
     - The README quoted 40 minutes as the CI aim, and the harmonic sweep's start states were not stated.
     - minor
     - The README quotes the specification's 30 minutes and gives the start states as they are.
     - The README and ``doc/design.md`` (Model).
   * - U10
     - ``make test`` failed on a fresh machine, and the README named neither ``$PDK_ROOT`` nor the wall time.
     - minor
     - The README opens with the two commands (``bash .ci/run`` and ``make setup test``) and what they need.
     - The README.
   * - U11
     - CI failed on a host twice as slow: benches ``window``, ``model`` and ``loop`` passed their time-outs.
     - serious
     - Time-outs of about three times each bench's loaded wall time; CPU figures printed by every bench.
     - ``.ci/run`` on a clean clone, with every bench's CPU printed. In the CI runs of 0c7a30d and 89f050e no bench passed its time-out, and the loop's two ngspice runs allow about three times their wall time too. CPU stays far over the 10,000 s aimed at (about 22,800 s in the run of 89f050e, listed).
   * - V1
     - An NMOS follower cannot hold the V-to-I's resistor at ``vctrl`` at slow process, -40 C.
     - serious
     - The ``vctrl`` end of R_V is held by a PMOS sourcing from vdd with an amplifier, and no node is held by a regulated NMOS.
     - Rows ``range_high_cold`` and ``band_overlap_cold``; bench ``line`` prints the V-to-I's slope at v_hi + 30 mV over the slope below v_hi (1.02 to 1.07 at every corner and crossing).
   * - V2
     - Level samples of ph24 alias with the reference duty, and the wrong-pairing rule could loop.
     - serious
     - The sampler decides on rising edges (a latch set by ph12 and cleared by ph24, sampled at ph0 - delta and ph0 + delta), and the model decides it the same way. ``long`` goes ahead of the wrong-pairing rule, and the band's 64-cycle count runs from its first entry, so that rule's PRESET never restarts it.
     - ``make sampler_window``: 18 duty and delay cases right at every corner and both crossings. Bench ``logic``: 25 MHz with a 40 % duty reference on the fast fit locks, 120 MHz ends in ``cal_fail`` and locks once the reference is back, and ``pairing_counts`` shows a band that keeps re-presetting leaving after exactly 64 TRACK cycles. 15 MHz at typical locks at D = T in band 0, whose low clamp reaches 13.5 MHz, rather than ending in ``cal_fail``; that check stands as a known miss (listed).
   * - V3
     - Four bands of 1.6:1 could not hold the plan's margin.
     - minor
     - Bands of 1.7 to 1.8:1 with a band ratio near 1.45.
     - Bench ``line``: spans 1.66 to 1.80 at tt, 1.55 to 1.76 at slow (band 3 listed) and 1.71 to 1.83 at fast, inward range 12.7 to 98.5 MHz over the corners and crossings (CI run of 0c7a30d).
   * - V4
     - The CI estimate left out the converged step and the faults check.
     - minor
     - The README gives CI's CPU with the faults check and an estimate for a host twice as slow and for 2 cores.
     - ``.ci/run`` on a clean clone. The CI run of 89f050e took 3,448 s on 8 cores and about 22,800 s of CPU with the faults check (3,985 s and 24,200 s for 0c7a30d), and the README gives the estimate for a slower host (listed).
   * - W1
     - The sampler's window was fixed in picoseconds (a difference of gate delays, -17.1/+17.0 ps at fast) while the pump's balance grows as T (-20.6 ps at fast, 50 MHz, -76 ps at fast, 25 MHz), so ``early`` stayed high at lock and ``lock_time`` read 400 cycles at fast.
     - serious
     - Delta from inverters starved by half the pump's current, copied from ``icp`` (a new ``sampler`` input) through two units of the pump's diode, with 5.4 and 3.6 fF of cap_cmim on the slow and fast starved nodes, so the window is a share of T (-0.34 to -0.43 % early, +0.29 to +0.42 % late). The model takes each threshold as a straight line in D. The pump's balance stays a budget item.
     - Row ``lock_time`` at every corner (bench ``model``: 107, 106 and 129 cycles at tt, slow and fast, run by hand on the schematic); bench ``model`` prints both thresholds and the balance at its 50 and 25 MHz lock points, and ``make sampler_window`` the same at the crossings (run once at each). The early margin at fast process, 125 C, 1.26 V, 25 MHz is 20.0 ps (thin, listed).
   * - W2
     - The relock at fast read no relock in 600 cycles and one false lock after the 30 to 48 MHz step.
     - serious
     - None needed beyond W1: with the old window put back into the new fast fit, the loop never locked at 30 MHz before the step (``early`` stuck high), and the relock figures count a run without a first lock as a false lock. Nothing ended harmonic. The cause is in the design failures.
     - Row ``relock_harmonic_stretch``: 0 at tt, slow and fast, relock in 60, 71 and 39 cycles (bench ``model``, run by hand).
   * - W3
     - Nothing bounded ``vctrl`` above v_hi, so a reference just above band 3's range could lock there with the flags of a lock 10 mV under v_hi, and the logic case ``above_range`` passed only because the fit drew the line above v_hi as one segment.
     - serious
     - A high clamp in ``cp``, the low clamp's mirror image, at ``vclamph`` (32/48 of vdd from the ``satcmp`` ladder, about 50 mV over v_hi). The model holds ``vctrl`` under it, and its fit takes line points at v_hi + 30 mV, ``vclamph`` + 10 mV and half way from there to vdd.
     - ``make cp_clamp`` holds UP and ``fwin`` on at every corner and both crossings (within 3.3 mV of ``vclamph`` at 50 uA); ``make cp_currents`` gives the idle current into ``vctrl`` with both clamps (0.88 nA at most, fast process, 125 C). Bench ``logic``: ``above_range`` ends in ``cal_fail`` on the regenerated typical fit, and fails three checks on the same fit with the model's clamp taken out (scratch copy, run once).
   * - W4
     - The faults check reran benches ``model`` and ``window`` at every corner (about 4,800 s of CPU), and CI's bench CPU was far over what a 2-core host can finish in 120 minutes.
     - serious
     - Faults ``pump_mirror`` and ``detector_tap`` are caught through project rows on the same figures at typical alone (``bandwidth_high_tt``, ``window_force_1p6_tt``). A mismatch sample starts from the typical lock point instead of searching for it, and every mismatch deck reads the first rise after a half-period fall. The line sweeps of benches ``line`` and ``model`` and the window's delay decks find their operating points by source stepping, and the settling run stops once its eight settled comparisons are in. ``.ci/run`` prints the bench CPU of the spec check, of the faults check and their sum.
     - ``.ci/run`` on a clean clone of 58b1872: 18,369 s of bench CPU and 2,908 s of wall time (22,024 s and 3,549 s before). Both stay open in ``signoff/pending`` against 15,000 s and 45 minutes, with three rounds of cuts recorded.
   * - W5
     - Rows T1 and T5 still described a thick-oxide loop capacitor, and ``.ci/run``'s CPU total left the faults check out.
     - minor
     - Both rows restated from the present tree, and the CPU total includes the faults check.
     - Reading this table against ``cells/loopcap.spice`` and ``.ci/run``.
