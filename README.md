# apus-weave

apus-weave is a multiplying-DLL clock generator for IHP SG13G2 at 1.2 V. A 25 to 50 MHz reference runs down a 24-stage current-starved line that is locked to one reference period, and a pulse combiner turns the rising edges of the selected taps into a x2, x4, x6 or x12 clock of up to 600 MHz. Two taps of the line feed a harmonic-lock window detector that keeps the loop away from 2T locks and a stuck line minimum.

```
 ref_in -> refrx -> ref_clk -----------------------------------------------> dll_ctrl (RTL)
                       |            \-> satcmp (vctrl) -> sat_lo, sat_hi ->  |
                       v                                                     | band[1:0] preset pfd_hold
            line: stage 0 .. stage 24 (replica bias, band[1:0]) <- vctrl     | out_en set_en/rst_en[23:0]
                       | ph0 .. ph24           I_cp = k*I_line  |    ^       |
     ph0,ph24 -> pfd -> up/dn -----------------------------> cp -+----+-- loopcap (hv PMOS)
     ph0,ph6,ph8,ph16,ph23 -> hlock -> long, inper, fwin -> cp, pfd hold
     ph0,ph24 -> sampler -> early, late ---------------------------------> dll_ctrl
     ph0 .. ph23 -> mult (24 pulse generators, combiner, keeper, buffer) -> clk_out
```

Every analog block is a transistor netlist in `cells/`, and `cells/dll_core.spice` wires them with estimated wire loads. The control logic is `rtl/dll_ctrl.sv` and the phase-domain model `weave/model.py`. The plots `doc/tuning_curves.png` (line tuning at tt), `doc/lock_transient.png` (the settling run of bench `loop` at tt) and `doc/phase_noise.png` (the model's phase noise by source at slow) are made by `scripts/plots.py` from a `line_tuning` log, a loop run folder and a model run folder. The design is described in `doc/design.md`, the review findings and their tests in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads) or from the phase-domain model fitted to schematic blocks, as its run says. The rows of the table are from the one CI run of this tree (`signoff run`, described below) unless the run column says otherwise.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 at v_lo | 16.5 MHz | 13.9 | 22.4 | 25 MHz or less | bench `line` |
| highest frequency, band 3 at v_hi | 69.9 MHz | 54.5 | 95.2 | 50 MHz or more | bench `line` |
| smallest band overlap | 33.0 % | 27.1 | 31.9 | 10 % | bench `line` |
| ph24 high time, 50 % reference, worst band end | 50.3 % | 49.7 | 50.0 | 40 % (project row) | bench `line` |
| detector with tap 23 at 0.9T / 1.1T | free / free | free / free | free / free | free | bench `window` |
| detector with tap 23 at 1.6T / 2.0T | shorter / shorter | shorter / shorter | shorter / shorter | forced shorter | bench `window` |
| harmonic or stuck locks of 1,600 starts | 0 | 0 | 0 | 0 | bench `model` |
| loop bandwidth, both ends of every band | 3.39 to 9.51 % of fref | 2.78 to 8.19 | 2.64 to 9.56 | 2.5 to 10 % | bench `model` |
| loop capacitance at v_lo / v_hi, all of vctrl's load | 3.93 / 3.83 pF | 4.00 / 3.89 | 3.88 / 3.80 | | bench `model` |
| idle current into vctrl, largest | 0.10 nA | 1.23 | 0.19 | | bench `model` |
| lock from reset, 25 to 50 MHz, thresholds +-15 mV | 88 cycles | 92 | 109 | 200 | bench `model`, RTL in Icarus |
| random jitter, x12, 10 kHz to 25 MHz (estimate) | 7.74 ps rms | 6.48 | 8.20 | 15 ps at slow | bench `model` |
| relock, 30 to 48 MHz step (stretch) | 37 cycles, no false lock | 67 | 69 | 300 | bench `model`, RTL in Icarus |
| closed loop locked | 1 | 1 | 1 | 1 | bench `loop`, both runs |
| deterministic jitter, x12 | 39.4 ps p-p (30.0 at a 5 ps step) | 22.8 | 44.2 | 60 ps | bench `loop`, transistor run |
| power at 50 MHz, x12 | 1.68 mW | 1.50 | 1.92 | 12 mW at tt | bench `loop`, transistor run |
| settling, transistors against model | 9.6 % (23.0 at a 5 ps step) | 23.3 (miss) | 40.9 (miss) | 20 % | bench `loop` |
| decay constant after the step, transistors / model | 1.78 / 1.96 cycles | 3.24 / 4.23 | 2.06 / 1.46 | | bench `loop` |
| loop gain a at lock from DC currents, K_DL and C | 0.320 | 0.211 | 0.301 | 0.145 to 0.456 | bench `loop` |
| loop gain from the PFD and pump deck, late / early | 0.385 / 0.314 | 0.260 / 0.198 | 0.332 / 0.278 | | bench `loop` |
| line bias lag behind vctrl | 13.8 ns | 16.1 | 8.2 | | bench `loop`, bias lag run |
| vctrl ripple within a locked cycle | 3.60 mV | 4.82 | 4.84 | 10 ps share of DJ | bench `loop`, transistor run |
| static phase error, transistor run | 18.2 ps (6.9 at a 5 ps step) | -0.7 | 7.0 | | bench `loop` |
| lock in the settling run, from reset, band override | cycle 46 | 42 | 52 | | bench `loop`, settling run |
| logic bench | 17 cases, 0 failed checks | | | 0 failed | bench `logic`, model fitted at tt |
| unknown outputs after reset | 0 | | | 0 | bench `reset` |

In the CI run bench `loop` took 1,884 to 1,903 s of CPU a corner against its 25-minute target, with its bands, delay table and lock point at once, the bias lag, the PFD and pump deck and the pump currents two at a time beside them, and the transistor run started as soon as the lock point is in, beside the settling run. That keeps its wall time at 1,117 to 1,213 s from its start to its end. Bench `line` took 236 to 267 s of CPU a corner (target 3 minutes) with its four bands at once, `window` 386 to 417 s (5 minutes) and `model` 578 to 706 s (8 minutes) with their decks two at a time, and `logic` and `reset` took 3.2 and 2.4 s. These figures were taken with all eight cores busy, which raises each process's CPU time, the more so the more decks run at once. Bench `vctrl_ripple` holds no row, so `signoff run` leaves it out and it is run with `make vctrl_ripple`.

### Misses

- **Settling against the model.** The line's bias lags `vctrl` (13.8 ns at tt, 16.1 at slow and 8.2 at fast, fitted to a 10 mV step on the running line), so after a phase step the late error peaks a comparison or two later. Bench `loop` compares the transistor run with the sampled loop that carries this lag, the PFD and pump gains and balance from their own deck, and the transistors' first error, and fits both decays from the last error within 10 % of the top. The error sequences agree within about 15 ps a comparison at every corner, but the fitted constants differ by 9.6 % at tt, 23.3 % at slow and 40.9 % at fast (CI run), because the fit has five or six errors after the top, and a few ps of the transistor run's drift toward the pump's balance and of step-size error move it by that much. The CI run of b6763a3, whose PFD and pump deck stepped 100 ps between comparisons, read 29.95 % at slow, and the one of 27ccf39, whose transistor run starts from a shorter lock point deck with the same D at tt, read 40.9 % at fast against 31.3 % before. At tt the row is met only at the 20 ps step: the same bench at 10 and 5 ps read 31.1 and 23.0 % (see Step convergence). Three attempts are recorded: the first-order model (78.8, 88.1 and 580 %), the model with the bias lag and the fit from the largest error (8.3, 29.4 and 17.3 %, `signoff sim`), and the present one (9.6, 23.9 and 31.3 % in the CI run of ab6737f). A longer run after the step, with a converged step, is the next thing to try, and it does not fit the bench's CPU target.

### 35 MHz and 25 MHz runs

`make loop-35mhz` ran bench `loop` once at 35 MHz at tt with the present cells and logic (band 1, a = 0.338 from DC currents): both runs passed their checks, DJ was 53.2 ps p-p, power 1.29 mW and the model agreement 11.7 %. That run came before the PFD and pump deck, and it fitted the bias lag with the eighth edge as the settled one, before the lock point run launched a ninth (see `doc/failures.md`), so its agreement figure is from the second attempt's model. The transistor run from PRESET at 25 MHz at the fast corner (`APUS_FREF_MHZ=25 make loop-full CORNER=fast`) was started once and stopped at bench `loop`'s 35-minute limit. `make loop-full` now runs bench `loop_full`, which no row uses and which allows 300 minutes, but the run has not been made again, so review case R2 stays listed.

### Block benches

| figure | result | budget | run |
|---|---|---|---|
| tap spacing spread under the real loads | 10.6 ps (1.08 %) at tt, 12.1 ps at slow | | `make line_taps` |
| clamp off leakage into vctrl | under 0.04 nA at every corner and both crossings | 1 nA | `make cp_currents` |
| pump quiescent current into vctrl, 0.35 to 0.80 V | -0.02 to 0.10 nA at tt, 0.54 to 1.40 at slow | | `make cp_currents` |
| pump mismatch, 50 uA | 1.13 % at tt, 3.40 % at slow | 3 % | `make cp_currents` |
| idle buffer error | 8.5 mV at tt, 12.7 at slow | 10 mV | `make cp_currents` |
| comparator thresholds | 399.2 / 750.2 mV at tt, 380.1 / 713.0 at slow; the fast run stops (timestep too small) | v_lo, v_hi | `make satcmp_levels` |
| vctrl ripple, held loop | 0.21 mV at tt, 0.17 at slow | | bench `vctrl_ripple` |
| PRESET settling to within 10 mV of vpre | 136 ns from 0.35 V and 101 ns from 0.80 V at slow | 12 cycles | bench `vctrl_ripple` |
| PFD reset width | 234 ps (tt), 331 (slow), 172 (fast) | 150 at fast, 250 at slow | `make pfd_reset` |
| mult duty and spacing error, ideal phases | 0.45 % and 0.97 % (tt) | 4 % and 8 % | `make mult_pulses` |
| mult set/reset skew | 4.6 ps (tt), 7.0 (slow), 4.3 (fast) | 8 ps | `make mult_pulses` |

The block benches were run by hand on the committed blocks, except that bench `vctrl_ripple` (held-loop ripple and PRESET settling) was run with the earlier cap_cmim loop capacitor and not rerun since. The `pfd` and `mult` netlists have not changed since their figures were taken, and `mult_outen` was not run at fast.

### Crossings

Bench `line` was run once at fast process, 1.14 V, 125 C and at slow process, 1.14 V, -40 C. The line keeps its high time there (48.2 % and 49.9 %), but the lowest frequency is 30.6 MHz at the first and the highest 35.5 MHz at the second, so the range rows miss at both crossings. The bias is set by an rppd resistor and the supply, so the line delay moves about 4:1 between them. The pump's clamp leakage was also run at both crossings. The other blocks' crossings are not run yet and are listed.

### Step convergence

Bench `loop` runs at a 20 ps maximum step, with 5 ps around every comparison of the transistor run. It was run whole once at tt outside CI at 20, 10 and 5 ps with the decks of commit 197c875, each run from its own lock point and measurements, with the bench's environment but without `signoff sim`'s time-out (the 5 ps transistor run alone took 3,515 s). The settling run is converged at 20 ps: its last eight errors moved by 0.46 ps at 10 ps and its lock cycle not at all, while its deck rerun at 30 and 40 ps moved them by 22 and 15 ps. The transistor run is not converged at 20 ps:

| transistor run, tt | 20 ps | 10 ps | 5 ps |
|---|---|---|---|
| errors before the step, ps | 19.5, 20.8, 18.7, 13.8 | 6.5, 12.0, 11.9, 9.4 | 2.1, 8.2, 8.8, 8.6 |
| largest change after the step against 5 ps | 3.9 ps | 1.8 ps | |
| DJ, x12 | 39.4 ps p-p | 32.8 | 30.0 |
| decay constant, transistors / model | 1.78 / 1.96 cycles | 2.25 / 1.72 | 2.31 / 1.88 |
| model agreement | 9.6 % | 31.1 % | 23.0 % |
| transistor run, wall time on one core | 1,057 s | 1,939 s | 3,515 s |

The line alone shows the cause: ph0 to ph24 at the lock voltage reads 20,144, 20,117, 20,112 and 20,113 ps at 20, 10, 5 and 2.5 ps, and the line-alone lock point deck and the macro do not carry the same share of that error, so the run starts off lock by a step-dependent few ps. Tighter tolerances at 20 ps did no better than a smaller step for the CPU (`doc/failures.md`). At 10 ps the errors after the step are within 2 ps of the 5 ps run, but the transistor run takes about 1.8 times as long, which would put bench `loop` near twice its CPU target and CI past 40 minutes, so CI keeps 20 ps and the miss is listed. DJ and the static phase read high at 20 ps, and the model agreement at tt, met at 20 ps, misses at the finer steps. `make loop-halfstep` runs the whole bench at 10 ps as bench `loop_halfstep` and prints how far its errors lie from those of `make loop`. The 5 ps figures were read from the run's logs by the bench's own functions, because its settling run was stopped to free a core.

### Mutation pass

`scripts/mutate.py` applied simple mutations (a flipped comparison, a swapped sign, a doubled constant, `min` for `max`, a dropped `raise`, first index for last) one at a time to a copy of the tree and ran the tests, once, over every module of `weave/` at an earlier revision, before the changes to `line`, `loop_bench` and `decks` for the mended line and before the bias-lag model, the PFD and pump deck and the loop capacitance against `vctrl`. It has not been run again since. Up to 90 evenly spread mutants a module were run.

| module | run | killed | survived |
|---|---|---|---|
| spice | 18 | 18 | 0 |
| waves | 90 | 89 | 1 (equivalent) |
| predict | 30 | 28 | 2 (equivalent) |
| model | 90 | 66 | 24 |
| window | 90 | 63 | 27 |
| pump | 90 | 43 | 47 |
| logicsim | 41 | 23 | 18 |
| blocks | 90 | 35 | 55 |
| line | 90 | 32 | 58 |
| loop_bench | 90 | 29 | 61 |
| model_bench | 90 | 26 | 64 |
| behavioural | 52 | 23 | 29 |
| decks | 25 | 10 | 15 |
| relock | 9 | 0 | 9 |

Most survivors in the bench modules are printed unit scalings, deck sizes and `raise` statements on paths that only a simulation reaches. They are not covered by tests yet.

### CI

The run of `.ci/run` on a clean clone of commit 27ccf39 with an empty HOME and a copy of the shared folder beside it took 2,239 s of wall time on 8 cores: 416 tests passed, the sign-off's spec check took 1,598 s and its faults check 635 s, and it ended SIGNOFF OPEN with every miss on the pending list. The faults `pump_mirror` (bandwidth 50 % of fref at every corner), `detector_tap` (no shorter line at 1.6T at every corner) and `band_search` (12 failed checks) were caught. The figures above are from that run. The last run, on a clean clone of 2389578, which differs from 27ccf39 in the documents and in one helper for the benches' printed CPU time, gave the same figures, verdict and caught faults with 417 tests, but took 2,477 s (spec 1,699 s, faults 773 s), with every bench taking 5 to 8 % more CPU on the host. A run of b6763a3 took 2,254 s, and two runs of the previous revision 2,170 and 2,488 s. The 40 minutes aimed at are therefore met only on a quick host, and the miss is listed.

signoff starts a configuration's runs in the order of its rows, eight at a time on eight cores, so the three corners of bench `loop` start only when the `line` and `window` benches end, 218 to 492 s into the spec check, and the spec check ends with them. The faults check runs each fault's bench at its three corners two at a time, so it takes two rounds of bench `model` at one corner (384 and 442 s in the last run).

## Running it

The tests (the measurements of `weave/`, the logic's result parsing and the model) run with:

    make test

Each bench of the sign-off configuration runs on its own at one corner, typical unless `CORNER=slow` or `CORNER=fast` is given: `make line`, `make window`, `make model`, `make loop`, `make logic`, `make reset` and `make vctrl_ripple`. `make signoff` runs the whole configuration at every corner. Outside CI, `make loop-halfstep` reruns bench `loop` at half the step and compares the errors with those of `make loop`, `make loop-full` runs the whole transistor loop from vpre for 40 cycles, and `make loop-35mhz` runs bench `loop` at 35 MHz. The first two are benches `loop_halfstep` and `loop_full` of the configuration, which no row uses and `signoff run` leaves out.

The block testbenches are plain decks run by hand: `make line_tuning`, `make line_taps`, `make cp_currents`, `make cp_clamp`, `make pfd_reset`, `make hlock_window`, `make sampler_window`, `make satcmp_levels`, `make refrx_edge`, `make mult_pulses`, `make mult_cin` and `make mult_outen`.

## Tools

The project needs ngspice 45 with the OSDI PSP models of the IHP SG13G2 PDK (`$PDK_ROOT/ihp-sg13g2`), Python 3.11 with the packages in `requirements.txt` (cocotb among them), Icarus Verilog 13 for the logic benches and the settling run's `d_cosim`, and the sign-off command `signoff`. `signoff run signoff/apus_weave.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages, runs the tests and then `signoff run` on every configuration in `signoff/`.
