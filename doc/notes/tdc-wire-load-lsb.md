# TDC LSB with the wire load doubled

## 1 What was seen

The model bench at tt_25c on the circuits of 483383d, run by `signoff sim signoff/kavrel.toml model --corner tt_25c --at cwire=3e-16` (schematic) against the same run at the corner's own 1.5e-16 F, as the first pair of the wire-load report's runs, put the TDC LSB from the tap arrivals at 5.33 ps against 3.01 ps, and the mean of its central bins at 5.39 ps against 3.07 ps. That is over the plan's 4.5 ps budget for the LSB. The loop model normalises its gains to the measured LSB, so the model's bandwidth moved only from 18.59 to 19.77 MHz at its greatest. The same run put the supply and model benches' 5 GHz code in band 2 at 2x, where the dco bench stays in band 1, which moves the drop, the fine step and the supply figure at that code (see the pending entry on calibrated codes).

## 2 Cause

Not found by a run yet. The LSB is the difference of the two lines' stage delays, so a load that slows both lines by similar absolute amounts moves it little, while one that slows the weaker line more moves it a great deal. The reference line's stages are the weaker ones (1 fin against 2 on the divided line), which would fit a rise of about 75 %.

## 3 Fix

None yet. The whole wire-load report (every bench at every corner at 1x and 2x) has not been run; the TDC is to be mended at this cause, with its stages made to scale together with their load, once that report confirms it at the other corners.
