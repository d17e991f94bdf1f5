# apus-weave

apus-weave is a multiplying-DLL clock generator IP for IHP SG13G2 at 1.2 V. A 25 to 50 MHz reference runs down a 24-stage current-starved line that is locked to one reference period, and a pulse combiner turns the rising edges of the selected taps into a x2, x4, x6 or x12 clock of up to 600 MHz. Two taps of the line feed a harmonic-lock window detector that keeps the loop away from 2T locks and a stuck line minimum, and a band search, lock detection and start-up sequencer in SystemVerilog run the loop from reset.

## Getting started

On a fresh machine with the tools below, two commands do everything:

    bash .ci/run          # installs the Python packages, runs the tests, then signs off every configuration
    make setup test       # installs the Python packages and runs the tests only

They need the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` (ngspice models, OSDI PSP models and the KLayout PCells), ngspice 45, Icarus Verilog 13, Python 3.11, a Python with the `klayout` module in `$PYTHON_EXE` (`make setup` draws the line with it into `build/layout/line.gds`), Magic and netgen for the layout checks, and the sign-off command `signoff`. `.ci/run` stops at once if ngspice, Icarus or signoff is missing. Its wall time on 8 cores is given under CI below (about 48 minutes); the tests alone take a few seconds.

`signoff run signoff/apus_weave.toml` judges every row of the specification on the schematic line, and `signoff run signoff/apus_weave_line.toml` checks the drawn line alone (DRC, LVS, extraction and its two range rows) and ends SIGNOFF OPEN, because the drawn line misses 50 MHz at slow process, -40 C, 1.14 V (see Misses). Only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

```
 ref_in -> refrx -> ref_clk -----------------------------------------------> dll_ctrl (RTL)
                       |            \-> satcmp (vctrl) -> sat_lo, sat_hi ->  |
                       v                                                     | band[1:0] preset pfd_hold
            line: stage 0 .. stage 24 (replica bias, band[1:0]) <- vctrl     | out_en set_en/rst_en[23:0]
                       | ph0 .. ph24           I_cp = k*I_line  |    ^       |
     ph0,ph24 -> pfd -> up/dn -----------------------------> cp -+----+-- loopcap (cap_cmim)
     ph0,ph6,ph8,ph16,ph23 -> hlock -> long, inper, fwin -> cp, pfd hold
     ph0,ph12,ph24 -> sampler -> early, late ----------------------------> dll_ctrl
     ph0 .. ph23 -> mult (24 pulse generators, combiner, keeper, buffer) -> clk_out
```

Every analog block is a transistor netlist in `cells/` on sg13_lv_nmos, sg13_lv_pmos, rsil, rppd and cap_cmim only, and `cells/dll_core.spice` wires them with estimated wire loads. The line with its bias is drawn by `layout/line.py` (520.78 x 171.69 um, 89,413 um2, `doc/line_layout.png`) and checked on its own configuration, while the macro's benches still simulate its schematic. As drawn it fails two rows that the schematic meets: 50 MHz at slow process, -40 C, 1.14 V, and, with the pump's gain taken at band 3's `v_lo`, fref/10 at fast at that end (see Misses). `doc/port_note.md` justifies each change from the 0.18 um original by a short simulation. The control logic is `rtl/dll_ctrl.sv` and the phase-domain model `weave/model.py`. The design is described in `doc/design.md`, the review findings and their tests in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`. The plots `doc/tuning_curves.png`, `doc/lock_transient.png` and `doc/phase_noise.png` were made by `scripts/plots.py` from runs of the earlier line and are not redrawn for the rebuilt one yet.

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads) or from the phase-domain model fitted to schematic blocks at that corner, as its run says. "CI run" is the run of `.ci/run` on a clean clone of 58b1872 described under CI, from which every figure in this table comes.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 at v_lo | 16.4 MHz | 13.7 | 20.1 | 25 MHz or less | bench `line` |
| highest frequency, band 3 at v_hi | 75.8 MHz | 58.2 | 97.7 | 50 MHz or more | bench `line` |
| smallest band overlap | 20.8 % | 18.3 | 22.7 | 10 % | bench `line` |
| smallest band overlap, both thresholds 30 mV inward | 9.5 % | 7.4 (miss) | 11.4 | 10 % | bench `line` |
| ph24 high time, 50 % reference, worst band end | 49.2 % | 49.4 | 49.7 | 40 % (project row) | bench `line` |
| line power with its bias, worst band end | 3.33 mW | 2.57 | 4.33 | 3.5 mW at tt (budget) | bench `line` |
| detector with tap 23 at 0.9T / 1.1T | free / free | free / free | free / free | free | bench `window` |
| detector with tap 23 at 1.6T / 2.0T | shorter / shorter | shorter / shorter | shorter / shorter | forced shorter | bench `window` |
| harmonic or stuck locks of 2,400 starts | 0 | 0 | 0 | 0 | bench `model` |
| loop bandwidth, both ends of every band, with the pump's gain of the 50 MHz lock point | 3.11 to 7.96 % of fref | 2.80 to 7.41 | 3.22 to 8.54 | 2.5 to 10 % | bench `model` |
| lock from reset, 25 to 50 MHz, thresholds +-15 mV | 107 cycles | 106 | 128 | 200 | bench `model`, RTL in Icarus |
| random jitter, x12, 10 kHz to 25 MHz (estimate) | 3.16 ps rms | 3.22 | 3.35 | 15 ps at slow | bench `model` |
| relock, 30 to 48 MHz step (stretch) | 61 cycles, no false lock | 71, none | 38, none | 300 | bench `model`, RTL in Icarus |
| sampler window at the 50 MHz lock point, early / late | -77.3 / +69.5 ps | -74.2 / +66.4 | -85.2 / +57.0 | within 0.5 % of T (100 ps) | bench `model`, threshold deck |
| pump balance and its margin inside the window, 50 / 25 MHz | +1.6 / -37.8 ps, margin 67.9 / 119.2 | +17.5 / -4.4, 48.9 / 158.3 | -20.6 / -75.5, 64.6 / 76.8 | | bench `model`, PFD and pump deck |
| closed loop locked | 1 | 1 | 1 | 1 | bench `loop`, both runs |
| deterministic jitter, x12 | 18.7 ps p-p | 23.1 | 16.2 | 60 ps | bench `loop`, transistor run |
| power at 50 MHz, x12 | 3.06 mW | 2.91 | 3.45 | 12 mW at tt | bench `loop`, transistor run |
| settling, transistors against model (rms) | 18.9 % | 8.7 | 17.4 | 20 % | bench `loop` |
| largest settling difference over the step | 3.5 % | 2.0 | 3.8 | | bench `loop` |
| mean settling time, transistors / model | 2.60 / 2.47 cycles | 3.25 / 3.10 | 2.12 / 1.81 | | bench `loop` |
| line bias lag at lock, read edge by edge | 0.90 ns | 2.42 | 0.96 | 2.5 ns (project row) | bench `loop`, running line |
| line spacing gain | 9.2 % | 7.9 | 7.9 | | bench `loop`, running line |
| loop gain a at lock, DC currents / PFD and pump deck | 0.203 / 0.226 | 0.207 / 0.230 | 0.277 / 0.296 | 0.145 to 0.456 | bench `loop` |
| pump balance error in the PFD and pump deck | 1.4 ps | 17.5 | -20.8 | | bench `loop` |
| static phase error, transistor run | 3.2 ps | 5.9 | -3.2 | | bench `loop` |
| vctrl ripple within a locked cycle | 0.63 mV | 0.78 | 0.68 | | bench `loop`, transistor run |
| lock in the settling run, from reset | cycle 50 | 50 | 54 | | bench `loop`, settling run |
| x12 duty error, nominal / worst of 30 samples | 0.50 % / 1.72 % | 0.75 | 0.43 | 4 % | bench `mismatch` |
| x12 spacing error, nominal / worst of 30 samples | 1.13 % / 3.95 % | 1.64 | 1.06 | 8 % | bench `mismatch` |
| logic bench | 24 cases, 0 failed checks, 1 known miss (listed) | | | 0 failed | bench `logic`, model fitted at tt |
| unknown outputs after reset | 0 | | | 0 | bench `reset` |

Over the 30 mismatch samples at typical the duty error averages 1.04 % (sigma 0.31) and the spacing error 2.79 % (sigma 0.66) (CI run). The samples start from the typical lock point with one Newton step, and every deck now reads the first rise after a half-period fall of the reference, as on a running line. Their worst figures moved from 1.82 and 4.21 % (CI run of 4e78dbe) to 1.72 and 3.95 %, and single samples by up to 0.18 points of duty and 0.40 of spacing. That is about the spread between two runs of the bench whose Newton steps start 0.7 mV apart (up to 0.12 and 0.37 points, see `doc/design.md`). At tt the model's line sweeps moved the lock point by 12 uV when they changed to source stepping, and with it the running line's bias lag in bench `model` (1.92 to 1.87 ns) and the random jitter estimate (3.25 to 3.16 ps), both inside the scatter that their decks show on their own (design failures). The random jitter estimate moved up by 2.5 to 7.8 % when the charge-kick deck was made cheaper, which is about the old deck's own spread over reruns with a shifted timeline (3 % at tt, -2 to +6 % at fast).

The bias lag is read edge by edge on the running line after a 10 mV `vctrl` step: each edge loses its transit after the step less the share of the delay change it sees, and the figure sums those times without their signs. A first-order lag of time constant tau reads tau, and the overshoot at fast counts as lag. The model carries a lag matched to the edge in flight and the measured tail after it, and the bench fails if the edge in flight saw more of the step than any lag allows by over 2 %. The running line also measures the line's spacing gain: an edge launched 0.5 ns late on the one before runs 8 to 10 % of that gap faster through the first half of the line, and the edges after it are on time again. That, not the bias, is why the transistors' first error after the phase step is small, and with it in the model the settling figure fell from 31 to 49 % to the values above.

### Line at the crossings

The line's bias is made of rppd currents set from fractions of vdd, so its delay at a fixed band and vctrl/vdd spreads 1.83:1 over process, supply and temperature (30.4 ns at tt, 37.2 at slow, 24.4 at fast, 42.6 and 23.3 at the cold and hot crossings, band 1 at vctrl = vdd/2), where the first bias spread 3.9:1. Bench `line` runs at the crossings in CI through the locked rows:

| figure | fast, 125 C, 1.14 V | fast, 125 C, 1.26 V | slow, -40 C, 1.14 V | limit |
|---|---|---|---|---|
| lowest frequency | 20.5 MHz | 21.1 | 11.8 | 25 MHz or less |
| highest frequency | 92.1 MHz | 101.4 | 55.0 | 50 MHz or more |
| range with both thresholds 30 mV inward | 21.9 to 89.6 MHz | 22.4 to 98.5 | 12.7 to 53.3 | |
| smallest band overlap | 18.9 % | 20.0 | 22.1 | 10 % |
| smallest band overlap, thresholds 30 mV inward | 7.6 % (miss) | 9.1 (miss) | 9.9 (miss) | 10 % |
| ph24 high time | 49.1 % | 49.6 | 49.5 | 40 % |
| line power, worst band end | 3.48 mW | 4.45 | 2.53 | |

These are from the CI run. The PFD, pump and clamps were run once at the cold and hot crossings at 1.14 V, and the sampler's window at the cold crossing and at both hot ones (block benches below). The window, model and mismatch benches and the passives against the transistors have not been run at the crossings.

### Block benches

| figure | result | budget | run |
|---|---|---|---|
| PFD reset width | 160 ps (tt), 221 (slow), 119 (fast), 213 and 151 at the cold and hot crossings | 150 at fast, 250 at slow | `make pfd_reset` |
| pump mismatch, 50 uA | 0.60 % at tt, 1.11 % at slow, 1.15 % at worst over the corners and crossings | 3 % | `make cp_currents` |
| idle current into vctrl, both clamps | 0.12 nA at tt, 0.56 at slow, 0.24 at fast, 0.04 at slow process, -40 C, 0.88 at fast process, 125 C | 1 nA | `make cp_currents` |
| idle buffer error | 8.0 mV at tt, 12.7 at slow, 17.7 at fast process, 125 C (miss) | 10 mV | `make cp_currents` |
| clamp, DN held on | lowest vctrl 0.241 V at tt, 0.203 at slow, 0.191 at slow process, -40 C | | `make cp_clamp` |
| PRESET settling to within 10 mV of vpre | 259 ns from the clamp's dip at slow process, -40 C, so `PRESET_CYCLES` = 16 | 16 cycles | `pump.preset_run` on the decks of bench `vctrl_ripple` |
| vctrl ripple, held loop | 0.16 mV at slow | | bench `vctrl_ripple` |
| sampler window at the 50 and 25 MHz lock points | -0.39/+0.35 and -0.39/+0.37 % of T at tt, -0.37/+0.33 and -0.41/+0.39 at slow, -0.43/+0.29 and -0.38/+0.31 at fast; the pump's balance inside it by 48.9 ps or more at the corners and by 20.0 ps at fast process, 125 C, 1.26 V, 25 MHz (thin, listed); 18 duty and delay cases right at every corner and crossing | the worst balance with margin, within 0.5 % of T | threshold deck at bench `model`'s lock points, `make sampler_window` at the crossings |
| high clamp, UP and `fwin` held on | within 3.3 mV of `vclamph` at 50 uA at every corner and both crossings, +35 mV at slow with 100 uA | about v_hi + 50 mV | `make cp_clamp` |
| line bias, 10 mV vctrl step with the line at rest in band 3 | vbn 63 % in 1.42 ns (tt), 2.24 (slow), 1.01 (fast), vbp in 1.70, 2.53 and 1.26 ns, overshoot 2.6 to 10.1 % | | `benches/line_bias_step_band3.spice` |
| line bias, vdd up 30 mV in 100 ps | pump current peaks 2.6 % high at every corner, 1.07 % left after 5 ns at slow | | `benches/line_bias_step_band3.spice` |
| line bias lag on the running line, 25 to 50 MHz lock points | 0.53 to 1.58 ns (tt, the 25 MHz points of bands 0 and 1 not run), 1.39 to 2.38 ns (slow), 0.45 to 1.39 ns (fast) except 3.59 ns in band 0 at 25 MHz (miss) | 2.5 ns | `blocks.running_line` and `blocks.bias_lag` at each point |
| PFD and pump balance at the lock points | +0.7 ps at tt 50 MHz, -33.5 at tt 25 MHz, -20.7 at fast 50 MHz, -76 at fast 25 MHz, -51 at slow band 0 (miss) | 9 ps | PFD and pump deck of bench `model`, run by hand at each point on the line before vbp got its own legs |
| mult duty and spacing error, ideal phases | 0.45 % and 0.97 % (tt) | 4 % and 8 % | `make mult_pulses` |
| mult set/reset skew | 4.6 ps (tt), 7.0 (slow), 4.3 (fast) | 8 ps | `make mult_pulses` |

These were run by hand on the committed blocks. The `mult` and `satcmp` netlists have not changed since their figures were taken, and `satcmp_levels` still stops at fast (listed).

### Misses

The macro on the extracted line was tried in the clean-clone CI run of 06ee995, with the stage's cap_cmim cut from 3.5 to 2.9 um and XK raised from 3.3 to 3.7 um to re-centre the drawn line. Every row held at every corner and crossing except `model_agreement` at fast (23.8 % against 20 %), so the macro keeps the schematic line until that is mended, and the figures above stay those of the schematic. On its own configuration the drawn line with the schematic's sizes reaches 66.2, 50.003 and 86.4 MHz at tt, slow and fast (row `drawn_range_high`, at least 50 MHz), against 75.8, 58.2 and 97.7 MHz on the schematic. It fails 50 MHz at slow process, -40 C, 1.14 V, where band 3 reaches 47.77 MHz at `v_hi` (row `drawn_range_high_cold`, bench `line` on the extracted line, signoff run of the line's configuration on 3063081 with its locked rows), so a macro built from the layout as it stands would not lock at 50 MHz there. It also fails fref/10 at fast at band 3's `v_lo` once the pump's gain is taken at that end: about 10.9 % of fref at 51.0 MHz (11.1 % with the bias lag), where the gain carried from the lock point reads about 9.4 % (hand runs of the drawn line's delay and of bench `model`'s PFD and pump deck at fast, not rerun since). Both are listed under `layout_macro`, and the first as its own row.

- **Lock window at the hot fast crossings.** The sampler's window now follows the period and holds the pump's balance at every point run, but at fast process, 125 C, 1.26 V and 25 MHz the balance (-118.3 ps) lies only 20 ps inside the early threshold (`make sampler_window`). The window still narrows toward low current at that crossing for a reason not found yet, and the pump's balance itself stays a budget item.
- **Bias lag at 25 MHz.** On the running line at 25 MHz the lag read 3.59 ns at fast in band 0 and 2.38 ns at slow in band 1 with the earlier single-lag fit, against the 2.5 ns that the row holds at 50 MHz. They have not been read again with the edge-by-edge figure. At 50 MHz the figure is 2.42 ns at slow, close to the row.
- **Inward overlap.** With both thresholds moved 30 mV inward the smallest band overlap is 7.4 % at slow and 7.6 to 9.9 % at the crossings, against 10 %.
- **CPU and wall time.** CI takes more bench CPU than the 15,000 s that lets a 2-core host finish inside 120 minutes, and more than 45 minutes on 8 cores (see CI below).

Each is in `signoff/pending` with its figures.

### Step convergence

Both runs of bench `loop` step at most 20 ps throughout. The transistor run is 13 reference cycles: the PFD is released after the first edge, and the 0.5 ns step comes at edge 6, so seven comparisons follow it. The settling run was converged on the earlier line at tt (its last eight errors moved 0.12 ps at 10 ps), and it now stops 8.5 cycles after `out_en` rises, once the eight settled comparisons that its checks read are in. The transistor run is not converged. On bench `loop`'s tt deck from the CI run of 0c7a30d, its errors after the phase step moved by up to 9.5 ps between 20 and 10 ps, both runs started from the same 20 ps lock point. A 10 ps run takes about 1.7 times the CPU, so CI keeps 20 ps and the miss is listed. The transistor run and the running line used to hold a 5 ps step around every comparison through source breakpoints. ngspice cuts the step tenfold and drops to first order after every breakpoint, so that doubled their time points, and the errors came no closer to the 10 ps run, so the windows were dropped (design failures).

### Mutation pass

`scripts/mutate.py` was rerun one module per run and two runs at once, each mutant against the whole test suite with a time-out of 300 s. The modules went in the order of how directly they decide rows, and the pass stopped where its time ran out: `loop_bench` (all 421 mutants), `model_bench` (all 203), `model` (232 of 415, up to line 581) and `mismatch` (166 of 167). `window`, `line`, `waves`, `spice`, `pump`, `blocks` and the smaller modules were not run again, so their counts are those of an earlier revision (for example 18 of 18 mutants of `spice` and 89 of 90 of `waves` killed). Survivors in code that decides a row were killed by new tests, which were rerun on the final tree of that work. What survives is 134 of 421 mutants in `loop_bench`, 55 of 203 in `model_bench`, 49 of 232 in `model` and 39 of 166 in `mismatch`. In the bench modules these are run settings, deck text and wiring that only ngspice checks, printed figures that decide no row, messages, and nine equivalent mutants. Two in `loop_bench` still touch a row (the step check reads `vctrl` 1 ns before a comparison, and moving that to 2 ns is not seen), and the 49 in `model` were not sorted, among them 14 in the filling of the line at a start and 8 in `Loop._run`, which can move every row of the model. The five `model` mutants that hung the tests count as killed by the time-out. `scripts/mutate_rows.py` holds 33 written mutants of the code that assembles the row figures, and all 33 are caught, among them the swap of the transistor and model sequences, which `loop_bench.settling_figures` now makes testable. Neither script is part of CI.

### CI

The run of `.ci/run` on a clean clone of 58b1872, with an empty HOME and a copy of the shared folder beside it, took 2,908 s of wall time on 8 cores and exited 0 with SIGNOFF OPEN. 687 tests passed and 1 is an expected failure (a listed miss). The spec check took 2,404 s and passed 34 of its 40 items, and the six that failed are the flow rows, which are pending. The faults check took 490 s and caught all three faults, each through a project row at typical alone: `band_search` through the logic bench (9 failed checks), `detector_tap` through `window_force_1p6_tt` (0) and `pump_mirror` through `bandwidth_high_tt` (50 % of fref). The specification's rows `window_force_1p6` and `bandwidth_high` still hold every corner in the spec check.

A later clean-clone run, of 06ee995, had every macro bench on the extracted line re-centred as described under Misses. It passed 853 tests, and its spec check took 4,234 s and failed `model_agreement` at fast (23.8 %) beside the pending flow rows, so it ended SIGNOFF FAIL and the macro went back to the schematic line. Bench `loop` took 3,519 to 3,815 s of CPU a corner there, about 55 % more than on the schematic, and the whole run took 5,312 s of wall time and 33,475 s of bench CPU, with the re-centred drawn line's own configuration, which had no row at the cold crossing yet, ending SIGNOFF PASS.

`.ci/run` prints each bench's CPU and the totals. The spec check's benches took 16,501 s: bench `loop` 2,228 to 2,430 s a corner (6,911 s), `model` 1,108 to 1,153 s (3,406 s), `mismatch` 78 to 97 s a sample and 103 to 122 s nominal (2,966 s for its 33 runs), `line` 274 to 304 s a corner and 272 to 386 s at each crossing (1,803 s), `window` 440 to 499 s (1,410 s), and `logic` and `reset` a few seconds. The faults check took 1,868 s more (bench `model` at tt 1,322 s, `window` at tt 539 s, `logic` 7 s), so CI took 18,369 s of bench CPU, against 22,024 s in the run of 4e78dbe and the 15,000 s that a 2-core host needs to finish inside 120 minutes. On a host twice as slow with 2 cores that is about 5 hours, and on this host the wall time is over the 45 minutes allowed and the specification's aim of 30. Both are listed. Each bench's time-out is about three times its wall time in this run (bench `loop` took about 38 minutes a corner and has 115, bench `model` about 20 and has 65, bench `window` 12 and has 35, bench `line` 5 and has 20, and a mismatch sample about 3 and has 15).

Most of the CPU is device evaluation at the fixed steps that the figures need. Cutting the steps was tried for every bench, and each coarser step moved a figure by more than its resolution. The cuts kept are decks without the parts they do not measure (the line in the PFD and pump deck), fewer time points for the same step (the breakpoint windows dropped, the settling run stopped 8.5 cycles after `out_en` once its eight settled comparisons are in, a kick deck that shares edges, a mismatch deck that reads the first rise after a half-period fall), operating points from source stepping where they land on the same point (the line sweeps of benches `line` and `model` and bench `window`'s delay decks, which had spent about half their CPU in gmin stepping), saving only the measured vectors, mismatch samples that start from the typical lock point, and faults caught at typical alone. In time points these cut the mismatch decks by 23 to 29 %, a line sweep's operating points from about 13,500 to 2,000 iterations, and the settling run by 3 %. The CPU read in CI fell less than that for benches `model` and `window`, because decks that did not change read up to 30 % more or less CPU from one run to the next with the host's load (the kick deck 343 s at tt in the run of 6c37510 against 270 s in that of 4e78dbe, with the load near 20 on 8 cores). What is left is the two transients of bench `loop`, the kick, running-line, PFD and pump decks of bench `model` and the case decks of bench `window`, each at the step and length that its figures need (`doc/failures.md`).

## Running it

Each bench of the sign-off configuration runs on its own at one corner, typical unless `CORNER=slow` or `CORNER=fast` is given: `make line`, `make window`, `make model`, `make loop`, `make mismatch`, `make logic`, `make reset` and `make vctrl_ripple`. `make mismatch-samples` runs the 30 fixed-seed mismatch samples at typical, and `make signoff` the whole configuration at every corner. Note that `signoff sim` runs every `at` crossing of a bench's rows too, so `make line` runs bench `line` at the crossings as well. Outside CI, `make loop-halfstep` reruns bench `loop` at half the step and compares the errors with those of `make loop`, `make loop-full` runs the whole transistor loop from vpre for 40 cycles, and `make loop-35mhz` runs bench `loop` at 35 MHz.

The block testbenches are plain decks run by hand: `make line_tuning`, `make line_taps`, `make cp_currents`, `make cp_clamp`, `make pfd_reset`, `make hlock_window`, `make satcmp_levels`, `make refrx_edge`, `make mult_pulses`, `make mult_cin` and `make mult_outen`, and `scripts/runbench benches/line_bias_step_band3.spice tt build/...` for the bias steps in band 3 (`benches/line_bias_step.spice`, the band-1 deck of the earlier bias, was not run on the line with vbp's own legs). `make sampler_window` is a short Python recipe that sweeps the line, runs the threshold deck and the PFD and pump deck at the 50 and 25 MHz lock points, and then the 18 duty and delay cases. `make port-note` runs the simulations behind `doc/port_note.md`, which justifies each change from the 0.18 um original: `make port-line` (the original's period-measurement cell on this kit at tt, slow, fast and slow process, -40 C), `make port-selector` (an NMOS pass-gate selector on line tap 4 at tt, slow and slow process, -40 C) and `make port-range` (what 25 to 150 MHz would ask of the bands and the loop gain, from a fit of bench `model`, chosen by `PORT_FIT=`).
