# Gain normalisation: held integrator not settled at low loop gain

In the model bench's cold starts at ss_125c (schematic blocks, logic under Icarus around the corner's measured plant), normalisation failed at N = 14 and 15, and the cases that passed read the gain 5 to 7.5 % high. The loop gain there is the lowest of the five corners, 0.033 to 0.064 LSB a fine code with the TDC's 4.9 ps LSB. At N = 14 the loop had been closed at the safe gains for 64 cycles out of saturation, and the integrator it held was about one fine code fast (the held code plus the offset ran 150 ppm fast, the held code less the offset 7 ppm fast). With the offset down, the phase stayed in the −2.5 LSB bin for about 600 cycles and then saturated, so no traversal was timed in one direction and the step failed.

At G = 0.046 the safe gains give the integrator a settling time of about 200 cycles, and with a 1 LSB TDC its limit cycle alone swings by about half a fine code. Sixty-four cycles out of saturation did not settle it, and a held error near one fine code, the size of the measurement's offset, stops one direction of the triangle. The mean of the rates up and down cancels a held error only to first order, which gave the high readings of the passing cases.

The closing step now waits for 256 cycles in a row out of saturation, and normalisation times traversals over 4096 cycles instead of 1024. On the saved plants of the model bench's runs, every cold start at the five corners then locked, with gain errors of +0.4 to +3.9 % at ss_125c and −1.1 to +4.5 % over all corners, and the logic bench's 31 cases passed.
