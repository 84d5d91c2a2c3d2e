# Closed-loop deck: the held pass at ss_125c did not settle in the sign-off run

## 1 What was seen

In the sign-off run of the whole configuration (loop bench at ss_125c, schematic, logic co-simulated, eight benches running side by side), the first held pass at band 3, code 5030 read its ring frequency in one-period windows as 5.07093, 5.05811, 5.06109, 5.06212, 5.06323, 5.06250, 5.06339, 5.06309, 5.06277, 5.06368, 5.06280 and 5.06330 GHz over 12 cycles. No two windows in a row agreed within 50 ppm, so the bench refused the pass and stopped before release. In the standalone run of the same bench at the same corner earlier, the first pass at code 5035 settled after 22.4 ns at 5.0641 GHz, and the loop locked in 6 cycles with a hold of 0.60 LSB.

## 2 Cause

After about 10 ns the windows wander by 30 to 90 ppm from one period to the next, with no trend, so the 50 ppm rule is met only by chance at this corner. A one-period window of the held deck holds 16 ring periods, and the deck is started at the time step and load of the closed run, so the window's own scatter is close to the rule it is judged by. The run that passed met the rule at its 7th window and the sign-off run did not meet it in 12.

## 3 Fix

The held deck is now judged on windows of two reference periods that start every period, and a window counts as settled when the window that starts at its end repeats it within 50 ppm. The two windows share no edge, and each holds 32 ring periods, so the numerical scatter of one edge (0.04 ps rms at tt_25c, 0.14 ps at ss_125c in the sign-off run) moves a window by about 13 ppm instead of 38. In the sign-off run's waveform the one-period windows also carried a wander of about ±100 ppm with a period near 8 ns, which the longer windows average down but do not remove.

## 4 Result

The loop bench was run again at ss_125c (schematic, low-noise SSA, standalone, preset from the DC estimate). The deck now drifts steadily instead of wandering. The first pass at code 5038 read 5.05224, 5.05255, 5.05273, 5.05297 and 5.05302 GHz in its first six cycles and settled after 22.4 ns at +10 605 ppm. The second pass at code 4846 rose from 5.00291 to 5.00466 GHz over nine cycles and settled after 32.0 ns at +905 ppm. The third pass at code 4828 settled after 22.4 ns at −84 ppm, within the 200 ppm preset rule. A pass that has not settled and is more than 2000 ppm off now moves the code without being run again, and the next pass runs 12 cycles.
