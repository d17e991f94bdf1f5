Design review findings
======================

The plan was reviewed twice before design work. The first review worked concrete cases through the plan by hand (R1 to R12), and the second added three cases (S1 to S3). Every serious finding has a test or a run here, or a pending row where it belongs to a part not built yet. The state column says what the current tree runs.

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
     - ``make line_tuning`` measures span and loop gain per band at typical (run). Bench ``loop`` measures a at lock and compares settling with the model (run at every corner). The 35 MHz loop is ``make loop-35mhz``, recorded in the README. Line bench at every corner and the model's bandwidth rows are pending.
   * - R2
     - A long DN pulse at the fast corner starves the line, ph0 stops, every ph0-clocked flag freezes and TRACK has no exit.
     - serious
     - Fixed line current that runs at vctrl = 0, a pump clamp above v_lo - 50 mV, satcmp clocked by ref_clk, a ph0 freshness toggle and a 64-cycle TRACK time-out.
     - ``make cp_clamp`` holds DN on (run at typical): the clamp catches ``vctrl`` after a 78 mV dip under its threshold and settles within 19 mV of it, which stands as an open budget item. satcmp is clocked by ref_clk in the netlist. The logic cases (stopped reference, missing edge, 50 to 25 MHz step) and the model's lock-from-reset sweep are pending with the logic and the model.
   * - R3
     - A lock a few mV under v_hi plus comparator offset steps the band past 3, sets cal_fail and restarts the search forever.
     - serious
     - A band step needs a saturation flag together with the sampler's verdict for 4 captures, vpre 50 mV under v_hi, flags ignored for two captures after PRESET, range designed with thresholds 30 mV inward.
     - Thresholds and vpre are measured by ``make satcmp_levels`` (run at typical). The lock-time row with thresholds moved by 15 mV and the band-edge logic case are pending with the model and the logic.
   * - R4
     - ``out_en`` followed LOCKED, so the loop bench's own 0.5 ns phase step would stop clk_out for about 16 cycles.
     - serious
     - ``out_en`` rises at first lock and stays high until PRESET; LOCKED is left only after 16 captures outside the window or 2 of ``long``.
     - Bench ``loop`` keeps ``out_en`` high through its phase step and measures clk_out after it (run). The logic-bench phase-step case is pending with the logic.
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
     - The model's harmonic sweep is pending with the model.
   * - S1
     - Neither the loop's lock figure nor any row looks at the sampler, so a sampler whose setup time leaves ``late`` high at perfect lock would never let the logic declare lock.
     - serious
     - ``loop.locked`` also needs ``early`` and ``late`` low over the last 10 cycles. Both sampler thresholds are measured on transistors so the model can take them.
     - Bench ``loop`` requires both flags low (run; both stayed low at every corner). ``make sampler_window`` prints both thresholds (run at typical, slow and fast). Passing them to the model is pending with the model.
   * - S2
     - With one hold pin fed by ``pfd_hold`` alone, D = 1.6T paired fb-first balances a 0.4T down pulse against the 0.4T forced up pulse and sticks.
     - serious
     - The PFD has two hold inputs, ``hold`` and ``long``, ORed inside, and both release at the next ph8 rise.
     - ``make pfd_reset`` checks the release for both inputs (run at typical). The window bench with ``pfd``, ``cp`` and ``loopcap`` in it, started fb-first and requiring vctrl to rise at 1.6T and 2.0T, is pending with the window bench.
   * - S3
     - Settling time read as the time to stay within 10 % of the step hardly depends on loop gain, so a = 0.15 and a = 0.45 can read as equal.
     - serious
     - Settling time is the decay time constant fitted to the ph24 errors from the second comparison after the step onward, in both the transistors and the model.
     - Bench ``loop`` fits the constant and compares it with -1/ln(1 - a) from the measured a (run; met at tt and slow, missed at fast because the baseline before the step had not settled, which is pending). The fit is tested in ``tests/test_waves.py``.
