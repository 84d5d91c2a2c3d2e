# Closed-loop deck: the held pass at ss_125c did not settle in the sign-off run

## 1 What was seen

In the sign-off run of the whole configuration (loop bench at ss_125c, schematic, logic co-simulated, eight benches running side by side), the first held pass at band 3, code 5030 read its ring frequency in one-period windows as 5.07093, 5.05811, 5.06109, 5.06212, 5.06323, 5.06250, 5.06339, 5.06309, 5.06277, 5.06368, 5.06280 and 5.06330 GHz over 12 cycles. No two windows in a row agreed within 50 ppm, so the bench refused the pass and stopped before release. In the standalone run of the same bench at the same corner earlier, the first pass at code 5035 settled after 22.4 ns at 5.0641 GHz, and the loop locked in 6 cycles with a hold of 0.60 LSB.

## 2 Cause

After about 10 ns the windows wander by 30 to 90 ppm from one period to the next, with no trend, so the 50 ppm rule is met only by chance at this corner. A one-period window of the held deck holds 16 ring periods, and the deck is started at the time step and load of the closed run, so the window's own scatter is close to the rule it is judged by. The run that passed met the rule at its 7th window and the sign-off run did not meet it in 12.

## 3 Fix (not made yet)

Judge the held deck on windows of two or more reference periods, or on a straight-line fit over the last several windows, with the 50 ppm rule applied to the fitted drift, and give the pass more cycles before it is refused. Until then the loop rows at ss_125c stand on the pending list.
