# Modulator: whole-code dither toggled a row every cycle

The modulator dithered the whole code, so a lock code near a row boundary moved a row line, all 31 column lines and a shunt cell on most cycles. In the edge-by-edge model (tt_25c DCO gain of 0.536 MHz a fine code, 3 ps LSB, design gains on the register grid, 1000 cycles in lock from a preset at code 5888) the row changed on 386, 450 and 345 of the last 899 cycles for lock codes of 5887.6, 5888.0 and 5888.4. The row step at the typical lock code is about 11 fine codes, so each of those toggles also moved the loop gain.

The cause is a modulator whose output spans −1 to +2 codes around its input and a decode that splits the code by fixed bit fields. Any lock code within two codes of a column or row boundary is dithered across it.

The fix splits the code into a coarse count and a fine bank of 15 lines, each an eighth of a column. The coarse count is held while the fine target stays within 1 to 14 fine codes and moves by one column with 5 fine codes of hysteresis when it leaves, and the modulator dithers the fine lines alone. The code K = 8·C + F that the DCO sees is the same sequence as before. In the same runs the coarse count did not move once, and only the fine lines toggled.
