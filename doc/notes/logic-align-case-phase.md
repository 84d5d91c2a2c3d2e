# Logic bench: the align case that needed two nudges

With the SSA's wait in front of band search, the logic bench's case with a column of 400 ppm and 5 GHz at K = 4007 (linear band 1, N = 16) calibrated and locked, but failed its own check that the align step nudge twice. Code search found coarse count 501 as before, and the held code ran 250 ppm fast, but the divided edge now began the align step within reach of the TDC's range and crossed after 497 cycles, before the first nudge was due at 512. The wait moves outq's phase when code search begins, and so where in the reference period the align step starts. The companion case at K = 4000 now nudged down twice from coarse count 500, where before it nudged up twice from 499. Whether a nudge is needed depends on that phase, which the case can't set, so both cases now check the rule itself: a nudge after every 512 cycles without a crossing, at no other cycle, and no code beyond two columns from the one found.
