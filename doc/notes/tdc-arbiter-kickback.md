# TDC arbiters loading the Vernier taps

## 1 What was seen

The first symmetric block hung a NAND latch arbiter straight on each pair of taps. Bisected at tt_25c and a 4 ps step (slow stages with 4 fins of gate load on the mid node), its thresholds were −12.75, −8.32, −4.41, −0.50, +3.43, +7.15 and +11.32 ps. The outer bins were 4.43 and 4.18 ps against 3.91 and 3.93 ps about zero, and the taps' arrival differences from the same run spanned 11 % less than the thresholds.

Once each tap drove an inverter and a NOR arbiter sat on the inverters, with the flop's clocked input on one arbiter output and an inverter on the other, the same corner at a 1 ps step gave central bins of 3.75 and 4.23 ps, 0.48 ps apart.

## 2 Cause

An arbiter's input capacitance depends on whether its output switches. The later input of a decided pair sees no Miller charge, so each pair's decision changed the load on its taps, and with it the delay of every later stage. A threshold then moved with the decisions of the pairs nearer the centre, and the bins grew outwards.

The second asymmetry has the same root one stage on. The clocked inverter's input devices sit in a stack and take less Miller charge than a plain inverter, so the arbiter output with the flop on it rose faster and won more often.

## 3 Fix

Each tap drives one inverter, which always switches, and the arbiter hangs on the inverters. Each arbiter output drives one inverter of the same size: the one on a feeds the flop, the one on b drives nothing. At tt_25c and a 1 ps step the bins were then 3.02, 2.99, 2.89, 2.94, 2.95 and 2.97 ps, and the taps' arrival differences agree with the thresholds within 0.8 ps, close enough to start each bisection from them.
