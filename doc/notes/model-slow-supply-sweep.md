# Model bench: the slow-supply sweep with the rebuilt SSA

## 1 What was seen

The model bench finds the slow supply change that the calibrated loop follows from a DC sweep of a deck that holds copies of the DCR, shunt and SSA at the lock codes, VRING held at each level and the supply swept from 0.8 to 1.2 times VDD. With the rebuilt SSA, whose trim integrator holds its slow node p through a 0.3 nA pair and 40 pF, the sweep's first point needed gmin and source stepping and then the transient operating point at several levels. At tt_25c one level stopped at 0.56 V ("trouble with node en"), and the bench failed after 2142 CPU-seconds (`signoff sim` of the model bench, commit 27e641e, schematic). In the `.ci/run` of e743d3c the same bench overran its 15-minute time-out at tt_25c, ss_m40c and ff_m40c. At ss_125c and ff_125c the sweep ran in 175 CPU-seconds.

## 2 Cause

Each sweep began at 0.8·VDD, where the SSA's operating point is far from the one the deck's nodes start from, and its replica loop has a DC gain as high as its integrator's. The nominal supply's operating point converges at every corner, and a DC sweep takes each point from the one before.

## 3 Fix

Each level is swept in two halves that start at the corner's supply and run outwards, down to 0.8·VDD and up to 1.2·VDD, and the bench joins them in rising supply. The deck of the failed tt_25c run, changed only so, ran its first three levels in about 45 s each with no stepping fallback before the run was stopped. The model bench's time-out is 90 minutes, since it also bisects the TDC's thresholds at its corner.

## 4 Still open

The model bench rerun alone on b4d7b8b (`signoff sim`, schematic) ran the tt_25c sweeps outwards through level 6 of 9 with no stepping fallback, then stopped at level 7 on a singular matrix inside the DCR's fine cell. At ss_m40c and ff_m40c the deck needed the transient operating point even at the corner's own supply, and neither run had ended after about 30 minutes. The bench therefore prints a stopped sweep as `slow_supply_failed = 1`, judged by the project row model_slow_supply_sweep, which is on the pending list, so the bench's loop rows are still read. The deck needs an operating point that converges, for instance the SSA's trim node set from the ssa bench's operating point, or one SSA driving every shunt copy. This path has not been run end to end.

## 5 The SSA swept alone

At DC the SSA's output vg depends on VDD alone, because the shunt gates draw no current. The sweep now runs in two decks. The SSA alone, with its enable buffer, is swept outwards from the corner's supply, and its vg against VDD drives one shared vg node of the DCR and shunt copies through an E source with a table. `signoff sim` of the model bench on the schematic, load about 3 on eight cores, gave these results:

| Corner | SSA sweep | Network sweep | Model bench CPU |
|---|---|---|---|
| tt_25c | ran whole | ran whole, 521 CPU-s | 1277 CPU-s |
| ss_m40c | ran whole | stopped at level 3 of 9 after transient operating points, 4140 CPU-s | 5015 CPU-s |
| ff_m40c | not reached | not reached | failed after 396 CPU-s |

At tt_25c the calibrated loop follows a slow supply fall of 1.90 % and a rise of at least 20 % (the sweep's span), and the static figure is 2.23 %/%. At ff_m40c the bench failed earlier, in the lock estimate's network sweep, which found no operating point (trouble at the kit inverter of row line 0). That sweep had run at ff_m40c before, so the failure there is not yet explained. The model bench's time-out is now 40 minutes, so that a stopped sweep fails the bench and CI still ends within its time. The model rows at ss_m40c and ff_m40c are on the pending list. The DCR and shunt network's DC convergence at the cold corners is the next step. The whole `.ci/run` was not run on this change.

## 6 The cold corners on KLU

Both failures at the cold corners are in the DC operating point of a deck that holds the DCR and shunt with one kit inverter a line. Under `signoff sim` these inverters are the kit's extracted view, with its RC nodes, while the decks built from the project's own netlist take the kit's schematic. The lock estimate's network deck, run alone from the project's netlist at ff_m40c, converged at every code in 43 CPU-s. The deck that `signoff sim` wrote at the same corner was run again by hand with each change, and the results are given in the following table.

| Deck at ff_m40c (signoff netlist) | Solver | Codes converged | CPU (s) |
|---|---|---|---|
| DCR, shunt and SSA, as written | default | 9 of 10, code 4097 lost after the transient operating point | bench stopped at 158 |
| SSA replaced by its own vg (0.3514 V) | default | 8 of 10 | 169 |
| DCR, shunt and SSA, as written | KLU | 10 of 10, dynamic gmin stepping only | 27.5 |

The SSA is therefore not the cause. At the failing codes the default solver reported a singular matrix at the shunt's inner drain nodes and at the self-heating nodes of the kit inverters, and gmin stepping, source stepping and the transient operating point all failed. KLU reached the same codes by dynamic gmin stepping. Its currents agree with the default solver's to within 1.1e-4 at every converged code. Holding vg at the SSA-alone value moved the currents by up to 0.054 %, so that change was not taken.

The slow-supply deck that the ss_m40c bench wrote (four DCR and shunt copies, eight VRING levels) behaved alike. On the default solver the first point of level 3 went through gmin and source stepping to the transient operating point, where the bench had stopped before. On KLU all eight levels ran in 146 CPU-s with dynamic gmin stepping only, and levels 0 to 2 agree with the default solver's to within 1.4e-6.

Two changes follow.

- The network deck runs on the default solver first, so that the corners where it converges keep their tables, and is repeated once on KLU after a failed operating point or a transient step too small. KLU carries no .noise analysis here.
- The slow-supply deck runs on KLU first and is repeated once on the default solver.

Each sweep is therefore tried at most twice, and a second failure stops the bench with the log of each try beside the deck (name.try1.log and name.log).

The model bench was then run whole with `signoff sim` on the schematic, one corner at a time, at a load of 3 to 6 on eight cores. At tt_25c the slow-supply figures are those of section 5, while the sweep took 115 CPU-s against 521. The runs are compared in the following table.

| Corner | Slow supply fall | Slow supply rise | Static figure | Slow-supply sweep CPU (s) | Model bench CPU (s) |
|---|---|---|---|---|---|
| tt_25c | 1.90 % (N = 12) | at least 20 % | 2.227 %/% | 115 | 440 |
| ss_m40c | 1.62 % (N = 14) | 17.5 % (N = 14) | 2.665 %/% | 156 | 486 |
| ff_m40c | 10.57 % (N = 16) | 9.21 % (N = 10) | 2.306 %/% | 93 | 609 |

At ff_m40c the network deck failed on the default solver and ran on its KLU retry. An earlier run at ff_m40c with the retry alone, its slow-supply deck on the default solver, gave the same figures in 208 CPU-s of sweep and 719 of bench. The loop rows at these corners are given in the next table.

| Corner | Bandwidth, low and high N (MHz) | Phase margin (deg) | Random jitter (ps) | Ripple jitter (ps) |
|---|---|---|---|---|
| tt_25c | 18.69 and 19.20 | 57.3 | 2.297 | 0.826 |
| ss_m40c | 20.50 and 21.89 | 56.8 | 2.647 | 2.352 |
| ff_m40c | 18.59 and 19.62 | 57.4 | 1.911 | 2.383 |

The ss_125c and ff_125c corners were not run again on this change.
