# Closed-loop deck at ff_m40c: the held pass at a 4 ps step

## 1 What was seen

The held deck at ff_m40c (schematic, band 0, code 2830 of the DC estimate, logic co-simulated, trapezoidal integration, one ngspice thread, load 3 to 6) was built by the present bench and run with one change at a time. At a 4 ps maximum step it stops at 0.161 ns with the time step too small, the cause unrecorded, and with a singular matrix named at an internal node of the divider's transistor m1p4. The sparse solver stops at the same instant. In the last accepted steps the divider's clock (dclk) falls from 0.44 V to 0.04 V in two steps and the first stage's dynamic node q1y rises from 0.08 V to 0.44 V. After the failure the step is cut eight times over, to 5e-24 s, and no step converges.

| Deck change | Result |
|---|---|
| none | stopped at 0.161 ns |
| sparse solver instead of KLU | stopped at 0.161 ns |
| 0.6 fF on the divider's internal node m1b or q1 | stopped at 0.161 ns |
| 0.6 fF on dclk | stopped at 0.934 ns (node xtop.xref.an) |
| gear integration | ran to 0.4 ns |
| xmu 0.45 | ran to 0.4 ns |
| xmu 0.49 | stopped at 3.03 ns |
| 3 ps maximum step | stopped at 22.2 ns |
| chgtol 1e-15 C | ran to 1 ns, 608 accepted points a nanosecond |
| 2 ps maximum step (the bench's fallback) | ran both held passes of the last whole-loop run (codes 2830 and 2803) |

At 3 ps the deck ran its first 10 ns at 4.3 Newton iterations a point with no step rejected, but over the whole 22 ns it averaged 9.0, and its steps broke up after the reference's falling edge at 21.3 ns before the stop. At 2 ps the first 1.5 ns took 3.8 iterations a point and at 3 ps 4.2.

The same deck was then run again, to 0.4 ns unless a longer run is given, with the changes below. The whole held pass is 19.7 ns (6 reference cycles). CPU figures are ngspice's user time at a load of 4.5 to 5.5.

| Deck change | Result |
|---|---|
| itl4 3, 30 or 100 | stopped at 0.161 ns |
| trtol 1 | stopped at 0.161 ns |
| gmin 1e-10 | stopped at 0.161 ns (node ref) |
| rshunt 1e8 or 1e11 instead of 1e9 | stopped at 0.161 ns |
| pivtol 1e-20 | stopped at 0.161 ns |
| pivrel 0.1 | stopped at 0.161 ns (node ref) |
| pivrel 1e-5 | no operating point |
| drain and source of m1p4 swapped | stopped at 0.161 ns |
| the logic, its bridges and line sources replaced by constant sources at the reset levels | stopped at 0.161 ns (node early) |
| xmu 0.45, whole pass | stopped at 2.12 ns |
| gear integration, whole pass | ran, 351 s, settled at +10 743 ppm |
| chgtol 5e-15 C, whole pass | ran, 340 s, 6448 points, settled at +5515 ppm |
| chgtol 3e-15 C, whole pass | ran, 404 s, 7989 points, settled at +5635 ppm |
| chgtol 2e-15 C, whole pass | ran, 459 s, 9434 points, settled at +5581 ppm |
| 2 ps maximum step, whole pass | ran, 373 s, 9863 points, settled at +3826 ppm |

Over the first 3 ns the deck with chgtol 5e-15 C took 991 accepted and 324 rejected points and 5274 Newton iterations (73 s), and the 2 ps deck 1513 accepted points and 5875 iterations (79 s).

## 2 Cause

Each stop falls on the step after a fast edge of a lightly loaded node: the spare phase buffers' outputs before they were loaded, then the divider's clock, then, with 0.6 fF on that clock, the inner node of the reference's kit buffer while the reference was at rest. A load on one node only moves the stop to the next. At ff_m40c these edges take one or two 4 ps steps, and the truncation error cannot shorten the step ahead of them, because the default chgtol of 1e-14 C is larger than the charge of any of these nodes (see the note on the closed cycle's CPU time). The step is therefore cut only after Newton's iteration has failed.

The logic plays no part, since the deck without it stops at the same instant. At the last accepted point no transistor shows an unusual value, but after the stop ngspice's `show` lists BSIM-CMG instances with NaN for gm and gds, thresholds near 1e6 V and drain currents near 1e41 A. The first attempt after the edge fails within four Newton solves (itl4 3 stops exactly as itl4 100 does), and KLU then finds the matrix singular at every cut. ngspice starts each cut from the last iterate of the failed attempt: it leaves its previous solution vector as it was, and the OSDI devices take their bias from that vector, whereas the built-in models restart from their stored state of the last accepted point. So once one attempt has run away, every smaller step starts from the same wrong bias and none converges. Which device first runs away was not found. Forcing small steps across the edge avoids the stop: the TDC sweep at tt_25c, which stopped at 27.85 ns at 4 ps in the same way, ran to 30 ns with breakpoints every 10 ps from 27.70 to 27.89 ns.

A charge tolerance of 5e-15 C makes the step control see the edges of the divider, and the ff_m40c held pass ran whole at 4 ps. The smaller tolerance costs rejected points and not only accepted ones, so that deck took 0.91 times the CPU of the same pass at 2 ps. It moves the ring's settled frequency by 1690 ppm against 2 ps, as any change of step does, so the held passes must set the code at the setting of the closed run.

## 3 Fix

The bench tries three settings in turn for every held pass and for the closed run: 4 ps with the default chgtol (the deck's own), 4 ps with chgtol 5e-15 C, and 2 ps. A pass that stops at one setting is run at the next, every later pass and the closed run keep that setting, and the passes made before it are dropped from the secant. A closed run that stops is run again with its held passes at the next setting, starting from the accepted code. The bench prints `deck_step_ps` and, at the second setting, `deck_chgtol_fc`. The decks at tt_25c, ss_125c, ss_m40c and ff_125c run at the first setting, so their time grid and figures are unchanged. A load on dclk, which the design does not have beyond its wire, was not added.

The whole loop at ff_m40c on this setting is recorded in the closed-loop bench document (section 9). Every held pass and the closed run (73 cycles) ran at 4 ps without a stop, but with the TDC thresholds of the 2 ps sweep the loop held its edge near −3 ps at a code of −1.5 LSB to cycle 42 and did not lock by the bench's rule. Because the setting saves only about a tenth of the CPU against 2 ps, ff_m40c stays the loop's most costly corner. A setting that keeps the 4 ps deck's own cost at ff_m40c needs the first attempt after such an edge to converge, or ngspice to restart a cut from the accepted point, and neither was found.

## 4 With the release in one run

With the release in one run, the local copy of the TDC block with a DC path on each dynamic node and `rshunt=1e9` kept (the operating point at ff_m40c fails without it, see the note on the deck without rshunt), the held deck at code 2830 ran a standalone 20 ns at the 4 ps step with the default chgtol (319 s CPU, 5371 points, load near 5). The same deck under the bench, which pauses it at 15.2 ns and resumes, stopped at the 4 ps step, so the default setting still holds only by the chance of its time grid. The bench went on at 4 ps with a chgtol of 5e-15 C: codes 2830 (+5522 ppm, 403 s for 5 cycles) and 2789 (+161 ppm, 335 s), released from the second, and 72 closed cycles at about 59 s each, 84.8 CPU minutes without its 6.6-minute fit (load 3.3 to 6.9). A closed cycle there costs 1.37 times one at tt_25c on the same machine (43.1 s). The loop held its edge near −3 ps while the TDC read −0.5 LSB, its first 32-cycle stay began at cycle 41, and the code agreement was 1.69 LSB, as with the landed TDC before. Until a whole run at the deck's own setting is shown, ff_m40c counts at the cost of the tighter chgtol, which is within a tenth of the 2 ps cost.

## 5 The divider's first stage and the cold edges

The held deck of the present bench at ff_m40c (schematic, band 0, code 2830, operating point from the lines of code 2829, no `rshunt`, the spare loads in the bench, nominal TDC thresholds) was built once and run standalone at the 4 ps step with the default chgtol, one change at a time. Each run pauses at 15.22 ns as the bench does and goes on to 20 ns unless it stops. The same deck under the bench stopped at 3.741 ns with the cause unrecorded. The table below gives ngspice's own analysis time, operating point included, at a load of 2 to 6.

| Deck change | Result | Points (accepted, rejected) | Analysis CPU (s) |
|---|---|---|---|
| none, to 1 ns | ran | 281, 43 | 28.5 |
| none | stopped at 3.741 ns, cause unrecorded | 1013, 190 | 62.9 |
| none, run to 20 ns without the pause | stopped at 3.741 ns | 1013, 190 | 60.8 |
| 0.6 fF on the TDC's unloaded outputs (ry4 to ry6, dy0 to dy2) and on refc | stopped at 4.542 ns (node xtop.row_n0) | 1227, 224 | 59.2 |
| 0.2 fF on the same nodes | stopped at 1.738 ns (node tdc0) | 478, 94 | 37.6 |
| 0.6 fF on q1x, q1y, q1d, q1e, m1x, m1y, m1c and m1e of the divider | ran to the pause at 15.22 ns | 4079, 697 | 135.7 |
| 0.6 fF on q1y and q1e | stopped at 12.691 ns, on div's rising edge | 3401, 592 | 123.5 |
| 0.3 fF on q1y and q1e | ran | 5360, 928 | 168.8 |
| every cwire doubled to 0.3 fF | ran | 5347, 918 | 160.8 |
| 25 °C instead of −40 °C | ran | 5068, 0 | 136.2 |

Every stop without a load on the divider came on the step after one event. In a single 4 ps step the divider's clock (dclk) falls to about 0 V, the first stage's precharged node q1y rises from about 0.08 V to 0.42 V, and q1e falls from 0.43 V to between 0.18 and 0.25 V. This happens every 0.4 ns, whenever q1y has been discharged, and the run with the TDC loads met it twelve times in its 4.5 ns, stopping on the twelfth. At 0.158 ns that run passed the event with q1y at 0.432 V, q1e at 0.254 V and dclk at 0.046 V, and at 4.539 ns it stopped after nearly the same state (0.423 V, 0.255 V and −0.003 V). Whether a pass survives therefore depends on where the 4 ps grid cuts the edge. Running the deck to 20 ns without the pause gave the same grid and the same stop, so the grid is set by the deck and not by the length of the run.

After the stop ngspice's `show` gives NaN for ids, gm, gds and vth in all 1236 BSIM-CMG instances, not only near the divider. The first failed Newton solve thus leaves NaN in the whole solution vector, and every shorter step starts from it, as section 2 describes. ngspice keeps no iterate before that solve, so the instance that makes the first NaN was not found.

At −40 °C about one time point in six is rejected, and since the truncation error does not act on these nodes at the default chgtol (section 2), these are failed Newton solves. The same deck at 25 °C, with the same fast models and supply, ran 20 ns without a single rejected point. The cold fast edges make Newton's iteration fail often, and a stop is the rare failure that ends in NaN.

No node was found that lacks a capacitance the layout would have. The extracted view of the kit's INVx1 gives 0.11 fF to ground on its output and 0.13 fF on its input, about the 0.15 fF wire load that every node of the hand-drawn blocks carries already. A load of 0.6 fF on q1y and q1e moved the stop to div's next rising edge, as the loads of section 1 moved it from node to node. The runs that went through (0.3 fF on q1y and q1e, and every wire load doubled as in the layout step) each ran on one time grid only, so they show no more than the standalone run of section 4 did. Both were therefore run under the bench at 4 ps as well.

The bench's own runs at ff_m40c, each with every pass at 4 ps and the default chgtol and no fallback, are listed below (nominal 3 ps TDC thresholds, load 4.5 to 5.8). CPU is the bench's figure for each pass.

| Deck change | Held passes | Closed run |
|---|---|---|
| none | 2830 stopped at 3.741 ns | none |
| 0.3 fF on q1y and q1e | 2830 settled at −2559 ppm (139 s), 2849 stopped at 3.059 ns | none |
| every cwire doubled to 0.3 fF | 2830 at −6184 ppm (135 s), 2876 at +201 ppm (135 s), 2875 at +57 ppm (151 s) | 16 cycles without a stop in 7.4 CPU minutes, where the run was ended |

The load on q1y and q1e stopped in its second pass, so it is no cure. With every wire load doubled the deck ran three held passes and 16 closed cycles at 4 ps, at 28 s a closed cycle. That deck is the layout step's and not the design's, and three passes are three more grids, not a proof. At code 2830 it put the ring 3032 ppm below the schematic deck's pass at 2 ps (−3152 ppm), so it cannot stand in for the schematic deck in sign-off.

The cause of the stop is the cold fast corner's edges against the 4 ps grid, with a Newton failure that turns into NaN, and not a capacitance that the netlist lacks. The deck keeps its 2 ps start at ff_m40c. Still open are the instance that makes the first NaN, which needs ngspice to keep the iterates of a failed solve, and a whole loop run of the layout step's deck at 4 ps.
