# TDC bench at the loop deck's time step

## 1 What was seen

The loop bench now measures the TDC thresholds for its fits with the TDC bench at the closed deck's own maximum step (4 ps) and options (abstol 100 pA, KLU, 1 GΩ shunt), with the sources driving the kit buffers directly as in the deck. At ss_125c and ss_m40c the sweep ran to its end (schematic, LSB 4.79 ps and 3.83 ps). At tt_25c it stopped at 27.85 ns of 226 ns, with the time step too small at node ref, the kit buffer's output, about 0.2 ns after a falling reference edge. It stopped at the same instant with trapezoidal integration alone, with abstol and KLU, with abstol and the shunt, and with the 100 Ω source resistors of the bench's own runs.

## 2 Cause

Not found. The closed deck runs through the same falling edges at 4 ps, so the stop is in the bench's stimulus or load rather than in the TDC alone.

## 3 Fix

Where the sweep at 4 ps stops, the loop bench runs it again at 2 ps, the TDC bench's own step, and prints the step it used as `tdc_step_ps`. At such a corner the thresholds sit about 2 ps from the deck's, as recorded in the code agreement note for ff_125c, and the agreement of code and edge error is judged against them.
