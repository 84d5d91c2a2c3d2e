# SSA wait: a readiness floor that refused a running ring

With the SSA's readiness check first set to need 8 counts of outq in each 1024-cycle window, the logic bench's cases on linear bands (loop gain 4 times nominal, band 0 reaching 6.3 GHz at N = 10, and the lock code at a row boundary) failed calibration in the wait with cal_fail and step 6 after the retry. Their linear bands extrapolate below zero at the parked code (K = 132 in band 0), so the plant runs the ring there at its floor of 0.3 GHz, which gives 3 or 4 counts a window at N = 16. The floor had been set well under the count of the real ring at the parked code (about 25 a window at tt_25c, N = 16), whereas its only duty is to tell a running ring from a stalled one, which gives no edge. It is now 3 counts, any ring above 0.23 GHz at N = 16, and the same cases calibrated and locked.
