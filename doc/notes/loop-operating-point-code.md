# Closed-loop deck: no operating point at code 7057

At tt_25c the held deck at the settled code search's 5 GHz code (band 1, code 7057, schematic, logic co-simulated) found no operating point: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and ngspice named node row0. The same deck found its operating point at code 6856 with the interface levels of that code, and it failed again with the ring of the previous commit and with outq disconnected from the logic, so neither change was the cause. The operating point of the running ring has no good starting guess, and at some line levels the gmin ramp does not reach it. Raising itl1 to 500 with 50 gmin and source steps still failed.

The deck now sets a nodeset on VRING at the settled VRING that the DCO bench reports for the first guess (0.520 V at tt_25c). With it the same deck at code 7057 found its operating point by dynamic gmin stepping and ran to its end.
