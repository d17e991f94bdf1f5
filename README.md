# apus-weave

apus-weave is a multiplying-DLL clock generator IP for IHP SG13G2 at 1.2 V. A 25 to 50 MHz reference runs down a 24-stage current-starved line that is locked to one reference period, and a pulse combiner turns the rising edges of the selected taps into a x2, x4, x6 or x12 clock of up to 600 MHz. Two taps of the line feed a harmonic-lock window detector that keeps the loop away from 2T locks and a stuck line minimum, and a band search, lock detection and start-up sequencer in SystemVerilog run the loop from reset.

## Getting started

On a fresh machine with the tools below, two commands do everything:

    bash .ci/run          # installs the Python packages, runs the tests, then signs off every configuration
    make setup test       # installs the Python packages and runs the tests only

They need the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` (ngspice models and OSDI PSP models), ngspice 45, Icarus Verilog 13, Python 3.11 and the sign-off command `signoff`. `.ci/run` stops at once if ngspice, Icarus or signoff is missing. Its wall time on 8 cores is given under CI below (about an hour); the tests alone take a few seconds.

`signoff run signoff/apus_weave.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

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

Every analog block is a transistor netlist in `cells/` on sg13_lv_nmos, sg13_lv_pmos, rsil, rppd and cap_cmim only, and `cells/dll_core.spice` wires them with estimated wire loads. The control logic is `rtl/dll_ctrl.sv` and the phase-domain model `weave/model.py`. The design is described in `doc/design.md`, the review findings and their tests in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`. The plots `doc/tuning_curves.png`, `doc/lock_transient.png` and `doc/phase_noise.png` were made by `scripts/plots.py` from runs of the earlier line and are not redrawn for the rebuilt one yet.

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads) or from the phase-domain model fitted to schematic blocks at that corner, as its run says. "CI run" is the run of `.ci/run` on a clean clone of e2ceba5 described under CI.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 at v_lo | 16.7 MHz | 14.0 | 20.5 | 25 MHz or less | bench `line` |
| highest frequency, band 3 at v_hi | 76.1 MHz | 58.4 | 97.9 | 50 MHz or more | bench `line` |
| smallest band overlap | 19.8 % | 17.4 | 21.4 | 10 % | bench `line` |
| ph24 high time, 50 % reference, worst band end | 49.3 % | 49.5 | 49.6 | 40 % (project row) | bench `line` |
| line power with its bias, worst band end | 3.22 mW | 2.47 | 4.22 | 3.5 mW at tt (budget) | bench `line` |
| detector with tap 23 at 0.9T / 1.1T | free / free | free / free | free / free | free | bench `window` |
| detector with tap 23 at 1.6T / 2.0T | shorter / shorter | shorter / shorter | shorter / shorter | forced shorter | bench `window` |
| harmonic or stuck locks of 1,600 starts | 0 | 0 | 0 | 0 | bench `model` |
| loop bandwidth, both ends of every band | 3.02 to 7.74 % of fref | 2.85 to 7.54 | 2.87 to 8.80 | 2.5 to 10 % | bench `model` |
| lock from reset, 25 to 50 MHz, thresholds +-15 mV | 115 cycles | 110 | no lock in 400 (miss) | 200 | bench `model`, RTL in Icarus |
| random jitter, x12, 10 kHz to 25 MHz (estimate) | 3.27 ps rms | 3.05 | 3.26 | 15 ps at slow | bench `model` |
| relock, 30 to 48 MHz step (stretch) | 65 cycles, no false lock | 71, none | no relock in 600, one false lock | 300 | bench `model`, RTL in Icarus |
| closed loop locked | 0 (step check, miss) | 0 (step check, miss) | 1 | 1 | bench `loop`, both runs |
| deterministic jitter, x12 | 22.5 ps p-p | 28.1 | 29.3 | 60 ps | bench `loop`, transistor run |
| power at 50 MHz, x12 | 2.96 mW | 2.77 | 3.37 | 12 mW at tt | bench `loop`, transistor run |
| settling, transistors against model (rms) | 44.3 % (miss) | 30.9 (miss) | 44.1 (miss) | 20 % | bench `loop` |
| largest settling difference over the step | 11.6 % | 9.5 | 11.7 | | bench `loop` |
| line bias lag at lock | 1.84 ns | 3.08 (miss) | 1.33 | 2.5 ns (project row) | bench `loop`, running line |
| loop gain a at lock, DC currents / PFD and pump deck | 0.200 / 0.221 | 0.207 / 0.226 | 0.278 / 0.296 | 0.145 to 0.456 | bench `loop` |
| pump balance error in the PFD and pump deck | 1.3 ps | 17.3 | -20.8 | | bench `loop` |
| static phase error, transistor run | 2.9 ps | 6.5 | -0.6 | | bench `loop` |
| vctrl ripple within a locked cycle | 0.63 mV | 0.76 | 0.72 | | bench `loop`, transistor run |
| lock in the settling run, from reset | cycle 53 | 52 | 57 | | bench `loop`, settling run |
| x12 duty error, nominal / worst of 30 samples | 0.53 % / 1.83 % | 0.72 | 0.51 | 4 % | bench `mismatch` |
| x12 spacing error, nominal / worst of 30 samples | 1.15 % / 4.29 % | 1.62 | 1.26 | 8 % | bench `mismatch` |
| logic bench | 17 cases, 3 failed checks (miss) | | | 0 failed | bench `logic`, model fitted at tt |
| unknown outputs after reset | 0 | | | 0 | bench `reset` |

Over the 30 mismatch samples at typical the duty error averages 1.10 % (sigma 0.30) and the spacing error 3.15 % (sigma 0.62).

### Line at the crossings

The line's bias is made of rppd currents set from fractions of vdd, so its delay at a fixed band and vctrl/vdd spreads 1.82:1 over process, supply and temperature, where the first bias spread 3.9:1. Bench `line` runs at the crossings in CI through the locked rows:

| figure | fast, 125 C, 1.14 V | fast, 125 C, 1.26 V | slow, -40 C, 1.14 V | limit |
|---|---|---|---|---|
| lowest frequency | 20.9 MHz | 21.5 | 12.0 | 25 MHz or less |
| highest frequency | 92.4 MHz | 101.8 | 55.2 | 50 MHz or more |
| range with both thresholds 30 mV inward | 22.3 to 89.9 MHz | 22.8 to 98.9 | 12.9 to 53.5 | |
| smallest band overlap | 17.7 % | 18.5 | 21.1 | 10 % |
| ph24 high time | 49.7 % | 49.2 | 49.1 | 40 % |

These are from the CI run. The PFD, pump, clamp and sampler were run once at the cold and hot crossings at 1.14 V (block benches below). The window, model and mismatch benches and the passives against the transistors have not been run at the crossings.

### Block benches

| figure | result | budget | run |
|---|---|---|---|
| PFD reset width | 160 ps (tt), 221 (slow), 119 (fast), 213 and 151 at the cold and hot crossings | 150 at fast, 250 at slow | `make pfd_reset` |
| pump mismatch, 50 uA | 0.60 % at tt, 1.11 % at slow, 1.15 % at worst over the corners and crossings | 3 % | `make cp_currents` |
| idle current into vctrl | 0.11 nA at tt, 0.56 at slow, 0.85 at fast process, 125 C | 1 nA | `make cp_currents` |
| idle buffer error | 8.0 mV at tt, 12.7 at slow, 16.9 at fast process, 125 C (miss) | 10 mV | `make cp_currents` |
| clamp, DN held on | lowest vctrl 0.241 V at tt, 0.203 at slow, 0.191 at slow process, -40 C | | `make cp_clamp` |
| PRESET settling to within 10 mV of vpre | 259 ns from the clamp's dip at slow process, -40 C, so `PRESET_CYCLES` = 16 | 16 cycles | `pump.preset_run` on the decks of bench `vctrl_ripple` |
| vctrl ripple, held loop | 0.16 mV at slow | | bench `vctrl_ripple` |
| sampler window | -29/+25 ps at tt, -47/+43 at slow, -17/+17 at fast, 18 duty and delay cases right at every corner and crossing | about +-50 ps | `make sampler_window`, bench `model` |
| line bias, 10 mV vctrl step with the line at rest | 63 % in 2.39 ns (tt), 3.76 (slow), 1.70 (fast), overshoot under 1 % | | `benches/line_bias_step.spice` |
| line bias lag on the running line | 1.24 ns (tt), 4.92 (slow) | 2.5 ns | `weave.loop_bench.lag_run` |
| mult duty and spacing error, ideal phases | 0.45 % and 0.97 % (tt) | 4 % and 8 % | `make mult_pulses` |
| mult set/reset skew | 4.6 ps (tt), 7.0 (slow), 4.3 (fast) | 8 ps | `make mult_pulses` |

These were run by hand on the committed blocks. The `mult` and `satcmp` netlists have not changed since their figures were taken, and `satcmp_levels` still stops at fast (listed).

### Misses

- **Closed loop at tt and slow.** The transistor run's step check needs the last error after the 0.5 ns step under half its peak. The run was cut from 14 to 12 reference cycles to save CPU, and with the rebuilt line's loop gain near 0.22 and its bias lag the last error is 53 % of the peak at tt. Every other check of both runs passes at every corner, and fast passes whole.
- **Lock from reset at fast.** The PFD and pump deck puts the pump's balance at -20.8 ps, outside the rebuilt sampler's early threshold of -17.1 ps, so the modelled sampler reads `early` at lock and the logic never counts 16 quiet captures. The same balance is over the static-phase budget, and its cause at fast is not found.
- **Settling against the model.** The transistors answer a phase step more slowly at the first comparison than the one model does, which carries a single first-order lag while the line's bias has two poles in series. The rms figure reads 30.9 to 44.3 %.
- **Bias lag at slow.** 3.08 ns in bench `loop` and 4.92 ns from `lag_run` on the line in band 3, because `vbp` follows `vbn` through its own diode.
- **Logic bench.** Case `above_range` (a reference 1.25 times band 3's fastest frequency) locks in the model fitted at tt instead of raising `cal_fail`. The fit in `tests/cases/model_tt.json` was made on the earlier line.
- **CPU.** CI took far more CPU than the 10,000 s aimed at (see CI below), and every bench is over its target.

Each is in `signoff/pending` with its figures.

### Step convergence

Both runs of bench `loop` step at most 20 ps, and the transistor run 5 ps around every comparison. On the earlier line at tt the settling run was converged (its last eight errors moved 0.12 ps at 10 ps) and the transistor run was not: its errors moved by up to 15.5 ps before the phase step and 5.1 ps after it at 10 ps (`make loop-halfstep`). A 10 ps run takes about 1.8 times the CPU, so CI keeps 20 ps and the miss is listed. It has not been rerun on the rebuilt line.

### Mutation pass

`scripts/mutate.py` was run once over `weave/` at an earlier revision, before the one model, the rebuilt line's measurements and the mismatch bench. It has not been run again, so its counts (for example 18 of 18 mutants of `spice` and 89 of 90 of `waves` killed, while most survivors sat in the bench modules) describe that revision only.

### CI

The run of `.ci/run` on a clean clone of e2ceba5, with an empty HOME and a copy of the shared folder beside it, took 3,671 s of wall time on 8 cores. 475 tests passed. The spec check took 2,671 s and ended FAIL, because four rows that the run showed missing (`lock_tt`, `lock`, `lock_time` and `logic_bench`) were not yet in `signoff/pending`. The faults check took 982 s. `pump_mirror` was caught (bandwidth 50 % of fref at every corner). `detector_tap` could not run, because its patch no longer applied to `cells/dll_core.spice` once the sampler's ph12 was wired there, and `band_search` can catch nothing while `logic_bench` fails without it (9 failed checks with the patch against 3 without, listed). The commit after that run adds those rows to `signoff/pending` with their figures, prints every bench's CPU from `.ci/run`, and brings the documents up to date. The detector_tap patch is regenerated against the present `cells/dll_core.spice` and was applied to a clone, where bench `window` at tt read `shorter_1p6` = 0 (the row fails, so the fault is caught there; slow and fast were not run with it), and bench `loop` and `model` get time-outs of three times their wall time in that run. No circuit, bench or model changes, and `.ci/run` was not rerun on it.

The spec check's benches printed 19,620 s of CPU in all: bench `loop` 2,728 to 2,842 s a corner, `mismatch` 78 to 159 s a sample (4,193 s for its 33 runs), `model` 1,131 to 1,182 s, `window` 438 to 493 s, `line` 344 to 421 s a corner and 336 to 398 s at each crossing, and `logic` and `reset` a few seconds. The faults check reruns bench `model` and bench `window` at three corners, about 4,900 s more when every fault runs, so CI takes about 24,500 s of CPU against the 10,000 s aimed at. On a host twice as slow with 2 cores that would be about 24,500 s, near 7 hours of wall time, far over CI's 120 minutes, and on this host the wall time is over the 45 minutes allowed and the specification's aim of 30. Both are listed. Each bench's time-out is about three times its wall time with all eight cores busy (in that run bench `loop` took 35 to 37 minutes of wall time a corner and now has 115, bench `model` 18 minutes and has 55, bench `window` 10 and has 30, bench `line` 4.5 and has 20, and a mismatch sample 4.6 and has 15).

## Running it

Each bench of the sign-off configuration runs on its own at one corner, typical unless `CORNER=slow` or `CORNER=fast` is given: `make line`, `make window`, `make model`, `make loop`, `make mismatch`, `make logic`, `make reset` and `make vctrl_ripple`. `make mismatch-samples` runs the 30 fixed-seed mismatch samples at typical, and `make signoff` the whole configuration at every corner. Note that `signoff sim` runs every `at` crossing of a bench's rows too, so `make line` runs bench `line` at the crossings as well. Outside CI, `make loop-halfstep` reruns bench `loop` at half the step and compares the errors with those of `make loop`, `make loop-full` runs the whole transistor loop from vpre for 40 cycles, and `make loop-35mhz` runs bench `loop` at 35 MHz.

The block testbenches are plain decks run by hand: `make line_tuning`, `make line_taps`, `make cp_currents`, `make cp_clamp`, `make pfd_reset`, `make hlock_window`, `make sampler_window`, `make satcmp_levels`, `make refrx_edge`, `make mult_pulses`, `make mult_cin` and `make mult_outen`, and `scripts/runbench benches/line_bias_step.spice tt build/...` for the bias steps.
