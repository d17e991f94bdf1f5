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
| loop bandwidth, both ends of every band | 2.96 to 8.31 % of fref | 2.23 to 6.53 (miss) | 2.58 to 9.63 | 2.5 to 10 % | bench `model` |
| lock from reset, 25 to 50 MHz, thresholds +-15 mV | 92 cycles | 98 | 110 | 200 | bench `model`, RTL in Icarus |
| random jitter, x12, 10 kHz to 25 MHz (estimate) | | 6.56 ps rms | | 15 ps at slow | bench `model` |
| relock, 30 to 48 MHz step (stretch) | 68 cycles, no false lock | 70 | 69 | 300 | bench `model`, RTL in Icarus |
| closed loop locked | 1 | 1 | 1 | 1 | bench `loop`, both runs |
| deterministic jitter, x12 | 31.2 ps p-p | 21.9 | 32.2 | 60 ps | bench `loop`, transistor run |
| power at 50 MHz, x12 | 1.68 mW | 1.50 | 1.92 | 12 mW at tt | bench `loop`, transistor run |
| settling, transistors against model | 78.8 % (miss) | 88.1 (miss) | 580 (miss) | 20 % | bench `loop` |
| loop gain a at lock, 50 MHz | 0.287 | 0.169 | 0.287 | 0.145 to 0.456 | bench `loop`, measured I_cp, K_DL and C |
| vctrl ripple within a locked cycle | 0.69 mV | 0.75 | 0.82 | 10 ps share of DJ | bench `loop`, transistor run |
| static phase error, transistor run | 9.7 ps | -4.2 | -4.7 | | bench `loop` |
| lock in the settling run, from reset, band override | cycle 48 | 45 | 52 | | bench `loop`, settling run |
| logic bench | 17 cases, 3 failed checks (miss) | | | 0 failed | bench `logic`, model fitted at tt |
| unknown outputs after reset | 0 | | | 0 | bench `reset` |

In the CI run bench `loop` took 1,876 s of CPU at tt, 1,933 s at slow and 1,765 s at fast (measurements 181 to 237 s, settling run 567 to 593 s, transistor run 991 to 1,185 s), over its 25-minute target with all eight cores busy; run alone by `signoff sim` the same bench took 1,500 to 1,557 s. In the same CI run bench `line` took 244 to 271 s a corner, `window` 420 to 445 s and `model` 571 to 645 s, each over its target from the bench table of the plan (3, 5 and 8 minutes), while run alone they took 150 to 174 s, 229 to 274 s and 360 to 417 s. `vctrl_ripple` took about 220 s alone, and `logic` (3 s) and `reset` (2 s) do not print their CPU time yet. Bench `vctrl_ripple` holds no row, so `signoff run` leaves it out and it is run with `make vctrl_ripple`.

### Misses

- **Settling against the model at slow.** The transistor run's error after the 0.5 ns step decays with a fitted constant of SLOW_TR comparisons at slow, against SLOW_MODEL from the sampled model with the bias lag measured at that corner (SLOW_PCT %, bench `loop`, CI run). The two error sequences lie within about 15 ps of each other comparison by comparison, but the transistors' tail falls by about 0.72 a comparison where the model's falls by 0.8, as if the loop gain were about 30 % above the 0.21 that the measured pump current, K_DL and capacitance give. This is the second recorded attempt; the first compared with the first-order model (88.1 % at slow).

The line's bias lags `vctrl` (13.8 ns at tt, 16.1 at slow and 8.2 at fast, fitted to a 10 mV step on the running line), so after a phase step the late error peaks a comparison or two later. Bench `loop` compares the transistors with the sampled model that carries this lag and starts from the same first error, and fits both decays from the largest late error. Before the lag was measured the comparison used the first-order model and missed at every corner (78.8 to 580 %).

### 35 MHz and 25 MHz runs

`make loop-35mhz` ran bench `loop` once at 35 MHz at tt on this tree (band 1, a = 0.338): both runs passed their checks, DJ was 53.2 ps p-p, power 1.29 mW and the model agreement 11.7 %. That run fitted the bias lag with the eighth edge as the settled one, before the lock point run launched a ninth (see `doc/failures.md`). The transistor run from PRESET at 25 MHz at the fast corner (`APUS_FREF_MHZ=25 make loop-full CORNER=fast`) was started once and stopped at the bench's 35-minute limit, so review case R2 stays listed.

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

The block benches were run by hand on the committed blocks. The `pfd` and `mult` netlists have not changed since their figures were taken, and `mult_outen` was not run at fast.

### Crossings

Bench `line` was run once at fast process, 1.14 V, 125 C and at slow process, 1.14 V, -40 C. The line keeps its high time there (48.2 % and 49.9 %), but the lowest frequency is 30.6 MHz at the first and the highest 35.5 MHz at the second, so the range rows miss at both crossings. The bias is set by an rppd resistor and the supply, so the line delay moves about 4:1 between them. The pump's clamp leakage was also run at both crossings. The other blocks' crossings are not run yet and are listed.

### Step convergence

`make loop-halfstep` reruns both runs of bench `loop` at half the time step and compares the phase errors. Run once at tt on an intermediate line, the settling run's settled errors moved by 0.73 ps and the transistor run's errors before the step by up to 4.6 ps, against the 2 ps aimed at. The half step costs 1,737 s of CPU, so the miss is listed.

### Mutation pass

`scripts/mutate.py` applied simple mutations (a flipped comparison, a swapped sign, a doubled constant, `min` for `max`, a dropped `raise`, first index for last) one at a time to a copy of the tree and ran the tests, once, over every module of `weave/` as it stood before the last changes to `line`, `loop_bench` and `decks`. Up to 90 evenly spread mutants a module were run.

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

One run of `.ci/run` on a clean clone of this tree with an empty HOME and a copy of the shared folder beside it took 3,193 s of wall time on 8 cores: 357 tests passed, the sign-off's spec check took 2,266 s (set by the three corners of bench `loop` side by side) and its faults check 922 s. It ended SIGNOFF OPEN with every miss on the pending list. The faults `pump_mirror` and `detector_tap` were caught, and `band_search` can't be judged while `logic_bench` fails without it. The wall time is over the 40 minutes aimed at. The only changes after that run are to the README, the documents, `doc/tuning_curves.png`, the reasons of `signoff/pending` and two of its rows under the project's own keys, none of which the run reads.

## Running it

The tests (the measurements of `weave/`, the logic's result parsing and the model) run with:

    make test

Each bench of the sign-off configuration runs on its own at one corner, typical unless `CORNER=slow` or `CORNER=fast` is given: `make line`, `make window`, `make model`, `make loop`, `make logic`, `make reset` and `make vctrl_ripple`. `make signoff` runs the whole configuration at every corner. Outside CI, `make loop-halfstep` checks the loop's step convergence, `make loop-full` runs the whole transistor loop from vpre for 40 cycles, and `make loop-35mhz` runs bench `loop` at 35 MHz.

The block testbenches are plain decks run by hand: `make line_tuning`, `make line_taps`, `make cp_currents`, `make cp_clamp`, `make pfd_reset`, `make hlock_window`, `make sampler_window`, `make satcmp_levels`, `make refrx_edge`, `make mult_pulses`, `make mult_cin` and `make mult_outen`.

## Tools

The project needs ngspice 45 with the OSDI PSP models of the IHP SG13G2 PDK (`$PDK_ROOT/ihp-sg13g2`), Python 3.11 with the packages in `requirements.txt` (cocotb among them), Icarus Verilog 13 for the logic benches and the settling run's `d_cosim`, and the sign-off command `signoff`. `signoff run signoff/apus_weave.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages, runs the tests and then `signoff run` on every configuration in `signoff/`.
