# Shunt, NMOS array from VRING to ground

## 1 Design

The shunt is a set of NMOS devices from VRING to ground with their gates at vg from the SSA. It is built from one unit, an nmos_slvt fin at l=235n over its own 18.8 kΩ source resistor, placed beside every DCR fin. Every DCR column line switches one unit, every row line a cell of exactly 32 units over 18.8k/32, and the base cell has 183 units, one for each fin's worth of the DCR's 158 Ω base resistor. Each unit's g_m is half the supply transconductance (∂I/∂VDD at fixed VRING) of the DCR fin it follows, so that with the SSA's gain of 2 the extra DCR current from a supply step flows through the shunt and not the ring. A row of the DCR and the shunt therefore equals 32 columns of both at every drop and corner, and a step into a row differs from a column step only by the fine cells, which carry no shunt.

A unit gives 16.6 µS at vg = 0.403 V and tt_25c, against the 33 µS supply transconductance of a DCR fin at a 0.18 V drop. The unit runs in moderate inversion (its device's g_m/I_D near 10 S/A, against 26 for a short unit in weak inversion), and its source resistor takes about a third of any gate swing (g_m·Rs near 0.45), so the shunt current follows vg, which moves by 2·ΔVDD, almost linearly. A unit in weak inversion without it follows exp(vg/nVt), and its square term makes the ring's frequency fall for a supply change of either sign (note on shunt linearity). The kit's devices are drawn at 20 nm, so the unit's model figures are an extrapolation. The SSA's replica is built from the same unit, so the match depends on the unit's ratio to itself and not on the extrapolated level.

The SSA sets vg's DC level with a replica loop, so that a unit's g_m follows the DCR over process, supply and temperature. The level is 0.403 V at tt_25c.

A row or column cell is switched at its gate. When its line is low, a one-fin PMOS passes vg to the cell, and when the line is high a one-fin NMOS grounds the cell gate. The base cell is switched the same way by en, inverted inside the block from vring, so the block needs no vdd pin. Its pass gate has four fins, because the base cell's gate is the largest on vg.

## 2 Ports

The table lists the ports in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| vring | inout | Ring supply, drain of every cell |
| vg | input | Gate drive from the SSA |
| en | input | Shunt enable from a BUFx2, active high |
| row_n0 to row_n30 | input | DCR row lines from the INVx1 drivers, active low |
| col_n0 to col_n30 | input | DCR column lines from the INVx1 drivers, active low |
| vss | supply | Ground |

## 3 Performance

The shunt current and g_m below come from operating points of the block alone at tt_25c, with VRING at 0.52 V and vg at 0.4033 V, the ssa bench's level there (g_m from vg ± 1 mV, schematic).

| Rows on | Columns on | Current (µA) | g_m (mS) |
|---|---|---|---|
| 0 | 0 | 424.5 | 3.040 |
| 0 | 1 | 426.9 | 3.057 |
| 1 | 0 | 498.8 | 3.572 |
| 8 | 0 | 1018.3 | 7.293 |
| 16 | 0 | 1612.0 | 11.546 |
| 24 | 0 | 2205.8 | 15.798 |
| 31 | 0 | 2725.3 | 19.520 |
| 31 | 31 | 2797.2 | 20.034 |

Each row cell adds 74.2 µA and 0.532 mS, 32 times a column unit's 2.32 µA and 16.6 µS. The shunt carries 37 % of the DCR's current at the 5 GHz code at tt_25c, against about 10 % for a unit in weak inversion, and this is the price of its linearity in power (Kavrel datasheet, section 6).

The block contains 191 transistors and 63 resistors. The closed-loop deck (spice/kavrel_top.sp) holds 1074 transistors.

## 4 Supply testbench

The supply testbench (bench/supply.py) takes the 5 GHz band and code from the shared settled search. At that code and at the first and last codes of its row it runs the DCO with the shunt on at VDD −1 %, at nominal VDD and at +1 %. The figure of a side is the frequency change from the nominal run per 1 % of supply, with its sign, so a DCO that follows the supply reads negative on the low side and positive on the high side. The judged sensitivity is the largest magnitude of the six side figures, because the loop may sit anywhere in the row and a frequency that falls for a supply change of either sign misses the limit as surely as one that follows the supply. The centred figure, f(+1 %) less f(−1 %) over their mean and the 2 % span, is printed beside it but not judged, because it cancels every even-order term of the response. The shunt-off and static runs are made at the 5 GHz code only, as a pair at −1 % and +1 % read by the centred figure.

The three shunt-on runs of a code start alike, with the SSA's slow node p preset to its level at nominal VDD moved by the supply step through C1, so their start transient cancels in each side's difference from the nominal run. Each run is recorded at a 1 ps step (4 ps for the shunt-off and static pairs), its edges are placed by a cubic through the samples, and the differences are read in 0.5 ns windows from 1 ns on. The runs are read at the first window in which both side differences agree with the window before within 50 ppm of frequency or 2 % of the difference, whichever is larger. Runs that have not settled in three windows are run once more with six, and are refused if they still have not. VRING, vg and the DCR and shunt currents are averaged over the same window. The drop, match and shunt share are taken at the mean of the two sides, because the SSA gain in the match is the slope of vg between them.

The sensitivity figures that the testbench prints are listed below, in %/%.

| Figure | Meaning |
|---|---|
| sensitivity | Judged figure, the largest magnitude of the side figures at the three codes |
| sensitivity_low, sensitivity_high | Side figures at the 5 GHz code, VDD −1 % and +1 % against nominal |
| sensitivity_centred | Centred figure at the 5 GHz code |
| first_sensitivity_low, first_sensitivity_high, first_sensitivity_centred | The same at the first code of the row |
| last_sensitivity_low, last_sensitivity_high, last_sensitivity_centred | The same at the last code of the row |
| sensitivity_off | Centred figure with the shunt off |
| sensitivity_static | Centred figure with the shunt on and every node at its own operating point |

The table gives the figures of the supply testbench in the `.ci/run` of b72d145 (schematic), with three entries listed as code, first, last. Every corner meets the limit of 0.15 %/%.

| Quantity | tt_25c | ss_m40c | ss_125c | ff_m40c | ff_125c |
|---|---|---|---|---|---|
| Band, code | 2, 3784 | 3, 3621 | 3, 5376 | 0, 4053 | 1, 3490 |
| First and last codes of the row | 3584, 3839 | 3584, 3839 | 5376, 5631 | 3840, 4095 | 3328, 3583 |
| Sensitivity, judged (%/%) | 0.065 | 0.093 | 0.140 | 0.057 | 0.048 |
| Low side (%/%) | −0.024, −0.023, −0.027 | −0.014, −0.012, −0.017 | +0.039, +0.039, +0.046 | −0.053, −0.032, −0.057 | −0.047, −0.047, −0.048 |
| High side (%/%) | −0.064, −0.065, −0.061 | −0.090, −0.093, −0.087 | −0.132, −0.132, −0.140 | +0.003, −0.018, +0.008 | −0.012, −0.012, −0.011 |
| Centred figure (%/%) | −0.020 | −0.038 | −0.085 | +0.028 | +0.017 |
| Sensitivity, shunt off (%/%) | 2.08 | 2.44 | 1.80 | 2.15 | 1.67 |
| Static sensitivity, shunt on (%/%) | 2.47 | 2.84 | 2.21 | 2.92 | 2.00 |
| DCR drop at the code (V) | 0.218 | 0.186 | 0.200 | 0.234 | 0.266 |
| Match A·g_m,sh·R_dcr at the code | 1.004 | 1.010 | 1.033 | 0.990 | 0.990 |
| Shunt share of DCR current (%) | 36.9 | 39.4 | 39.0 | 47.4 | 36.9 |
| SSA gain in the ±1 % runs | 2.006 | 2.005 | 1.996 | 2.004 | 2.007 |

The even part left, the mean of the two sides at the code, is −0.025 to −0.052 %/%, against −0.20 to −0.42 %/% with units in weak inversion. The largest figure is at ss_125c, where the match of 1.033 over-cancels the linear term, and the high side at the row's last code reads 0.140 %/%. The shunt's share of the DCR's current, 37 to 47 %, is the cost of the units' linearity in supply current.

The SSA's gain from VDD to vg with the DCR and shunt as load is within 1 % of 2 from 1 kHz to 10 MHz at every corner in the ssa bench.
