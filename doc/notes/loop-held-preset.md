# Loop preset: taken from the settled deck held in reset

The first transistor runs chose the preset code inside the deck's start-up transient and were about 1200 ppm off once the deck settled (loop-transistor-first-lock.md). The bench now holds the whole deck in reset at the preset and reads its ring frequency in windows of one reference period until two agree within 50 ppm, and it moves the code until the settled deck is within 200 ppm of 5 GHz.

At tt_25c (schematic, before the fine bank of 15) the windows of a held pass at code 5870 read −880, +77, +205, +211, +190, +179, +167 and +161 ppm, so the deck counted as settled at 12.8 ns, 208 ppm fast. The windows still fell by about 10 ppm a window after that, which the two-window rule accepts. After the fine bank of 15 and the shunt unit on every column landed, the same code read −56 550 ppm in the held deck (settled at 16.0 ns) and code 6376 read −27 540 ppm. A first guess from an earlier circuit can therefore cost several passes of about 4.5 minutes each, and the first guess is taken from the settled code search of the DCO bench at the same netlist.

The settled frequency also depends on the solver. With the XSPICE devices present ngspice reduces trtol to 1, and a held pass with trtol left at 7 (`xtrtol=7`) read the settled windows 50 to 70 ppm higher at no saving of CPU time, so the deck keeps the default.

The first guess now comes from the DCO deck with the loop deck's phase load and step, read at the DC estimate's code and moved once or twice (see the note on the loop preset's first guess).
