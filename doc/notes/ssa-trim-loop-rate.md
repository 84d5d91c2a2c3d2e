# SSA trim loop: a ripple band down to 1 kHz

## 1 What was seen

The first SSA took vg's level from its replica loop through 200 MΩ with 2 pF on the input node p, and the replica comparator's gain of about 8 put the loop's crossover near 3 kHz. Its gain from VDD to vg was 1.81 at 10 kHz (model bench network deck, tt_25c), so the ripple band did not reach down to 1 kHz. After power-up it also held vg near 0.625 V for about 1 ms, because p and the comparator node settled through the same slow path.

## 2 Cause

The replica sees vg with its ripple, so any trim loop takes the supply term out of vg below its own crossover. A gain within 3 % of 2 at 1 kHz needs a crossover at or below about 250 Hz for a first-order loop, and a loop that also holds the replica's balance to a fraction of a millivolt needs a high DC gain. With 40 pF on p, 100 Hz and a comparator gain G of 5, the integrator's transconductance is about 2.5 nS, a pair at a fraction of a nanoampere. A resistor in its place would be several hundred megohms and would define vg's level only to the comparator's finite gain.

## 3 Fix

The trim loop is an integrator on p: a p-channel pair at 0.3 nA (tt_25c) compares the replica node cmp with the mirror diode dy and charges C1, which is also the capacitor that couples vdd into p. Its crossover lies between about 80 Hz (ss_m40c) and 220 Hz (ff_125c), estimated from the gain at 1 kHz and 1 MHz in the ssa bench. A second pair at 8 µA, switched onto p while the start timer runs, settles p in about a microsecond, and a divider holds p at 0.17·VDD while en is low, so that the supply ramp's current through C1 has a path.
