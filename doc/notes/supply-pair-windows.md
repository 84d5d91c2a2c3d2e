# Supply testbench: scatter and time of the ±1 % runs

## 1 What was seen

The ±1 % runs of the supply testbench took about 3.5 minutes of CPU a corner, besides the settled code search. Each run read 10 periods from 1.5 ns at a 3 ps maximum step, with its edges placed by the linear interpolation of ngspice's measure. A pair at tt_25c (band 1, code 7057, low-noise SSA, schematic) was run for 8 ns at 3 ps and read in successive windows. The sensitivity of its 0.5 ns windows scattered from −0.001 to +0.016 %/% from 1.5 ns on, and that of its 1 ns windows from 0.002 to 0.015 %/%, around a figure near 0.009 %/%. A single reading of a figure that small was therefore uncertain by about 0.007 %/%.

## 2 Cause

The scatter came from the time step, not from the circuit. A 2 % supply difference moves the frequency by 200 to 4000 ppm at the shunt-on figures of the five corners, and a straight line between samples 3 ps apart places an edge to within about 0.1 ps only, which is 200 ppm of a 0.5 ns window. The same records with each edge placed by a cubic through two samples either side scattered by ±0.003 %/%. At a 2 ps step with cubic edges the windows scattered by ±0.0013 %/%, and at 1 ps by ±0.0002 %/%, from 1.5 ns on in both.

The difference between the two runs of a pair settles far sooner than the frequency itself, because both runs start alike and share the start transient. At tt_25c at 1 ps the 0.5 ns windows read 0.019, 0.011 and 0.009 %/% from 0.5, 1.0 and 1.5 ns on, while the frequency itself still fell by about 1500 ppm a nanosecond at 2 ns.

## 3 Fix

Each run of a pair records dph, VRING, vg and the DCR and shunt currents at a 1 ps step, and its edges are placed by the cubic. The difference is read in 0.5 ns windows from 1 ns on, and the pair counts as settled at the first window that agrees with the one before it within 50 ppm of frequency difference (0.0025 %/%). A pair whose difference is large scatters in proportion, so windows also agree within 2 % of their difference where that is more than 50 ppm. The planted fault ssa_replica_length read about 31 800 ppm at tt_25c, and its windows moved by up to 210 ppm at 1 ps. The shunt-on runs are sized for three windows, because at ss_m40c and ff_m40c the first two windows of every pair still differed by 60 to 90 ppm while the third agreed within 40 ppm. A pair that has not settled is run once more with twice the windows and is refused if it still has not. VRING, vg and the currents for the drop, SSA gain, match and shunt share are averaged over the settled window. The shunt-off pair takes a 4 ps step, two windows and a floor of 500 ppm, since its difference of about 44 000 ppm is twenty times the shunt-on one and its 0.5 ns windows scatter by a few hundred ppm.

At tt_25c, band 1, code 7057 (python3 bench/supply.py with the code given, three windows a run), every pair settled at its second window and read 0.0092 %/% at the code, 0.0059 %/% at the first code of the row and 0.0134 %/% at its last.

The table gives the CPU time of the whole testbench under `signoff sim signoff/kavrel.toml supply` (schematic, eight-core machine at a load of 5 to 8), split into the shared settled search with the SSA's operating point and the supply runs after it.

| Corner | Search (min) | Supply runs (min) | Whole testbench (min) |
|---|---|---|---|
| tt_25c | 5.4 | 3.4 | 8.8 |
| ss_m40c | 7.0 | 3.4 | 10.5 |
| ss_125c | 7.5 | 3.0 | 10.4 |
| ff_m40c | 6.1 | 3.5 | 9.5 |
| ff_125c | 5.9 | 2.8 | 8.7 |

The five corners took 48 minutes of CPU, against about 153 before, of which the supply runs are 16. The whole testbench still takes 8.7 to 10.5 minutes a corner, above its aim of 8, because of the shared settled search.
