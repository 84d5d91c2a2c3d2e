# Closed-loop deck: no operating point at the cold corners

The loop bench under `signoff sim` at ss_m40c and ff_m40c stopped in its first pre-run: ngspice reported that the transient's operating point failed with the time step too small at the first time point, at node xtop.row_n0 (ss_m40c) and row0 (ff_m40c). The same deck reached its operating point at tt_25c, ss_125c and ff_125c.

The nodes named are the DCR's first row line and the logic's line into its kit inverter. At the operating point the co-simulated logic has not reported its outputs yet, so every dac_bridge sits at its undefined level, VDD/2, and the 69 kit inverters and 15 buffers of the interface all start at their trip points. At −40 C their gain is highest, and dynamic gmin stepping, true gmin stepping and source stepping all failed in turn. A rerun of the held deck at ss_m40c (code 5887, band 1, schematic, 20 ps transient) reproduced it, and the failed solution held NaN on 647 vectors.

The deck now starts every interface line from its logic level. The logic wrapper is run under Icarus with reset held, its outputs are read, and an `.ic` sets each bridge output, each line and each interface cell's output to that level. With that `.ic` the same 20 ps run at ss_m40c found its operating point by dynamic gmin stepping in 44 s of wall time and ran to its end. The levels come from the logic itself, so they follow the preset and any change of the decode.
