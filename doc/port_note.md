# Port note

apus-weave ports the clock generator of the master's thesis "A Low-Power, Low-Jitter Clock Generator Based on a Delay-Locked Loop" (in Chinese, a 0.18 um process at 1.8 V) to IHP SG13G2 at 1.2 V. The 24 phases, the pulse generators with their MOS combiner and the harmonic-lock detection from taps 8 and 23 follow the thesis (chapters 4 and 5). The line and the way it is locked do not. We replaced the period-measurement line by an analog banded line in a first-order loop, dropped the NMOS pass-gate selector, and cut the reference range from 25 to 150 MHz to 25 to 50 MHz. Each change has a short simulation on this kit behind it, and `make port-note` runs all three.

| change | make target | run |
|---|---|---|
| analog banded line for the period-measurement line | `make port-line` | `benches/port_line.spice` at tt, slow, fast and slow process, -40 C, 1.14 V |
| no NMOS pass-gate selector | `make port-selector` | `benches/port_selector.spice` at tt, slow and slow process, -40 C, 1.14 V |
| 2:1 range for 6:1 | `make port-range` | `benches/port_range.py` on a fit of bench `model`, by default the committed typical fit `tests/cases/model_tt.json` |

The decks are plain ngspice on the schematic. Their outputs go to `build/bench/port_line-CORNER` and `build/bench/port_selector-CORNER`, and the range figures to `build/port/range/figures.txt`.

## The analog line replaces the period-measurement line

In the thesis (section 3.1, "Clock period measurement circuit") the reference runs down a chain of 504 cells of about 80 ps, each two inverters with a latch on its output. The latches freeze one reference period as a count N of whole cells. Each of the 24 phase units then delays the phase before it by N/24 cells, whole cells through a 21:1 clock selector and the remainder through a trim of 1/24 cell (section 3.2, "Multiphase clock generation circuit"). Between measurements the line runs open loop. An XOR of the reference and B24, a passive filter and a comparator ask for a new count once the error has grown past a threshold (section 3.3, "Phase error compensation circuit").

Two things are left that a loop would remove. The count is whole cells, so B24 (our ph24) lands up to one cell early, and tap k carries k/24 of that residue. In the x12 output the last spacing, from ph23 to the next ph0, takes 23/24 of it. The cell delay also moves with supply and temperature after the count is taken, and nothing follows it until the comparator trips.

`benches/port_line.spice` builds the thesis's cell on this kit, two inverters of 1u/0.5u (our receiver gate) with a transmission-gate latch on each output. Twenty cells run on vdd and twenty on 0.99 vdd, both fed from the reference through 1 kOhm and `refrx`, and the cell delay is the mean over twelve cells of both edges.

| corner | cell delay | cells to hold 25 MHz | x12 spacing error, one cell of residue at 50 MHz | one cell at 600 MHz | line drift per 1 % of supply, D = 20 ns |
|---|---|---|---|---|---|
| tt | 87.9 ps | 455 | 10.1 % | 19.0 deg | 424 ps |
| slow | 125.3 ps | 319 | 14.4 % | 27.1 deg | 438 ps |
| fast | 62.7 ps | 638 | 7.2 % | 13.6 deg | 396 ps |
| slow process, -40 C, 1.14 V | 122.0 ps | 328 | 14.0 % | 26.4 deg | 575 ps |

The cell lands near the thesis's 80 ps, and a residue close to one cell breaks the specification's 8 % spacing row at tt and slow. Meeting it needs a cell of at most 70 ps at slow (8 % of T/24 over 23/24 of a cell), so about 35 ps at fast and about 1,150 cells and latches for 25 MHz there. The drift is the larger problem. The cell moves by 2.0 to 2.9 % for 1 % of supply, so 12 mV moves a line counted at 20 ns by 0.4 to 0.6 ns, and a supply change of 0.1 to 0.15 % uses up the specification's 60 ps of deterministic jitter before any re-count. Temperature moves it less but still far too much. At slow process and 1.14 V the cell is 122.0 ps at -40 C and 125.3 ps at 125 C, so a line counted cold runs 0.55 ns long when hot.

The analog line has no step. Every comparison moves D by a times the error, with a between 0.17 and 0.38 over the band ends at tt (`make port-range` on the typical fit), and a supply or temperature drift is just a slow phase error that the loop follows inside its bandwidth of 3.1 to 8.0 % of fref at tt (bench `model`, CI run of 58b1872). What is left in lock is the pump's balance, and the transistor run of bench `loop` reads a static phase error of 3.2 ps at tt, 5.9 ps at slow and -3.2 ps at fast (CI run of 58b1872).

## No NMOS pass-gate selector

The thesis builds its 21:1 clock selector from two levels of single NMOS pass transistors and notes the threshold loss on the high level (section 3.2.3, "Data selector"). It restores the level with an inverter and a PMOS that pulls the passed node to vdd once the inverter has switched (figure 3.7). The thesis also notes that the loss grows as a share of the supply as supplies fall, and on this kit at 1.2 V it is a third of vdd at tt and nearly half at slow process, -40 C.

`benches/port_selector.spice` runs the line as built in band 2 at `vctrl` = 0.48 vdd with a 50 MHz reference through 1 kOhm. Tap 4 drives three paths, each into a copy of the tap buffer loaded as ph0 is:

- the tap buffer alone;
- a 21:1 selector (7:1 then 3:1) of 2u/0.13u NMOS, as wide as the stage's own NMOS switch, with the junctions of the off branches on both levels and a select from a gate on vdd, then the buffer;
- the same selector with the thesis's restoring PMOS (0.5u/0.5u), gated by the buffer's first inverter.

The levels are read 1 ns before tap 4 falls, and the delays are from tap 4 at vdd/2 to each buffer output at vdd/2.

| corner | tap high | passed high | tap buffer, rise / fall | after the selector, rise / fall | added by the selector, rise / fall | added with the restoring PMOS | static current of the buffer's input stage, buffer / selector |
|---|---|---|---|---|---|---|---|
| tt | 1.200 V | 0.783 V | 125 / 133 ps | 887 / 228 ps | +763 / +95 ps | +764 / +148 ps | 0.001 / 5.1 uA |
| slow | 1.140 V | 0.741 V | 174 / 188 ps | 1,256 / 322 ps | +1,082 / +134 ps | +1,077 / +208 ps | 0.001 / 3.7 uA |
| slow process, -40 C, 1.14 V | 1.140 V | 0.600 V | 165 / 180 ps | 5,835 / 260 ps | +5,670 / +80 ps | +5,104 / +188 ps | 0.000 / 4.6 uA |

The selector passes 0.42 V under vdd at tt, 0.40 V at slow and 0.54 V at slow process, -40 C, where the passed level is only 30 mV above vdd/2. At tt and slow the passed node crosses vdd/2 within 35 ps of the tap buffer's output, but the buffer's input stage then sits with both devices on and its output falls slowly, so the buffered rise comes 0.76 ns late at tt and 1.08 ns at slow. At slow process, -40 C the passed node itself needs 1.26 ns to reach vdd/2 and the buffered rise comes 5.7 ns late. The fall is only 0.1 to 0.2 ns late, so the 9.9 ns high phase of the tap shrinks to 4.3 ns there. The restoring PMOS helps little (0.6 ns of the 5.7 ns, nothing at tt and slow), since it only turns on after the inverter that it waits for has switched, and it slows the fall by fighting the pass gates. Our taps therefore reach every receiver through the CMOS tap buffer, the multiplier picks taps by gating its pulse generators, and the bands are picked by PMOS switches in the drains of the bias legs.

## Range cut to 2:1

The thesis covers 25 to 150 MHz (chapter 6, "Overall simulation of the DLL-based clock generator", table 6.1). A counting line only needs cells for that. Our range is set by the bands and the loop gain a = I_cp K_DL / C, which both come from the line's measured figures. `benches/port_range.py` (`weave/port.py`) reads a fit of bench `model` and works out what 6:1 would ask. The typical fit gives these bands:

| band | fmin at v_lo | fmax at v_hi | span | a at v_lo | a at v_hi | exponent p of a ~ D^p |
|---|---|---|---|---|---|---|
| 0 | 16.43 MHz | 29.49 MHz | 1.795 | 0.318 | 0.175 | 1.02 |
| 1 | 22.83 MHz | 40.13 MHz | 1.758 | 0.320 | 0.194 | 0.89 |
| 2 | 31.70 MHz | 55.32 MHz | 1.745 | 0.355 | 0.185 | 1.17 |
| 3 | 45.89 MHz | 75.83 MHz | 1.653 | 0.376 | 0.173 | 1.55 |

The four bands cover 4.61:1 at tt for a range of 2:1, and the rest is the margin for process, supply and temperature. Kept at the same margin, 25 to 150 MHz needs 13.8:1 at tt. At the measured mean span (1.74) and step between bands (1.41) that takes 8 bands, and packed to exactly the 10 % overlap of the range row it takes 6. Either needs a third band bit, where the specification bands the line by two.

With four bands each would have to span 2.07:1 at tt at exactly 10 % overlap, against 1.65 to 1.80 now. Inside a band a falls as the line speeds up, as D^p with p from 0.89 to 1.55 in the typical fit, so a band of 2.07:1 spreads a by 1.9 to 3.09:1. The bandwidth rows (fref/40 and fref/10) leave a between 0.143 and 0.442 at 50 MHz with the measured bias lag, which is 3.10:1, so band 3 would use all but 0.5 % of it at tt. The same reckoning on the fits of bench `model` at slow and fast gives:

| corner | present cover | 6:1 cover | bands, measured step / 10 % overlap | four-band span | p, band 3 | a spread in band 3 of four | a window of the rows | one band over 6:1, least a spread |
|---|---|---|---|---|---|---|---|---|
| tt | 4.61 | 13.8 | 8 / 6 | 2.07 | 1.55 | 3.09 | 3.10 | 4.9 |
| slow | 4.23 | 12.7 | 8 / 6 | 2.03 | 1.86 | 3.74 | 3.07 | 5.0 |
| fast | 4.86 | 14.6 | 8 / 6 | 2.10 | 1.51 | 3.06 | 3.14 | 5.1 |

At slow band 3 spreads a 3.74:1 against a window of 3.07:1, so with four bands one of `bandwidth_low` (at its fast end) and `bandwidth_high` (at its slow end) fails at slow whatever the pump gain, and both fail if a is centred on the window. One band over 6:1, as in the thesis, spreads a by at least 4.9:1 at every corner, so the same holds everywhere.

The top end is out of reach as well. Band 3 at `vctrl` = vdd gives D = 9.59 ns at tt (the line sweep of the fit), which is 104 MHz, and 14.0 ns (71 MHz) at slow, so 150 MHz would need a lighter stage and new bands throughout.

The slow and fast fits come from `signoff sim signoff/apus_weave.toml model --corner slow` (and `fast`), whose folders hold `model_fit.json`, read by `make port-range PORT_FIT=...`. Their bandwidths, 2.80 to 7.41 % of fref at slow and 3.22 to 8.55 % at fast, are within 0.02 points of those of the CI run of 58b1872.
