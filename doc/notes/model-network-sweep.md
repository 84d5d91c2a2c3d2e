# Model bench: cost of the DCR network sweep

The lock estimate and the model bench read the current that the DCR, shunt and SSA deliver into a held VRING with one dc analysis a code. Swept at every row's first code (33 codes and a fine pair, 74 VRING points each), the network took about 65 s of CPU at tt_25c (schematic, eight-core machine at a load of 5 to 7), a quarter of the whole model bench. Each analysis starts its operating point from rest, and the log shows dynamic gmin stepping at every code. That costs about 2 s, while the 74 swept points add well under 1 s.

A single analysis for all rows was tried. The row lines followed one swept source through B sources, with VRING walking up at one row count and down at the next, so that only one line changed between points. ngspice still fell back to gmin stepping at every row change, and the sweep took 95 s of CPU, so it was dropped.

The rows' currents are equal to within 0.3 % at tt_25c (104.6 µA a row at 0.5 V, schematic), so the network is now swept at every fourth row's first code (codes 0 to 7168, 8191 and a fine pair, ten analyses) over VRING from 0.5 VDD to VDD less 0.08 V. Codes between are interpolated. Against the full sweep, the interpolated current misses by at most 0.7 of a code between 0.38 and 0.60 V. The sweep now takes about 15 s of CPU. The band curves of the cold starts are still read at every row's first code, from the interpolated network.
