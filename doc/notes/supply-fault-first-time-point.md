# Supply fault at ff_m40c: the settled search stopped at its first time point

## 1 What was seen

In the sign-off run of commit a26e116 (`.ci/run` on a fresh clone, eight cores) the planted fault ssa_replica_length was not caught. Under the patch the supply bench read 1.23 to 1.76 %/% at four corners, far over the 0.15 limit, but at ff_m40c its settled-search run at band 0, code 2567 stopped at its first time point ("timestep too small, trouble with node band0"), so the row gave no value at that corner and signoff did not count the fault as caught. The run ended SIGNOFF FAIL.

## 2 Cause

The settled search builds its decks with the dco bench's solver options, which had just moved to KLU to save about 13 % of their CPU time. Without the fault, KLU ran at every corner; with the fault's longer replica the operating point at ff_m40c is different, and KLU's first time point failed there.

## 3 Fix

The dco bench's decks, and the settled-search runs that share them, are back on the default solver, as they were when the fault was caught in the sign-off run of f7dd03b. With that change, `signoff sim signoff/kavrel.toml supply --corner ff_m40c` on a copy with the fault's patch applied read 1.540 %/% (caught), and on the product 0.10708 %/%, the sign-off run's figure (commit 7dd1a89, schematic, one thread each, load about 2). The row-step DC decks keep KLU. The whole `.ci/run` has not been rerun on this change.

The dco decks and the settled search later went back to KLU with a retry: a run that fails on KLU with a time step too small or a failed operating point is repeated once on the default solver. Under the fault at ff_m40c (`signoff sim` on a patched copy, schematic, load 4.5 to 6) the search read codes 2548 and 2568 on KLU, while its third run, at code 2566, failed its operating point on KLU and was repeated on the default solver. The row read 1.53993 %/% at code 2566 (caught).
