# DCO and supply testbenches: CPU time a corner

## 1 What was seen

In the sign-off run of f7dd03b (eight-core machine, load 4 to 9) the dco testbench took 7.3 to 12.8 minutes of CPU a corner and the supply testbench 6.9 to 10.3, against a plan of 4 minutes each. The planted supply fault reruns the supply testbench at five corners, so the two testbenches and the fault took about 130 core-minutes of the run's 317.

The table gives the CPU time of each group of ngspice runs in that sign-off run, in seconds, taken from the times at which each run's deck and log were written (the runs of a testbench follow one another, so the gaps are run times). The estimate is the static lock estimate of bench/estimate.py, whose runs are made by bench/noise.py.

| Corner | dco edges and start | dco estimate | dco drift runs | dco row steps | supply estimate | supply search | supply pairs |
|---|---|---|---|---|---|---|---|
| tt_25c | 136 (9 runs) | 86 | 574 (3 runs) | 35 | 90 | 369 (3 runs) | 204 (8 runs) |
| ff_125c | 108 (9 runs) | 77 | 596 (3 runs) | 34 | 83 | 225 (2 runs) | 146 (8 runs) |
| ss_m40c | 138 (9 runs) | 95 | 205 (1 run) | 44 | 106 | 365 (3 runs) | 199 (8 runs) |

## 2 Cause

Three kinds of run take most of the time, and all of them are transients of the whole DCO deck (about 650 transistors, with the phase muxes, buffers, SSA, shunt and one kit inverter a DCR line) at a 1 ps step.

- The drift runs of the dco testbench, one a band that reaches 5 GHz under its ceiling, each 3 ns of start and seven 1 ns windows (11 ns). At tt_25c and both ff corners three bands run.
- The settled search of the supply testbench, two or three runs of 3 ns and three 1 ns windows (6.9 ns).
- The supply pairs, six runs of 2.5 ns at 1 ps and two of 2 ns at 4 ps with the shunt off.

ngspice's own account of a 1 ns run of the drift deck at tt_25c (band 1, code 7030) shows where a run's time goes. Loading the devices into the matrix took 15.2 s of the 16.3 s, matrix factoring 0.4 s with KLU and 2.0 to 2.3 s with the default solver, and the operating point 2.2 s (436 iterations). The 1 ps limit sets the time points (1014 for 1 ns), each needing three Newton iterations. The CPU time a run therefore follows the simulated time at the 1 ps step and the transistor count, and little else.

CPU records on this machine also depend on its load. The static estimate, unchanged between two runs at tt_25c, took 61 s at a load of 3 to 6 and 97 s at a load of 6 to 7.

## 3 Fix

Every transient of the dco testbench and of the settled search now keeps only the vectors it reads and solves with KLU. Run side by side at equal load, a 5 ns run of the drift deck took 65.1 s against 74.7 s before, on the same time points and with readings within 1 uV. The supply pairs keep only the vectors they read but stay on the default solver, because with KLU their operating point under the SSA presets failed both gmin steppings and fell back to source stepping in six of the eight runs at ff_125c, about 5 s a run.

The dco testbench's row steps are read at DC from eight DCR and shunt copies a lock code. That operating point now also solves with KLU, which took 1.9 to 2.3 s against 4.5 to 5.0 s at ss_m40c, most of the difference being the default solver's ordering of the matrix. The row and column steps it gives moved by 0.002 fine codes at most.

The search reads only the window at which two windows agree. Every settled run of the sign-off run at the five corners settled at its second window, with a first step of 25 ppm at most, so the search's runs now stop after two windows (5.9 ns instead of 6.9) and a run that has not settled is repeated with four. The drift runs keep their three windows before the tail, because their drift figure is read over every window after the settled one.

Every judged figure was unchanged. The table compares the CPU time and figures of `signoff sim` before (sign-off run of f7dd03b, and at tt_25c a run of the same commit on this machine) and after (search and dco decks with KLU, supply pairs without), with the machine's load from `uptime`. Of the other figures, only band 3's low edge at tt_25c (4.0390 to 4.0389 GHz), the third decimal of a few row and column steps and the lock error of the supply's search (under 0.01 ppm) moved.

| Testbench and corner | CPU before (s) | Load before | CPU after (s) | Load after | Figure before | Figure after |
|---|---|---|---|---|---|---|
| dco tt_25c | 767, and 685 on this machine | 4 to 9, 3 to 6 | 544 | 4 to 6 | range 1.9364 to 8.6102 GHz, settle_drift 84.9 ppm, row_step_match 0.002 | the same |
| dco ff_125c | 753 | 4 to 9 | 541 | 4 to 6 | range 2.8123 to 9.9002 GHz, settle_drift 20.2 ppm, row_step_match 0.033 | the same |
| dco ss_m40c | 454 | 4 to 9 | 372 | 3.5 to 6 | range 1.3177 to 7.0964 GHz, settle_drift 84.8 ppm, row_step_match 0.003 | the same |
| dco ff_m40c | 744 | 4 to 9 | 564 | 3 to 4.6 | range 2.5434 to 13.3570 GHz, settle_drift 59.7 ppm, row_step_match 0.002 | the same, row_step_match 0.001 |
| supply tt_25c | 617, and 523 on this machine | 4 to 9, 3 to 6.5 | 504 | 5 to 6 | 0.013434 %/%, code 7064 | the same |
| supply ff_125c | 412 | 4 to 9 | 454 | 4.5 to 6 | 0.033998 %/%, code 5103 | the same |
| supply ss_m40c | 619 | 4 to 9 | 494 | 5.5 to 5.6 | 0.05393 %/%, code 3045 | the same |
| supply ss_125c | 608 | 4 to 9 | 451 | 3 to 5 | 0.083369 %/%, code 5060 | the same |

The search runs now take a quarter to two fifths less (167 s for the two runs at ff_125c against 225 s, 219 s for the three at ss_m40c against 365 s), a single drift run at ss_m40c 130 to 138 s against 205 s, the three drift runs at tt_25c and ff_125c 347 to 359 s against 481 to 596 s, the seven row-step decks 17 to 18 s against 34 to 44 s, while the unchanged estimate moved with the load (61 to 116 s). The testbenches still take 6 to 9 minutes a corner, about twice the plan.

## 4 Cuts measured and not taken

- A 2 ps step with edges placed by a cubic through two samples either side (as the supply pairs place them) took 35 to 43 % less CPU a nanosecond (515 time points a nanosecond against 1014). On the tt_25c drift runs it read the drift within 3 ppm (band 3: −82.0 ppm against −84.9, band 1: −13.4 against −16.6), but its 1 ns windows scattered by about ±11 ppm around their trend against ±3 ppm at 1 ps, and the settled frequency moved by −77 ppm (band 1) and +260 ppm (band 3). settle_drift reads 85 ppm against its limit of 100 at tt_25c and ss_m40c, so the drift runs stay at 1 ps.
- Reading the drift over exactly four windows after the settled one would shorten each drift run by one window, but at tt_25c band 3 it would read 66 ppm instead of 85 ppm, because the deck still creeps by 10 to 25 ppm a nanosecond there. The run length is kept.
- Sizing the shunt-on pairs for two windows would save 0.5 ns a run at tt_25c and both 125 C corners, but at ss_m40c and ff_m40c the first two windows of a pair differ by 60 to 90 ppm, and each rerun there would cost more than the saving.
- The search's third run at tt_25c, ss_m40c and ss_125c follows a second run that lands 104 to 138 ppm from 5 GHz, because the estimate's gain runs 2 to 11 % above the settled chord at every corner. A third run stays until the estimate's gain is better.
- Sizing the band-edge runs from the static estimate would save about 2.6 ns of 14.3 ns at 4 ps at ff_125c, about 13 s, and was left out.

What remains is set by the rows themselves: three drift runs of 11 ns at 1 ps at tt_25c and the ff corners (about 480 s), and in the supply testbench two or three settled runs, eight pair runs and the static estimate (about 60 to 95 s, in bench/noise.py's runs, which keep every node and the default solver).

## 5 After the sign-off run of a26e116

In the sign-off run of a26e116 the dco decks and the settled search ran on KLU, and the run took 5.0 to 9.6 minutes of CPU a corner in the dco testbench and 6.0 to 7.9 in the supply testbench. KLU was then taken out of those decks, because under the planted replica-length fault the search's first time point failed at ff_m40c with KLU (see the note on the supply fault at ff_m40c). Three kinds of run set the figures at tt_25c (seconds of CPU in the sign-off run, load 4 to 9).

| Run | Length and step | dco tt_25c | supply tt_25c |
|---|---|---|---|
| Band edges and start, 9 runs | 0.8 to 3.7 ns at 4 ps | 80 | |
| Static estimate, 6 runs | network DC and 2.3 to 6 ns at 1 ps | 72 | 71 |
| Drift runs, one a band at 5 GHz | 11 ns at 1 ps | 393 (3 runs) | |
| Settled search, a run a code | 5.8 ns at 1 ps | | 215 (3 runs) |
| Supply pairs and static decks | 2.5 ns at 1 ps, 2 ns at 4 ps off | | 157 (8 runs) |
| Row-step DC decks | | 16 | |

Three changes followed.

- The dco decks and the search's runs are back on KLU, and a run that fails in the solver on KLU (timestep too small or a failed operating point) is repeated once on the default solver. The KLU log is kept beside the run as its try1 log. A run that fails for any other reason, such as a measurement out of its interval, is not repeated. Run side by side at a load of 3.5 to 4.5, a 3 ns run of the drift deck at tt_25c (band 1, code 7030, `rusage all`) took 38.8 s on KLU against 47.4 s on the default solver, on the same 3014 time points and 9071 transient iterations. Factoring fell from 5.1 to 0.9 s and the operating point from 729 to 436 iterations, while the device load, 33.7 against 35.4 s, is most of the run either way. The supply pairs stay on the default solver (section 3).
- The search's second code takes 95 % of the estimate's gain. At every corner of the sign-off run the estimate's code settled 655 to 3157 ppm low and its gain ran 2 to 13 % above the settled chord of the first two codes, so three corners needed a third run. On the sign-off run's readings the share puts the second code within 100 ppm at all five corners.
- Every deck of the two testbenches takes its .save list from the vectors its control lines read (spice.saves), in place of the hand-written lists, so the edge runs no longer keep v(vg) and the start runs no longer keep i(vdd).

The table compares `signoff sim` before and after at four corners, and the supply testbench at ss_125c (schematic, one thread a run, eight-core machine). Before is the commit e5615c9, with the dco decks on the default solver, run on this machine, or where marked the sign-off run of a26e116, with KLU. The load is the one-minute average from `uptime` over each run. Other work on the machine set it to 1 to 6.5, and under it the static estimate, whose runs are the same before and after, took 0.8 to 2.0 times its CPU in the sign-off run. The last column scales the CPU after by that ratio of the same testbench run, which places each figure to about ±15 %, since the load moved within a run.

| Testbench and corner | CPU before (s) | Load | CPU after (s) | Load | Scaled to the sign-off run (s) | Figures before | Figures after |
|---|---|---|---|---|---|---|---|
| dco tt_25c | 793, and 560 in the sign-off run | 3 to 6 | 835 | 4.5 to 6 | 486 | range 1.9364 to 8.6102 GHz, settle_drift 84.9 ppm, row_step_error 0.002 | the same, band 3's low edge 4.0389 against 4.0390 GHz |
| dco ss_m40c | 510 side by side, 342 in the sign-off run | 3.5 to 6 | 446 side by side | 3.5 to 6 | 288 | range 1.3177 to 7.0964 GHz, settle_drift 84.8 ppm, row_step_error 0.003 | the same |
| dco ff_m40c | 575 in the sign-off run | 4 to 9 | 883 | 4.4 to 6.5 | 622 | range 2.5434 to 13.3570 GHz, settle_drift 59.7 ppm, row_step_error 0.001 | the same |
| dco ff_125c | 535 in the sign-off run | 4 to 9 | 341 | 1 to 3.5 | 437 | range 2.8123 to 9.9002 GHz, settle_drift 20.2 ppm, row_step_error 0.033 | the same |
| supply tt_25c | 557, 370 side by side, and 443 in the sign-off run | 3 to 6, 2 to 4.8 side by side | 529, and 304 side by side | 4 to 6, 2 to 4.8 side by side | 360, and 276 side by side | 0.0134344 %/%, code 7064 at −31.3 ppm, 3 search runs | the same code and figures, 2 search runs |
| supply ss_m40c | 477 in the sign-off run | 4 to 9 | 581 | 3.5 to 6 | | 0.05393 %/%, code 3045 at −27.2 ppm, 3 search runs | 0.05393 %/%, code 3046 at +84.8 ppm, 2 search runs |
| supply ss_125c | 441 in the sign-off run | 4 to 9 | 664 | 4.5 to 6.3 | 402 | 0.0833687 %/%, code 5060 at +31.3 ppm, 3 search runs | 0.0833687 %/%, code 5059 at −24.2 ppm, 2 search runs |
| supply ff_125c | 360 in the sign-off run | 4 to 9 | 244 | 1 to 3.5 | 304 | 0.033998 %/%, code 5103 at −14.1 ppm, 2 search runs | the same |
| supply ff_m40c | 369 in the sign-off run | 4 to 9 | 558 | 4.4 to 6.5 | 282 | 0.107075 %/%, code 2848 at −75.3 ppm, 2 search runs | 0.107075 %/%, code 2849 at +71.4 ppm, 2 search runs |

At ss_m40c a code moves the frequency by 108 ppm, and the second code landed one code above the sign-off run's third. Its +84.8 ppm is inside the search's aim of 100 ppm, so the search stops there, and at ff_m40c it stopped alike at +71.4 ppm, one code above the sign-off run's. The judged sensitivity is set at an end of the row at all five corners, so it is unchanged, while the figure at the code itself moved from −0.04792 to −0.04747 %/% at ss_m40c and from −0.10372 to −0.10318 %/% at ff_m40c. Every other figure of the testbenches at the three corners is unchanged but for the third decimal of a few.

Side by side at ss_m40c the dco testbench took 12.5 % less CPU than on the default solver, 14 % less in its edge runs and 10 % less in its drift run. Against the sign-off run of a26e116, which had KLU, it gains nothing. Its three drift runs at tt_25c and both ff corners, 11 ns at 1 ps each, take two thirds of its time there, so it stays at about 8 to 10 minutes a corner at the sign-off run's load and about 5 at ss_m40c and ss_125c. Side by side at tt_25c the supply testbench took 18 % less CPU (304 against 370 s), and its search 36 % less (117 against 182 s, two runs on KLU against three on the default solver). The supply testbench saves one search run of about 70 s at tt_25c, ss_m40c and ss_125c. Under the planted fault the search still took three runs at both corners run, so the fault's reruns gain only the solver's share. Its eight pair runs and the static estimate are unchanged, and it stays at about 4.5 to 6.5 minutes a corner at the sign-off run's load.

Under the planted replica-length fault (`signoff sim` on a patched copy) the row still fails: 1.53993 %/% at ff_m40c (code 2566) and 1.60819 %/% at tt_25c (code 6205), against 1.540 and 1.23 to 1.76 before. At ff_m40c the search's first two runs held on KLU, and its third (band 0, code 2566) failed its operating point on KLU and was repeated on the default solver, as the retry intends. Under the fault both corners needed three search runs.

## 6 Band search's probes

The dco testbench now reads band search's probe codes settled at a 2 ps step wherever the static estimate puts a count within 5 of its threshold, and runs a drift run only in bands whose probe codes hold 5 GHz. The table gives the runs of each kind in `signoff sim` of commit 703d70c (schematic, one corner at a time, eight-core machine at a load of 4 to 7 from other work), with their wall time from each deck's and log's times, which a single-thread run at this load follows within a few percent.

| Corner | Probes read settled | Probe runs (s) | Drift runs | Drift runs (s) | dco_cpu_s |
|---|---|---|---|---|---|
| tt_25c | 2 | 170 | 2 (bands 2, 3) | 553 | 1073 |
| ss_125c | 3 | 212 | 1 (band 3) | 219 | 728 |
| ss_m40c | 2 | 160 | 1 (band 3) | 255 | 777 |
| ff_125c | 3 | 192 | 3 (bands 0 to 2) | 584 | 1025 |
| ff_m40c | 1 | 62 | 3 (bands 0 to 2) | 615 | 903 |

At tt_25c band 1 no longer gets a drift run, since its top probe code runs at 4.64 GHz, which saves about one drift run against the 62 to 212 s that the probes add at every corner. At this load a drift run took 195 to 277 s, against 116 to 120 s in section 3, so every figure of this table stands 1.6 to 2.3 times over what the same runs cost at the load of section 3.

## 7 Identical lines on one driver

After the band rule the dco testbench took 748 s of CPU at tt_25c in `signoff sim` of c7a42a3 (schematic, eight-core machine at a load of 4.1 to 5.9). The table gives each kind of run, before from the times at which each run's deck and log were written, and after from the testbench's own account (dco_cpu_PART_s), at a load of 4.8 to 5.7.

| Part | Runs | Before (s) | After (s) |
|---|---|---|---|
| Band edges, 4 ps | 8 | 132 | 90 |
| Start from the latched state, 4 ps | 1 | 15 | 10 |
| Static estimate (network DC and five ring runs) | 6 | 110 | 100 |
| Settled probes, 2 ps | 2 | 100 | 85 |
| Drift runs, 11 ns at 1 ps | 2 | 375 | 242 |
| Row-step DC decks | 7 | 15 | 15 |
| Total | 26 | 748 | 543 |

The drift runs are half of it, and in every transient of the DCO deck the device evaluation is most of the time: ngspice's account of the band 3 drift deck cut to 3 ns gave 57.7 s of its 62.6 s to loading the devices, on 3014 time points and 9070 iterations. The deck held 651 transistors, of which 154 were the kit inverters of the 77 DCR and shunt lines. At any code those lines fall into at most six sets whose cells and levels are identical (rows on and off, columns on and off, fine cells on and off, the upper fine cells with the fine cells that are off).

The testbench's own runs now give each such set one net and one inverter whose fin counts are the sum of the inverters it replaces (bench/dco.py, driver_groups and scaled_cell). A line joins a set only where the elements it reaches in the DCR and the shunt, through their internal nodes, equal the other lines' and its level over the run is the same, so the lines carry the same waveform and the deck is the same circuit. This differs from the single INVx1 for all lines of the note on the shared line driver, whose output resistance was that of one inverter. The inverters are scaled by their fins because the instance multiplier does not reach the OSDI devices in this ngspice: with its input rising at 100 ps, an INVx1 with m=4 driving 20 fF fell through 0.35 V at 184 ps, against 133 ps for four INVx1 in parallel and for one inverter with nfin=12. The deck falls to 509 transistors. Run one after the other at a load of 5.4 to 5.9, the 3 ns cut of the drift deck took 48.1 s against 62.6 s on the same time points and iterations, and the whole band 3 drift run read 5.026962 GHz and −89.37 ppm against 5.02696 GHz and −89.4 ppm before. Every figure the testbench printed at tt_25c was the same as before. The supply, model and loop benches still call the settled deck with a driver for every line.

The table gives `signoff sim` of a744660 at each corner, one corner at a time, against the runs of 703d70c in section 6 (load 4 to 7) and, at tt_25c, the run of c7a42a3 above. Every row figure was the same as before at all five corners: range, overlap, start swing, settle drift, row step error, and the N = 16 band, code and settled error.

| Corner | CPU before (s) | CPU after (s) | Load after | Edges | Estimate | Probes | Drift | Rows | Settle drift (ppm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_25c | 1073, and 748 at c7a42a3 | 543 | 4.8 to 5.7 | 90 | 100 | 85 (2) | 242 (2) | 15 | 89.4 |
| ss_125c | 728 | 545 | 5.5 to 6.7 | 92 | 127 | 164 (3) | 133 (1) | 20 | 29.1 |
| ss_m40c | 777 | 537 | 4.9 to 6.9 | 104 | 129 | 118 (2) | 159 (1) | 17 | 84.8 |
| ff_125c | 1025 | 779 | 3.5 to 6.7 | 59 | 95 | 145 (3) | 450 (3) | 22 | 23.1 |
| ff_m40c | 903 | 600 | 4.6 to 6.0 | 76 | 96 | 44 (1) | 353 (3) | 20 | 59.7 |

The testbench took 50 core-minutes at the five corners against 75 in the runs of 703d70c, and 9 to 13 minutes a corner against the plan's 4. At tt_25c, where the two runs followed each other at a like load (4.1 to 5.9 and 4.8 to 5.7), it took 27 % less. The start run took 8 to 12 s a corner.

## 8 Cuts measured and not taken

- An operating point from an earlier run's node voltages, given as `.nodeset` to a run at another code (band 3, code 8191 from band 0, code 0 at tt_25c), still fell back to gmin stepping and took 553 iterations against 640. Only a run's own operating point cut it to 5 iterations.
- A fixed ladder of ten gmin steps (`gminsteps=10`) found the operating points at tt_25c in 126 to 186 iterations against 640 to 672, with node voltages the same to the 0.1 µV printed, but at ss_m40c (band 0, code 0) and ff_m40c (band 3, code 8191) both it and the source stepping after it failed, after 2346 and 2563 iterations, and the transient did not start. The dynamic stepping stays.
- KLU in the static estimate's decks: a ring run at a held VRING took the same 16835 iterations and 26.3 s against 26.8 s on the default solver, and the network DC deck 18.3 s against 20.1 s, about 2 s a corner. Those decks are shared with the supply, model and loop benches, so they stay as they are.
- Reading band 0's top edge from the start run, which runs the same deck and code from the latched state: the three periods after the second rising crossing read 4.467 GHz against 4.474 GHz from the kick start (−0.16 %), and the run would save about 9 s. Every band edge keeps the same start instead.
- Sizing the code 0 runs of bands 1 to 3 from band 0's reading, in place of the typical guesses scaled by process, changes the simulated time of the eight edge runs, computed from their lengths and the edges above, by −16 % at ff_125c, −12 % at ff_m40c, −1 to −3 % at tt_25c and ss_125c and +4 % at ss_m40c. That is 5 to 7 s at the fast corners, since about a quarter of the edge runs' CPU is their operating points, and was left out.
- The 2 ps step and the shorter drift tail of section 4 stay rejected, since settle_drift reads 85 to 89 ppm at tt_25c and ss_m40c.

What remains is set by the rows. Each band whose probe codes hold 5 GHz needs its 11 ns drift run at 1 ps, 118 to 159 s at these loads, and each probe near a threshold a settled run at 2 ps, 42 to 59 s. The static estimate takes 95 to 129 s and the eight edge runs 59 to 104 s, about a quarter of which is their operating points.

## 9 Folded DCR and shunt cells

Before this change the dco testbench took 432 s of CPU at tt_25c and 533 s at ff_m40c, and the supply testbench 430 s and 379 s, in `signoff sim` of 6bdbc9a (one corner at a time, eight-core machine at a load of 0.2 to 5.2). At tt_25c the dco testbench's start run alone took 57 s, because its operating point failed both gmin steppings and fell back to source stepping, and at ff_m40c every band-edge run failed on KLU and was repeated on the default solver (121 s for the eight).

In every transient of both testbenches the DCR and shunt hold 268 transistors, and at any code those cells fall into a few sets whose lines carry one waveform (rows on and off, columns on and off, fine cells on and off). The cells of such a set are in parallel, with their internal nodes at one voltage, so one cell of the summed fins and capacitance stands for all of them (bench/dco.py, folded_blocks). A cell that differs from the set's first, or shares an element with another line's cell, keeps its own. Counted through every subcircuit, the dco testbench's deck at tt_25c (band 2, code 3449, lines grouped) holds 308 transistors folded against 553, and the supply testbench's 296 against 541. BSIM-CMG is linear in the fin count to this precision: five PMOS of one fin at l=220n against one of five fins, and three NMOS of 32 fins at l=80n against one of 96, drew the same DC current to 5e-8 and 2.7e-6.

The cells are folded in the dco testbench's band-edge, start and probe runs, in every transient of the supply testbench, whose lines already share one driver a level, and in the supply testbench's settled search, which now also gives each set of lines one driver as the dco testbench does. The DC decks of both testbenches (row steps, DCR and shunt terms) keep every cell as drawn.

The dco testbench's drift runs also keep every cell. Folded, the kick start of the drift run at ff_m40c (band 1, code 1909) failed its operating point on both solvers, and the forced start that followed settled with a drift of -11.0 ppm against -29.8 ppm, which moved settle_drift at that corner from 64.5 to 60.0 ppm. At tt_25c the folded drift runs read 87.9 ppm against 88.7 ppm.

The table compares the CPU time of `signoff sim` before (6bdbc9a) and after, with the machine's load from `uptime` over each run and the bench's own account of its parts.

| Testbench and corner | CPU before (s) | Load before | CPU after (s) | Load after | Parts after (s) |
|---|---|---|---|---|---|
| dco tt_25c | 432 | 2.3 to 5.2 | 363 | 3.9 to 6.7 | edges 35, start 3, estimate 95, probes 47, drift 171 (2 runs), rows 13 |
| dco ff_m40c | 533 | 0.2 to 4.8 | 418 | 4.5 to 8.6 | edges 30, start 4, estimate 85, probes 36, drift 254 (3 runs), rows 11 |
| dco ss_m40c | 317 | 5.8 to 8.6 | 296 | 4.9 to 6.7 | edges 39, start 3, estimate 86, probes 47, drift 109 (1 run), rows 11 |
| supply tt_25c | 430 | 2.3 to 5.2 | 220 | 1.7 to 3.8 | state, estimate and search 139, pairs and DC decks 80 |
| supply ff_m40c | 379 | 0.2 to 4.8 | 218 | 3.9 to 6.4 | state, estimate and search 127, pairs and DC decks 91 |

The band-edge runs took 30 to 39 s against 53 to 121 s, and the start run 3 to 4 s against 8 to 57 s. The folded start run found its operating point without source stepping at all three corners, and at ff_m40c no edge run was repeated on the default solver, against four before. The drift runs are the same decks before and after, and took 177 and 171 s at tt_25c, 223 and 254 s at ff_m40c and 76 and 109 s at ss_m40c, which is the spread of CPU time on this machine under other work. With folded drift runs the dco testbench took 214 s at tt_25c and 301 s at ff_m40c.

The judged figures are compared in the next table. Every other figure the dco testbench printed at the three corners is unchanged but for the fourth decimal of a few band edges, the third decimal of a few row and column steps, and the probes' readings at 2 ps (57 ppm at most, band 2's top code at ss_m40c), which moved band search's margins by 0.004 counts at most and no band choice. At ff_m40c band 2's top edge reads 10.8532 GHz against 10.8303 GHz, because before its kick start failed on both solvers and the forced start stood in, while the folded deck started from the kick as every other edge run does.

| Figure and corner | Limit | Before | After |
|---|---|---|---|
| f_low_ghz, tt_25c, ff_m40c, ss_m40c | at most 3.125 | 1.9364, 2.5445, 1.3157 | the same |
| f_high_ghz, tt_25c, ff_m40c, ss_m40c | at least 5.0 | 8.6068, 13.3521, 7.0793 | 8.6067, 13.3519, 7.0792 |
| overlap_min_pct, tt_25c, ff_m40c, ss_m40c | at least 10 | 72.43, 84.01, 71.43 | 72.43, 84.06, 71.43 |
| startup_swing_min, tt_25c, ff_m40c, ss_m40c | at least 1.0 | 2.0762, 2.0994, 2.0613 | 2.0762, 2.0992, 2.0613 |
| settle_drift_ppm, tt_25c, ff_m40c, ss_m40c | at most 100 | 88.7, 64.5, 94.6 | the same |
| row_step_error_fine, tt_25c, ff_m40c, ss_m40c | at most 2 | 0.002, 0.001, 0.003 | the same |
| supply sensitivity, tt_25c (code 3476) | at most 0.15 %/% | 0.02944 | 0.03108 |
| supply sensitivity, ff_m40c (code 2846) | at most 0.15 %/% | 0.09094 | 0.09205 |

The supply sensitivity is a difference of two runs 2 % apart in supply, read 1.5 to 2 ns after the start, and it moved by 1.4 % of its margin at tt_25c and 1.9 % at ff_m40c, with the same lock code at both corners. The settled search's reading at that code moved by 2.4 ppm at tt_25c. The shunt-off and static figures moved by 0.4 % at most. At ss_125c the supply testbench took 235 s against 368 s (load 2.4 to 4.0 after, 1.1 to 3.7 before), its search settled one code lower (5054 against 5055, in the same row) and the sensitivity, set at the row's last code, read 0.09061 against 0.08766 %/%, 4.7 % of its margin. The dco testbench at ff_125c, run after only, took 397 s at a load of 2.4 to 4.0 (drift 248 s in three runs) and read range 2.8177 to 9.9242 GHz, settle_drift 13.5 ppm and row_step_error 0.032.

What remains in the dco testbench is the static estimate (about 85 s), which the model and loop benches share, and the drift runs at 1 ps with every cell as drawn, 80 to 120 s a band at a load under 5. At the load of these runs the testbench takes 5 to 7 minutes a corner and the supply testbench under 4.
