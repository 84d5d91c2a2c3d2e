# DCO bench: the settled lock rows do not complete

## 1 What was seen

The dco bench's settled rows (band table up to each band's ceiling code, the lock code of every N = 10 to 16 found within 1000 ppm, the two-sided row step at each lock row and the drift after settling) ran under `signoff sim` at tt_25c and ss_125c on the repaired DCR (schematic, machine load 6 to 8 on eight cores). Both reached the band edges and the N = 16 code (tt_25c band 1, code 7055, 5.00028 GHz; ss_125c band 3, code 5029, 4.99999 GHz). The tt_25c run then exited 1 after 1876 s of CPU in the row-step groups, and the ss_125c run was stopped. In the stepped runs a row switch moved the frequency by up to 11000 ppm and was still drifting 3 ns later, so no settled row step was read.

## 2 Cause

A stepped run switches a row, 31 column lines and a shunt unit on one edge, and VRING and the SSA's output take 2 to 4 ns to recover, longer than the window the stepped search gave each code. The settled band table alone also costs far more than the bench's 4 minutes a corner.

## 3 Fix so far

The sign-off dco bench now reads the band edges from single short runs and the start from the latched state, as before the settled rows were written (4 minutes of CPU at tt_25c, load near 7), and the settled rows run only with `--lock-rows`. The rows row_step_match and settle_drift therefore have no sign-off figure yet and stand on the pending list. The DC reading of the row and column steps at the lock code's VRING and vg in the supply bench (`--row-steps`) gave at most 0.037 fine codes of difference between a row step and a column step over the five corners, which is the measurement the dco bench should take over.
