# Closed-loop deck at ff_m40c: the held pass at a 4 ps step

## 1 What was seen

The held deck at ff_m40c (schematic, band 0, code 2830 of the DC estimate, logic co-simulated, trapezoidal integration, one ngspice thread, load 3 to 6) was built by the present bench and run with one change at a time. At a 4 ps maximum step it stops at 0.161 ns with the time step too small, the cause unrecorded, and with a singular matrix named at an internal node of the divider's transistor m1p4. The sparse solver stops at the same instant. In the last accepted steps the divider's clock (dclk) falls from 0.44 V to 0.04 V in two steps and the first stage's dynamic node q1y rises from 0.08 V to 0.44 V. No logic input or output moves there, so the bridges play no part. After the failure the step is cut eight times over, to 5e-24 s, and no step converges.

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

## 2 Cause

Each stop falls on the step after a fast edge of a lightly loaded node: the spare phase buffers' outputs before they were loaded, then the divider's clock, then, with 0.6 fF on that clock, the inner node of the reference's kit buffer while the reference was at rest. A load on one node only moves the stop to the next. At ff_m40c these edges take one or two 4 ps steps, and the truncation error cannot shorten the step ahead of them, because the default chgtol of 1e-14 C is larger than the charge of any of these nodes (see the note on the closed cycle's CPU time). The step is therefore cut only after Newton's iteration has failed, and from the state left by such a step no cut converges. Why no cut converges was not found. A 10 ns record at 3 ps shows the current of every ideal source that drives a gate alternating in sign from one point to the next, as trapezoidal integration leaves a capacitor on a fixed voltage undamped, and among the node voltages only the internal drain nodes of transistors at 0 V doing so, by under 0.1 µV.

With chgtol at 1e-15 C the error control does act on these edges and the ff_m40c deck ran through its first nanosecond, but at 608 accepted points a nanosecond, and the tt_25c held window took twice its points (789 against 401 over 1.5 ns).

## 3 Fix

None in the product. The bench keeps running a held pass again at 2 ps where it stops at 4 ps, and ff_m40c's loop costs about twice the CPU of the other corners. Every variant above that ran further either stopped later, moves the ring's frequency (see the note on the interface lines) or costs as many points as the 2 ps step, so the deck's integration, step and tolerances are unchanged.
