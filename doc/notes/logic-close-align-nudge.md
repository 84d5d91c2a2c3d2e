# Calibration: one nudge too few when closing the loop

In the model bench's cold start at tt_25c, N = 13 (schematic blocks, logic under Icarus around the corner's measured plant), calibration failed in step 3 after 4096 cycles. Code search had taken band 1 and coarse count 496, and the DCR was held at K = 3964, half a column under it. That code ran 604 ppm fast, so the divided edge drifted early at 1.9 ps a cycle from −404 ps. After 512 cycles, at about −1400 ps, the single nudge moved the DCR one column down to K = 3956, which ran only 93 ppm slow. The edge then drifted back at 0.3 ps a cycle and would have needed about 4700 more cycles to reach the TDC's range.

The cause is the resolution of code search against the column step. Timing outq resolves 1/1024 of frequency, while a column near K = 3960 in band 1 at tt_25c moves the DCO by only about 700 ppm. The held code can therefore run up to a column fast rather than half a column slow, and one column down can leave the DCO almost exactly on the target. Earlier tt_25c runs, whose curves differed by up to 0.5 %, put the target elsewhere in its column and locked at every N.

The sequencer now nudges the held code again after every further 512 cycles without a crossing, by one column towards the nearer crossing and up to two columns from the code found. Each nudge moves the edge towards the crossing on the short path, so a second nudge only speeds it up. The same case then locked with a gain error of +2.9 %, and the logic bench's 31 cases passed.
