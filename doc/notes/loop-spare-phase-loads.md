# Closed-loop deck at ff_m40c: bare outputs that stopped trap integration

## 1 What was seen

The first held pass at ff_m40c (schematic, band 0, code 2846, 4 ps maximum step, trapezoidal integration) stopped at 0.839 ns with the time step too small, and ngspice named node xtop.xref.an, the inner node of the reference's kit buffer. A copy of the deck stopped at 1 ns stops at the same instant (30 s CPU). After the first reference edge the current of the reference source alternates between +0.52 µA and −0.52 µA from one time point to the next and does not decay, because trapezoidal integration has no damping for a gate driven straight from an ideal source. At the stop, however, the reference and its buffer are at rest, and the nodes that moved in the last accepted step are the outputs of the phase buffers on ph5 and ph1.

The short held decks below (ff_m40c, schematic, one ngspice thread, load 4 to 9 on the shared machine) were each run to 3.2 ns.

| Deck change | Result | CPU (s) |
|---|---|---|
| none | stopped at 0.839 ns (xtop.xref.an) | 30 |
| 4 kΩ and 1 fF between the reference source and its gate | stopped at 0.263 ns (xtop.row_n0) | 16 |
| the same on the reference and every logic line | stopped at 0.464 ns (row0) | 39 |
| as above, with trtol = 1 or itl4 = 40 | stopped at 0.464 ns, same time points | 26, 30 |
| as above, with xmu = 0.49 | stopped at 0.664 ns (row0) | 26 |
| as above, 2 ps maximum step | ran to 3.2 ns | 67 |
| as above, gear integration | ran to 3.2 ns | 46 |
| 2 fF on each spare phase-buffer output | ran to 3.2 ns | 59 |
| 1.4 fF on each spare phase-buffer output, sources unchanged | ran to 3.2 ns | 38 |
| 0.6 fF on each spare phase-buffer output, sources unchanged | ran to 3.2 ns | 42 |

In the stop at 0.464 ns the phase buffer on ph6 had just pulled its output (dummy6) from 0.76 V to 0.31 V in one 4 ps step, and the next step was cut to 15 fs, where Newton's iteration settled on 11 V at dummy6 and ±0.2 A in vdd_clk. The node that ngspice names is not where the fault is: in the earlier runs at ff_m40c the name changed between row0 and ref with the solver alone.

The TDC bench at the deck's step stops in the same way. With 10 sweep steps at tt_25c it stops at 27.85 ns (node ref) and with 30 at ff_m40c at 11.83 ns. In both the last accepted step holds a fall of the early output and of the load inverter on it (load7), whose output carries no capacitance at all, while the reference is at rest.

## 2 Cause

Seven of the ten phase buffers (ph1 to ph7) drive no block, so their outputs carry only the 0.15 fF wire and switch in about 2 ps at ff_m40c. The TDC bench's load inverters have bare outputs too. The trapezoidal rule rings on such a node at a 4 ps step, and a trtol of 1 leaves the time points unchanged, so the step is set by the maximum step and by failed Newton iterations only and never shrinks ahead of these edges. The undamped current of the source-driven gates is real but was not the cause, since damping it moved the stop without removing it.

## 3 Fix

The loop deck puts the load of one logic input (0.6 fF) on every phase-buffer output that no block and no port takes, and the TDC bench, when run for the loop bench, puts the same load on its load inverters' outputs. The sources and the 4 ps trapezoidal step stay as they were. The ff_m40c held deck with this load ran to 3.2 ns. The TDC sweep at ff_m40c with 30 steps ran to its end at 4 ps (107.6 ns, 100 s CPU), and the whole sweep at tt_25c ran at 4 ps (226 ns, 234 s CPU). Its thresholds lie within 1 ps of the 2 ps sweep's (the sweep step is 0.5 ps), and its LSB is 2.917 ps at both steps.

A 3 ns held deck at tt_25c (schematic, band 1, code 7026) gave the ring 5.029960 GHz from 1 to 3 ns without the load and 5.029947 GHz with it (−2.7 ppm), with the ring's edges within 18 fs of each other. Its two 1.2 ns windows moved by −8.6 and +6.0 ppm. With 1.4 fF, the divider clock's gate load, they moved by −11 and −38 ppm, so the smaller load was kept. The same deck run twice agrees to 0 fs.

The load does not remove every such stop. The bench's own first guess at ff_m40c, now that the DC estimate accepts this corner, is band 0, code 2830 and 0.715 MHz a code (fit 12.4 CPU minutes). The held deck at that code stopped at 0.161 ns, on the step after an edge of the divider's first stage (q1y, q1e), and ngspice recorded no node. The same deck at a 2 ps step ran to 1 ns (27 s). Where a held pass stops at 4 ps, the bench therefore runs it again at 2 ps and keeps 2 ps for every later pass and for the closed run, drops the passes made at 4 ps from the secant because the ring's frequency moves with the step, and prints the step as `deck_step_ps`. At such a corner the closed cycles cost about twice as much.

The whole TDC sweep at ff_m40c at 4 ps now runs to its end, but its code is not monotonic around ones = 5 (LSB 1.75 ps, under half the step), so the loop bench still takes that corner's thresholds at 2 ps.

The phase buffers' outputs belong in the top netlist, so the load would sit better on the dummy nets of the top than in the bench. Whether the pass at ff_m40c now finds its settled code and locks needs a whole loop run, which was not made.
