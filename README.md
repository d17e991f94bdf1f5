# apus-weave

apus-weave is a multiplying-DLL clock generator for IHP SG13G2 at 1.2 V. A 25 to 50 MHz reference runs down a 24-stage current-starved line that is locked to one reference period, and a pulse combiner turns the rising edges of the selected taps into a x2, x4, x6 or x12 clock of up to 600 MHz. Two taps of the line feed a harmonic-lock window detector that keeps the loop away from 2T locks and a stuck line minimum.

```
 ref_in -> refrx -> ref_clk -----------------------------------------------> dll_ctrl (RTL, not yet written)
                       |            \-> satcmp (vctrl) -> sat_lo, sat_hi ->  |
                       v                                                     | band[1:0] preset pfd_hold
            line: stage 0 .. stage 24 (replica bias, band[1:0]) <- vctrl     | out_en set_en/rst_en[23:0]
                       | ph0 .. ph24           I_cp = k*I_line  |    ^       |
     ph0,ph24 -> pfd -> up/dn -----------------------------> cp -+----+-- loopcap (cap_cmim)
     ph0,ph6,ph8,ph16,ph23 -> hlock -> long, inper, fwin -> cp, pfd hold
     ph0,ph24 -> sampler -> early, late ---------------------------------> dll_ctrl
     ph0 .. ph23 -> mult (24 pulse generators, combiner, keeper, buffer) -> clk_out
```

Every analog block is a transistor netlist in `cells/`, and `cells/dll_core.spice` wires them with estimated wire loads. The plots `doc/tuning_curves.png` (line tuning at tt) and `doc/lock_transient.png` (the closed loop at tt) are made by `scripts/plots.py` from a `line_tuning` log and a loop run folder. The design is described in `doc/design.md`, the review findings and their tests in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads). The closed-loop figures are from bench `loop` under `signoff`, which runs the whole macro at 50 MHz, x12.

| figure | result | limit | run |
|---|---|---|---|
| closed loop locked (`loop.locked`) | 1 at tt, 0 at slow, 1 at fast | 1 | bench `loop`, schematic |
| deterministic jitter, x12 | 45.9 ps p-p (tt), 51.7 (slow), 34.2 (fast) | 60 ps | bench `loop`, schematic |
| static phase error, last 10 cycles | 8.3 ps (tt), 18.2 (slow), -5.9 (fast) | | bench `loop`, schematic |
| power at 50 MHz, x12 | 1.48 mW (tt) | 12 mW | bench `loop`, schematic |
| settling, transistors against model | 12.8 % (tt), 1.4 % (slow), 189 % (fast) | 20 % | bench `loop`, schematic |
| loop gain a at lock | 0.277 (tt), 0.203 (slow), 0.260 (fast) | 0.145 to 0.456 | bench `loop`, from measured I_cp and K_DL |
| range covered | 16.5 to 89.6 MHz (tt), 14.7 to 73.6 (slow), 20.0 to 110.9 (fast) | 25 to 50 MHz | `make line_tuning`, by hand |
| smallest band overlap | 29.6 % (tt), 21.8 % (slow), 29.0 % (fast) | 10 % | `make line_tuning`, by hand |
| loop gain a at 50 MHz | 0.264 | 0.145 to 0.456 | `make line_tuning`, tt |
| window detector, tap 23 at 0.9T / 1.1T / 1.6T / 2.0T | free / free / forced shorter / forced shorter (all three corners) | free, free, forced, forced | `make hlock_window` |
| sampler thresholds | -41 / +71 ps (tt), -75 / +117 (slow), -24 / +41 (fast) | bracket zero | `make sampler_window` |
| PFD reset width | 234 ps (tt), 331 (slow), 172 (fast) | 150 at fast, 250 at slow | `make pfd_reset` |
| pump mismatch, 25 / 50 uA | 0.50 / 1.07 % (tt), 0.78 / 3.29 % (slow) | 3 % | `make cp_currents` |
| mult duty and spacing error, ideal phases | 0.45 % and 0.97 % (tt) | 4 % and 8 % | `make mult_pulses` |
| mult set/reset skew | 4.6 ps (tt), 7.0 (slow), 4.3 (fast) | 8 ps | `make mult_pulses` |

Block-bench figures at tt were run with `make` on this tree. Those at slow and fast were run once by hand while designing, some on an earlier revision of the block (the line's slow run predates the last resize of its pump-current device, which does not enter the range), and `mult_outen` was not run at fast. The mismatch rows, the model rows, the window bench of the configuration and the logic are not built yet, and `signoff/pending` lists them.

### CPU time

The loop bench's closed-loop transient (34 reference cycles, about 1,400 MOS devices) took 3,088 s of CPU at tt, 2,911 s at slow and 3,351 s at fast, after 160 to 170 s of line and pump measurements (runs outside CI of the same bench and netlists). It is over the 30-minute target, and the two-run split that the specification allows comes next.  Block benches at tt took, in CPU seconds: `line_tuning` 676, `line_taps` 76, `cp_currents` 4, `cp_clamp` 41, `pfd_reset` 359, `hlock_window` 326, `sampler_window` 427, `satcmp_levels` 330, `refrx_edge` 7, `mult_pulses` 362, `mult_cin` 150, `mult_outen` 348, and the behavioural development loop 53.

### The loop at 35 MHz

One run of the same bench at 35 MHz, tt, was recorded outside CI (`make loop-35mhz`, schematic). It locked in band 1 with a = 0.282 (I_cp 22.0 uA, K_DL 51.1 ns/V), static phase error 6.9 ps, settling 28.4 % away from the model, and 71.9 ps p-p of deterministic jitter on the 420 MHz output, with 3,889 s of CPU for the loop. The loop gain at 35 MHz is within 2 % of that at 50 MHz, as the pump current taken from the line current intends.

### CI

One run of `.ci/run` on a clean clone with an empty HOME took 3,527 s of wall time on 8 cores, nearly all of it the three corners of bench `loop` running side by side. It ended SIGNOFF OPEN, with rows `lock_tt`, `deterministic_jitter` and `power` met and every other miss on the pending list. The closed-loop figures above are the ones that run printed, and runs of the same bench outside CI gave the same numbers.

## Running it

The main job runs the closed transistor loop at the typical corner and prints its figures:

    make loop

The tests (the waveform extractors and the phase-domain prediction) run with:

    make test

The block testbenches run by hand, at typical unless `CORNER=slow` or `CORNER=fast` is given: `make line_tuning`, `make cp_currents`, `make cp_clamp`, `make pfd_reset`, `make hlock_window`, `make sampler_window`, `make satcmp_levels`, `make refrx_edge`, `make mult_pulses` and `make mult_outen`. `make loop-35mhz` runs the closed loop at 35 MHz.

## Tools

The project needs ngspice 45 with the OSDI PSP models of the IHP SG13G2 PDK (`$PDK_ROOT/ihp-sg13g2`), Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff run signoff/apus_weave.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages, runs the tests and then `signoff run` on every configuration in `signoff/`.
