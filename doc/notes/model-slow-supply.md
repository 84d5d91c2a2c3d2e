# Slow supply change after calibration

## 1 What was seen

The model bench finds, at every N and in every band that band search may select, the supply change from the corner's supply at which the band's floor code (supply rising) or top code (supply falling) itself runs at the target. Beyond it the calibrated loop cannot follow with a legal code. The frequency plan asks for about ±2 % of supply. At tt_25c the loop follows a fall of only 1.91 % at N = 12 in band 0, and at ss_m40c only 1.70 % at N = 14 in band 2 (`signoff sim`, schematic blocks, commit 56bc7b4). In the cold starts of the same ss_m40c run the logic's band search did take band 2 at N = 14.

## 2 Cause

Both are the lower of two legal bands. On the model bench's curves band 0's top code reads 67.1 counts at N = 12 at tt_25c, and band 2's 67.3 at N = 14 at ss_m40c (67.0 settled in the dco bench), within 1.5 of the threshold of 68, so band search takes that band with one phase of outq and the next band up with another. The target then sits only 4.8 and 5.1 % under the top code's frequency, against the 6.25 % that a count of 68 leaves, and at the static sensitivity of 2.21 and 2.64 %/% that is under 2 % of supply. In the bands that the counts select at face value the same runs give 5.30 % at tt_25c and 3.35 % at ss_m40c (commit 703d70c).

The static sensitivity is 1.76 to 2.64 %/% at the N = 16 lock code over the corners, because the SSA's replica loop holds the shunt's match at DC and so cancels nothing there. The shunt-off figure of the supply bench at tt_25c is 2.08 %/% in the same band.

## 3 Fix

None in this round. A top threshold of 70 counts would leave at least 68.5/64 − 1 = 7 % of frequency over every target even at the edge of the spread, about 2.6 % of supply at the highest static figure, but it changes the logic's rule and with it the band plan, whose ceilings are to be placed again from the rebuilt SSA. Both figures stand on the pending list.
