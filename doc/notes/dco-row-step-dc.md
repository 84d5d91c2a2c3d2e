# DCO bench: row steps read at DC instead of in transient

## 1 What was seen

The transient row steps of the dco bench did not settle after a row switch (see the note on the settled lock rows), and a stepped run that does settle costs far more than the step it reads. One stepped run at tt_25c (schematic, band 1, 1 ps step, 4 ns guard after a row switch and 0.3 ns after a fine step) read codes 6911, 6912, 6911 and 6904 at 4959.803, 4959.963, 4959.572 and 4957.793 MHz. Against the mean of the two readings of 6911 the step into row 27 was +0.276 MHz, and the fine gain from 6904 to 6911 in the same run was 0.254 MHz a fine code, so the row step read 1.09 fine codes (1.02 against the mean gain). The run took 318 s of CPU at a machine load near 7.

The windows of the second 6911 segment scattered by 32 ppm (0.16 MHz, or 0.6 fine codes), and the two readings of 6911 differ by 0.23 MHz over the 10 ns between them. A transient step therefore resolves a row step to about half a fine code.

## 2 Cause

A row switch turns one row line on and 31 column lines and seven fine lines off on one edge, and the charge of those gates lands on VRING and on the SSA's output, which take several nanoseconds to recover. The step being read is a few tens of ppm, the size of the drift that is left.

## 3 Fix

The ring sees the DCR and the shunt only through VRING, so the dco bench now reads each step from the net current that the DCR and shunt copies deliver into a held VRING at one DC operating point. For every lock code it holds the four codes about the step into its row (256r − 9, 256r − 8, 256r − 1, 256r) and the four about the step out of it at the code's VRING, with vg at the settled value of the bench's N = 16 run. The column step and the row step each turn seven fine cells off, so both are taken in fine codes from the current of those seven cells.

At the same operating point as the transient run (VRING 0.5184 V, vg 0.3359 V) the DC reading gave 0.633 fine codes for the row step into row 27 and 0.633 for the column step, and 0.670 for both at the step out of the row. The transient's 1.02 to 1.09 fine codes lie within its half-code resolution of that. The DC deck took 5.6 s of CPU a lock code. One deck holding all seven lock codes (56 copies) took 291 s, so each code gets its own deck.
