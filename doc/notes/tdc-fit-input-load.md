# TDC sweep of the loop bench's fit: outputs loaded as in the deck

## 1 What was seen

The loop bench's TDC sweep (67 sweep steps, 226 ns, sources straight into the kit buffers, the deck's options) stopped at a 4 ps step at tt_25c at 27.85 ns and at ff_m40c at 11.83 ns, with the time step too small at node ref, and was run again at 2 ps (schematic, one ngspice thread). A record of the tt_25c sweep to 27.85 ns shows the output of the kit load inverter on early (load7) falling from 0.72 V to 0.18 V in the last accepted step, and the load inverters on tdc0 to tdc3 switching in one or two steps and ringing by 20 to 30 mV from point to point. These outputs carry no capacitance but their own drains. The same sweep at 4 ps with chgtol 5e-15 C stopped at the same two instants.

## 2 Cause

The load inverters stand in for the logic's inputs, but their own outputs are a node of the bench alone, and they switch faster than the 4 ps step can follow. The stop is the one recorded in the note on the held pass at ff_m40c. In the loop deck the TDC's outputs drive the bridges to the logic and carry 0.6 fF each, with no inverter behind them. Loading the inverters' outputs with 0.6 fF instead had let tt_25c run, but stopped ss_125c at both steps (see the note on the TDC fit's load cells).

## 3 Fix

For the loop bench the sweep puts 0.6 fF on each of the block's eight outputs, as the loop deck does, in place of the load inverters. The TDC block bench keeps its load inverters. The sweeps below ran at 4 ps with the deck's options (load 5 to 6).

| Corner | Thresholds (ps) | LSB (ps) | Central threshold (LSB) | CPU (s) |
|---|---|---|---|---|
| tt_25c | −8.98 −5.98 −2.48 1.02 3.02 5.52 8.52 | 2.917 | +0.35 | 279 |
| ss_125c | −12.05 −7.05 −2.55 2.95 6.95 11.95 16.70 | 4.792 | +0.62 | 278 |
| ff_125c | −7.96 −5.96 −3.46 −1.46 1.55 3.55 6.05 | 2.333 | −0.62 | 285 |
| ss_m40c | −9.97 −6.47 −3.47 0.53 3.53 8.53 13.03 | 3.833 | +0.14 | 230 |
| ff_m40c | −6.92 −5.42 −3.42 −1.92 0.08 1.58 3.08 | 1.667 | −1.15 | 285 |

At ff_m40c the count crosses back once, at the fifth threshold: the step at −0.2 ps reads 5 and the one at +0.3 ps reads 4. The decision there moves with the 4 ps time grid by a fraction of a step, and the loop deck has the same grid, so the fit reads a threshold across such a bubble of one sweep step (0.5 ps) at its midpoint, as it reads every other threshold. A code that crosses back further still sends the sweep to 2 ps. The TDC block bench keeps its strict reading. At tt_25c the LSB is the same as the 2 ps sweep's with the load inverters (2.917 ps), so the loop's gains are unchanged, and the thresholds moved by 0.5 ps, one sweep step. The central threshold at ff_125c is where the 2 ps sweep had it. At ff_m40c the 2 ps sweep with the load inverters gave an LSB of 1.75 ps and a central threshold of −1.42 ps, so the loop's gains there change with this fit.

With every corner's sweep at 4 ps the fit no longer spends a stopped 4 ps sweep and a 2 ps sweep at tt_25c and ff_m40c, about 7 minutes of CPU each.
