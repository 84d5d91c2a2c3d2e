# SSA operating point with the trim integrator

## 1 What was seen

With the trim integrator in place, the operating point of the ssa bench's AC deck (SSA, shunt array, DCR and 33 kit inverters) and of the model bench's network deck failed at ss_m40c and ff_m40c in about one case in four, after 90 to 300 s of gmin and source stepping. The SSA alone converged at every corner. The dynamic gmin stepping stalled near a gmin of 1e-10 S, which marks a fold in its path.

## 2 Cause

Three things made the path hard. The start timer's 2.6 MΩ resistor left its node defined through megohms, and a deck converged in 3 s with 100 kΩ in its place. The replica's zone without error far above V0 (note "SSA replica without error far above V0") gave a second, false solution while gmin pulled on the nanoampere nodes. And the trim pair at 0.15 nA with a comparator gain of 10 was weaker than gmin times its node levels over much of the stepping.

## 3 Fix

The timer's capacitor is charged by a copy of the reference current, with 20 MΩ to vdd for the time the reference is off. The dead-zone detector steers the trim pairs' tails. The comparator gain went from 10 to 5 and the trim tail from 0.15 to 0.3 nA, which keeps the loop's bandwidth. Nodes that were defined only through off devices got explicit resistors (the fast tail, the NAND stack, the slow mirror chain), and p got 1 GΩ to fb, which the OTA holds within its input error of p. With these, 25 decks converged in 5 to 15 s each: the ssa bench's AC deck at rows 11, 19 and 27 at all five corners, and the model bench's network deck with a fixed ring load at codes 2848, 5060 and 7063 (three at tt_25c and ff_125c, two at ss_125c, one at ss_m40c and ff_m40c).
