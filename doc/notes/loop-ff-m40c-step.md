# Closed-loop deck at ff_m40c: the held pass at a 4 ps step

## 1 What was seen

The held deck at ff_m40c (schematic, band 0, code 2830 of the DC estimate, logic co-simulated, trapezoidal integration, one ngspice thread, load 3 to 6) was built by the present bench and run with one change at a time. At a 4 ps maximum step it stops at 0.161 ns with the time step too small, the cause unrecorded, and with a singular matrix named at an internal node of the divider's transistor m1p4. The sparse solver stops at the same instant. In the last accepted steps the divider's clock (dclk) falls from 0.44 V to 0.04 V in two steps and the first stage's dynamic node q1y rises from 0.08 V to 0.44 V. No logic input or output moves there, so the bridges play no part. After the failure the step is cut eight times over, to 5e-24 s, and no step converges.

| Deck change | Result |
|---|---|
| none | stopped at 0.161 ns |
| sparse solver instead of KLU | stopped at 0.161 ns |
| 0.6 fF on the divider's internal node m1b or q1 | stopped at 0.161 ns |
| 0.6 fF on dclk | ran to 0.4 ns |
| gear integration | ran to 0.4 ns |
| xmu 0.45 | ran to 0.4 ns |
| xmu 0.49 | stopped at 3.03 ns |
| 3 ps maximum step | stopped at 22.2 ns |
| 2 ps maximum step (the bench's fallback) | ran both held passes of the last whole-loop run (codes 2830 and 2803) |

At 3 ps the deck ran its first 10 ns at 4.3 Newton iterations a point with no step rejected, but over the whole 22 ns it averaged 9.0, and its steps broke up after the reference's falling edge at 21.3 ns before the stop. At 2 ps the first 1.5 ns took 3.8 iterations a point and at 3 ps 4.2.

## 2 Cause

Not found. A 10 ns record at 3 ps shows every ideal source that drives a gate (the reference and the interface lines) with a current that alternates in sign from one point to the next, as trapezoidal integration leaves a capacitor on a fixed voltage undamped, and the transistors' internal drain nodes at 0 V alternating by under 0.1 µV. Neither reaches a node voltage that matters. The stops move with the step and with damping of the integration but follow no one node, so a load, a damping factor or a 3 ps step would only move them.

## 3 Fix

None in the product. The bench keeps running a held pass again at 2 ps where it stops at 4 ps, and ff_m40c's loop costs about twice the CPU of the other corners. The deck's integration and step are unchanged, because every damped or coarser variant above either stopped later or moves the ring's frequency (see the note on the interface lines).
