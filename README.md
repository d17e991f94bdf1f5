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

Every analog block is a transistor netlist in `cells/`, and `cells/dll_core.spice` wires them with estimated wire loads. The design is described in `doc/design.md`, the review findings and their tests in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.

## Results

RESULTS_TABLE

## Running it

The main job runs the closed transistor loop at the typical corner and prints its figures:

    make loop

The tests (the waveform extractors and the phase-domain prediction) run with:

    make test

The block testbenches run by hand, at typical unless `CORNER=slow` or `CORNER=fast` is given: `make line_tuning`, `make cp_currents`, `make cp_clamp`, `make pfd_reset`, `make hlock_window`, `make sampler_window`, `make satcmp_levels`, `make refrx_edge`, `make mult_pulses` and `make mult_outen`. `make loop-35mhz` runs the closed loop at 35 MHz.

## Tools

The project needs ngspice 45 with the OSDI PSP models of the IHP SG13G2 PDK (`$PDK_ROOT/ihp-sg13g2`), Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff run signoff/apus_weave.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages, runs the tests and then `signoff run` on every configuration in `signoff/`.
