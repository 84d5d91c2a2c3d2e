# Closed loop at ff_125c: TDC code and edge error 1.25 LSB apart

## 1 What was seen

In the sign-off run of the whole configuration (loop bench at ff_125c, schematic, logic co-simulated), the deck was preset 90 ppm from 5 GHz in two held passes, released at 19.73 ps, and locked in 20 cycles with a hold of 0.96 LSB and a model error of 5.3 %. Over the run the TDC code and the edge error in LSB differed by up to 1.25 LSB, over the 1 LSB the bench allows, so the bench refused the run and the lock rows at ff_125c have no figure. The LSB there is 2.42 ps, and in lock the edge error sat at −1.61 ps on average.

## 2 Cause

The TDC bench measures its thresholds at a 2 ps maximum time step, and the closed deck runs at 4 ps. In the deck the central threshold sits about 2 ps from where the TDC bench puts it (tt_25c showed the same offset, with 0.87 LSB of agreement). At ff_125c, where the LSB is smallest, that offset is most of an LSB, so a standing edge error of −1.6 ps reads a code a whole bin away.

## 3 Fix (not made yet)

Measure the TDC's thresholds for the loop's fits in the deck's own conditions (the same maximum step and the same input edges), or run the deck's TDC at the step its bench uses, and then rerun ff_125c. Until then the rows stand on the pending list with the offset under bench.tdc_step.

## Sign-off run of f7dd03b

With the TDC thresholds taken at the deck's own 4 ps step (LSB 2.33 ps), the loop at ff_125c locked in 24 cycles, but its hold was 1.008 LSB and its TDC code and edge error differed by 1.24 LSB, so the bench refused the run again (schematic, low-noise SSA, model error 3.7 %). Measuring the thresholds at the deck's step did not close the gap, so the offset is not only the step. The TDC bench's load cells have bare outputs, and short runs with 0.6 fF on them let its sweep run at 4 ps at tt_25c; whether that moves the central threshold at ff_125c has not been run.

## Run of f2ca56d

The branch's whole loop run at ff_125c (schematic, low-noise SSA, logic co-simulated, TDC thresholds at the deck's 4 ps step with the load cells loaded, one thread, load 3 to 5 on eight cores) preset the deck to +122 ppm at code 5023 in two passes, started at 20.15 ps and locked in 34 cycles. Its hold was 1.012 LSB (mean −1.40 ps, spread 1.79 ps), its code agreement 1.43 LSB and its model error 3.4 %, so the bench refused it again. The run took 47.1 CPU minutes (fit 4.1, held 4.8, closed 38.1 at 25.8 s a closed cycle). The TDC bench's thresholds were the same as in the sign-off run to the sweep step: −7.955, −5.955, −3.455, −1.455, 1.545, 3.545 and 6.045 ps (LSB 2.33 ps), so the loads did not move them.

Each cycle's code was compared with the count of those thresholds below its edge error. In lock the loop parks the edge error on the central threshold, which sits at −1.455 ps, 0.62 LSB from zero, and the central bin is 3.0 ps (1.29 LSB) wide. The code agreement compares the code with a uniform TDC centred on zero, so a cycle that reads the upper central code just above that threshold differs by about 0.5 + 0.62 LSB even where the deck's TDC reads exactly as its bench does. For the same reason the hold window's worst edge, −2.36 ps, is the mean of −1.40 ps near that threshold and the limit cycle's swing of 0.96 ps below it.

The deck's TDC also departs from its bench. In 15 of 84 cycles the code was one away from the thresholds' count. The worst case (1.43 LSB) was in the pull-in, at cycle 9, where an edge error of 4.83 ps read seven ones against a top threshold of 6.045 ps, and cycles 10, 11, 16 and 17 were one code high in the same way. In lock the central threshold moved between about −1.75 ps (cycles 55 and 66) and −1.1 ps (cycles 74 to 83), which is a quarter of the 4 ps step. The sign-off run of f7dd03b showed the same pattern, with 4 of 74 codes unlike the thresholds, all within 0.27 ps of the central threshold. At tt_25c the central threshold is at +0.53 ps (0.18 LSB) and the agreement was 0.83 LSB.

The hold and the agreement at ff_125c are therefore set mainly by the TDC's central offset at this corner, with up to a quarter of the deck's step of threshold scatter on top. Centring the central threshold at ff_125c is a change of the TDC block, and running the closed deck at 2 ps would halve the scatter at twice the CPU time. Neither was made.

## Sign-off run of a26e116

In the sign-off run of a26e116 (schematic, old TDC block, thresholds from the sweep with bare load-cell outputs) ff_125c repeated the branch's run exactly: lock in 34 cycles, hold 1.012 LSB, code agreement 1.43 LSB, refused. ff_m40c ran whole for the first time, at a 2 ps step with its thresholds from a 2 ps sweep (LSB 1.75 ps): lock in 32 cycles, hold 1.22 LSB (mean −1.66 ps, about one LSB below zero, where its central threshold sits), code agreement 1.55 LSB, refused. ss_m40c locked in 8 cycles with a hold of 0.52 LSB (mean −0.55 ps), but its code agreement was 1.13 LSB. Its central threshold is near zero (+0.14 LSB), and its outer thresholds sit up to 0.4 LSB from their places, which on top of half an LSB of quantisation and the deck's threshold scatter can exceed 1 LSB; which cycle gave the worst case was not read from the record. The fix stays a TDC whose thresholds sit within about 0.3 LSB of their places at every corner with central bins at the mean LSB; the centred block of the note on the TDC's central threshold was the attempt made this time.
