# Closed loop at ff_125c: TDC code and edge error 1.25 LSB apart

## 1 What was seen

In the sign-off run of the whole configuration (loop bench at ff_125c, schematic, logic co-simulated), the deck was preset 90 ppm from 5 GHz in two held passes, released at 19.73 ps, and locked in 20 cycles with a hold of 0.96 LSB and a model error of 5.3 %. Over the run the TDC code and the edge error in LSB differed by up to 1.25 LSB, over the 1 LSB the bench allows, so the bench refused the run and the lock rows at ff_125c have no figure. The LSB there is 2.42 ps, and in lock the edge error sat at −1.61 ps on average.

## 2 Cause

The TDC bench measures its thresholds at a 2 ps maximum time step, and the closed deck runs at 4 ps. In the deck the central threshold sits about 2 ps from where the TDC bench puts it (tt_25c showed the same offset, with 0.87 LSB of agreement). At ff_125c, where the LSB is smallest, that offset is most of an LSB, so a standing edge error of −1.6 ps reads a code a whole bin away.

## 3 Fix (not made yet)

Measure the TDC's thresholds for the loop's fits in the deck's own conditions (the same maximum step and the same input edges), or run the deck's TDC at the step its bench uses, and then rerun ff_125c. Until then the rows stand on the pending list with the offset under bench.tdc_step.

## Sign-off run of f7dd03b

With the TDC thresholds taken at the deck's own 4 ps step (LSB 2.33 ps), the loop at ff_125c locked in 24 cycles, but its hold was 1.008 LSB and its TDC code and edge error differed by 1.24 LSB, so the bench refused the run again (schematic, low-noise SSA, model error 3.7 %). Measuring the thresholds at the deck's step did not close the gap, so the offset is not only the step. The TDC bench's load cells have bare outputs, and short runs with 0.6 fF on them let its sweep run at 4 ps at tt_25c; whether that moves the central threshold at ff_125c has not been run.
