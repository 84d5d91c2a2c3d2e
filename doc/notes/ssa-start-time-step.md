# SSA start runs stalling at a time step too small

## 1 What was seen

The ssa bench's start deck (supply ramp, en from a kit buffer, shunt array as load) stopped with "timestep too small" and NaN on every node, reported at line_on, en or nbias, at the switching events of the SSA's own start: en rising, the fast trim loop handing p over to the slow one, and the dead-zone detector turning. Which corner failed changed with the integration method and the step (trap or gear, 0.5 to 2 ns).

## 2 Cause

At the hand-over the switch between the fast pair's output f and p opened in about a nanosecond while the fast tail turned off, and f was left on a megohm. Runs without that switch, or with f held by 10 kΩ and the switch gates slowed, ran through. The bias lines had only their wire load, and a snap-action feedback on the timer made the hand-over a regenerative event inside one step.

## 3 Fix

f is held at fb by 10 kΩ, the gates of the f-to-p switch and of the fast tail turn over 100 ns through 100 kΩ and 1 pF, the timer edge is sharpened by two inverters instead of positive feedback, and nbias and pbias carry 100 fF each. The start deck uses gear integration at a 1 ns step, and runs at all five corners in 17 to 30 s.
