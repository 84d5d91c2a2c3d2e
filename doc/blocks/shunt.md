# Shunt, NMOS array from VRING to ground

## 1 Design

The shunt is a set of NMOS devices from VRING to ground with their gates at vg from the SSA. It is built from one unit, an nmos_rvt fin at l=80n, placed beside every DCR fin. Every DCR column line switches one unit, every row line a cell of exactly 32 units, and the base cell has 243 units against the DCR's 180 Ω base resistor. Each unit's g_m is half the supply transconductance (∂I/∂VDD at fixed VRING) of the DCR fin it follows, so that with the SSA's gain of 2 the extra DCR current from a supply step flows through the shunt and not the ring. A row of the DCR and the shunt therefore equals 32 columns of both at every drop and corner, and a step into a row differs from a column step only by the fine cells, which carry no shunt.

A unit gives 11.1 µS at vg = 0.336 V and tt_25c, at a gm/ID near 26 S/A, against the 23 µS supply transconductance of a DCR fin at a 0.18 V drop. The 80 nm length sets that ratio with one fin. The kit's devices are drawn at 20 nm, so the unit's model figures are an extrapolation. The SSA's replica is built from the same unit, so the match depends on the unit's ratio to itself and not on the extrapolated level.

The SSA sets vg's DC level with a replica loop, so that a unit's g_m follows the DCR over process, supply and temperature. The level is 0.336 V at tt_25c.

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

The shunt current and g_m below come from the schematic at tt_25c with VRING at 0.52 V and vg at 0.336 V.

| Rows on | Columns on | Current (µA) | g_m (mS) |
|---|---|---|---|
| 0 | 0 | 102 | 2.71 |
| 0 | 1 | 103 | 2.72 |
| 1 | 0 | 116 | 3.06 |
| 8 | 0 | 210 | 5.56 |
| 16 | 0 | 318 | 8.41 |
| 24 | 0 | 425 | 11.26 |
| 31 | 0 | 520 | 13.75 |
| 31 | 31 | 533 | 14.10 |

Each row cell adds 13.4 µA and 0.356 mS, exactly 32 times a column unit's 0.42 µA and 11.1 µS.

The block contains 191 transistors. The closed-loop deck (spice/kavrel_top.sp) holds 1074.

## 4 Supply testbench

The supply testbench (bench/supply.py) takes the 5 GHz band and code from the shared settled search and measures the DCO at VDD −1 % and +1 % with the shunt on, at that code and at the first and last codes of its row. The largest magnitude of the three is the sensitivity that is judged, because the loop may sit anywhere in the row. The shunt-off runs are made at the 5 GHz code only.

The two runs of a pair start alike, with the SSA's slow nodes preset, so their start transient cancels in the frequency difference. Each run is recorded at a 1 ps step (4 ps with the shunt off), its edges are placed by a cubic through the samples, and the difference is read in 0.5 ns windows from 1 ns on. The pair is read at the first window that agrees with the one before it within 50 ppm of frequency difference or 2 % of it, whichever is larger. A pair that has not settled in two windows is run once more with four, and is refused if it still has not. VRING, vg and the DCR and shunt currents are averaged over the same window.

The table gives the figures from `signoff sim signoff/kavrel.toml supply --corner C` on the schematic with the low-noise SSA, with three entries listed as code, first, last.

| Quantity | tt_25c | ss_m40c | ss_125c | ff_m40c | ff_125c |
|---|---|---|---|---|---|
| Band, code | 1, 7063 | 3, 3045 | 3, 5060 | 0, 2848 | 0, 5103 |
| Sensitivity, shunt on, worst (%/%) | 0.013 | 0.054 | 0.083 | 0.107 | 0.034 |
| Sensitivity at code, first, last (%/%) | 0.011, 0.006, 0.013 | −0.048, −0.054, −0.047 | −0.082, −0.077, −0.083 | −0.104, −0.107, −0.078 | 0.034, 0.030, 0.034 |
| Sensitivity, shunt off (%/%) | 2.22 | 2.49 | 1.80 | 2.20 | 1.75 |
| DCR drop (V) | 0.180, 0.182, 0.180 | 0.186, 0.189, 0.186 | 0.201, 0.202, 0.200 | 0.235, 0.236, 0.231 | 0.239, 0.242, 0.239 |
| Match A·g_m,sh·R_dcr | 0.986, 0.988, 0.980 | 1.003, 1.006, 1.010 | 1.036, 1.028, 1.032 | 1.028, 1.029, 1.016 | 0.970, 0.971, 0.970 |
| Shunt share of DCR current (%) | 12.1 | 10.2 | 14.3 | 8.5 | 11.7 |
| SSA gain in the ±1 % runs | 2.007 | 2.011 | 1.980 | 2.009 | 1.985 |

The match no longer moves across a row, since every column carries its own shunt unit. It spreads from 0.970 to 1.036 over the corners, set by how closely the replica's four DCR fins and 13.3 kΩ resistor follow the DCR at each corner's drop.

The long units put about eleven times the former gate area on vg. The SSA's gain from VDD to vg was therefore checked by an AC analysis with the DCR and shunt as load at a 5 GHz code of the bench's earlier short search and VRING held at its running level. It was within 2.3 % of 2 from 100 kHz to 10 MHz at tt_25c, ss_m40c, ss_125c and ff_m40c (schematic). ff_125c was not run.
