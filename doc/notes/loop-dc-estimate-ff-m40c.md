# Loop bench at ff_m40c: no DC estimate of the 5 GHz code

## 1 What was seen

Under `signoff sim` at ff_m40c (schematic, low-noise SSA), the loop bench stopped in its first guess, which it takes from the model bench's DC estimate. The estimate refused the DCR network's DC table: at VRING = 0.485 V the current into VRING fell from 6.8996 mA at code 5888 to 6.8853 mA at code 6144, and the estimate requires the current to rise with code over every code of the table. At 0.475 V, 0.495 V and 0.505 V it rose everywhere, and the lock code at this corner is near 2846, far from the two codes.

## 2 Cause

A single point of the network's DC sweep, 0.2 % low, at one level. Whether it is a convergence step of the DC sweep or the network itself was not checked.

## 3 Attempts

1. `signoff sim` at ff_m40c with the DC estimate: stopped as above, before any held pass.
2. A standalone run with the first guess from the dco bench at the code of the earlier sign-off run (band 0, code 2846, 5.0036 GHz in the dco bench) and that run's k_dco (0.730 MHz a code). The TDC bench stopped at 4 ps and gave an LSB of 1.75 ps at 2 ps. The first held pass found its operating point by dynamic gmin stepping and then stopped at 0.839 ns with the time step too small at node xtop.xref.an, the inner node of the reference's kit BUFx2, about 0.3 ns after the first reference edge. The sign-off run's first pass at this corner had stopped at 0.29 ns at node row0, before the interface lines were changed.

Counting the sign-off run, three runs at ff_m40c have now stopped before release. The kit buffer on the reference is the node named here, at the TDC bench's stop at tt_25c, and in the 5 ps deck at tt_25c (refin), so the next attempt should look at that buffer at the fast corners first.

The estimate could check that the current rises only between the codes that bracket the target, which would have passed here. That check is in the model bench's code and is not changed by this bench.
