# Loop preset: first guess from the DCO deck loaded as the loop deck

## 1 What was seen

The held passes of the loop bench start at the DC estimate's code. The first pass settled 1562 to 4206 ppm under 5 GHz at every corner, so each corner ran two or three passes of 2 to 5 CPU-minutes before its release. The table gives the first pass at the estimate's code (schematic, nominal TDC fit, one ngspice thread, load 1 to 6).

| Corner | Band | Estimate's code | First pass (ppm) | Settled after (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt_25c | 2 | 3449 | −3872 | 12.8 | 155 |
| ss_m40c | 3 | 3032 | −3723 | 19.2 | 302 |
| ss_125c | 3 | 5030 | −4206 | 19.2 | 158 |
| ff_125c | 1 | 3147 | −1562 | 12.8 | 103 |

The held deck's VRING lay within 0.1 mV of the estimate's at every corner, so the offset is in the ring's frequency at a given VRING and not in the DC network.

## 2 Cause

The estimate reads the ring with VRING held by a source, with the ring's own wire on each phase, at a 1 ps step. The loop deck differs in three ways, and each was run on its own at the estimate's code. The DCO deck lets VRING carry the ring's ripple, the top adds a second wire capacitor to every phase (the ring's subcircuit already holds one), and the loop deck runs at a 4 ps step. The table gives each deck's settled frequency against 5 GHz, adding one difference per column.

| Corner | DCO deck, 1 ps (ppm) | With the top's phase wire, 1 ps (ppm) | Same at 4 ps (ppm) | Held loop deck (ppm) |
|---|---|---|---|---|
| tt_25c | −2520 | −4046 | −3750 | −3872 |
| ss_m40c | −3170 | −5368 | −3899 | −3723 |
| ss_125c | −1179 | −3226 | −4073 | −4206 |
| ff_125c | not run | −584 | −1459 | −1562 |

Each difference moves the frequency by 0.1 to 0.3 %, and none is the same at every corner. The free VRING costs 1200 to 3200 ppm, the second phase wire 1500 to 2200 ppm, and the 4 ps step moves the deck by −870 to +1470 ppm. The ring alone with VRING held read +96 ppm at 1 ps and about −400 ppm at 4 ps at tt_25c. With all three differences the DCO deck reads within 180 ppm of the held loop deck at every corner (−122, +176, −133 and −103 ppm from the loop deck).

## 3 Fix

The first guess is now taken from the DCO deck with the top's phase capacitors added and at the loop deck's first step. The bench reads it from the estimate's code, from 5 ns to about 12 ns after a kick start, and moves the code by 95 % of the estimate's gain. Where that reading is more than 100 ppm off it reads once more and takes the secant, which the estimate's gain needs at ss_125c, where it ran 25 % above the slope of the deck. The held passes then start from that code and are judged exactly as before. The readings, their error and their CPU time are printed with the fit (estimate_code, mirror_readings, mirror_error_ppm, mirror_cpu_min).

## 4 Runs

The loop bench was run at five corners with the new first guess (schematic, nominal TDC fit, `--fit-only` and then `--reuse-fit`, one ngspice thread, load 4 to 6.5). Each run was stopped once its first held pass had been accepted, so no closed run is shown here. The table gives the estimate's code, the readings of the loaded DCO deck, and the first held pass.

| Corner | Estimate's code | Readings (code, ppm) | First held code | First pass (ppm) | Passes | Reading CPU (min) | Pass CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_25c | 3449 | 3449 −3750, 3491 +161 | 3489 | −168 | 1 | 1.32 | 109 |
| ss_m40c | 3032 | 3032 −3899, 3068 −51 | 3068 | +89 | 1 | 1.26 | 258 |
| ss_125c | 5030 | 5030 −4073, 5099 −720 | 5114 | −1 | 1 | 1.23 | 176 |
| ff_125c | 3147 | 3147 −1459, 3164 +54 | 3164 | −42 | 1 | 1.35 | 133 |
| ff_m40c (2 ps) | 2827 | 2827 −3614, 2853 +16 | 2853 | +46 | 1 | 2.39 | 212 |

Every corner now needs one held pass, where it needed two or three. At ff_m40c the first pass was not rerun at the estimate's code, and its operating point was found from the lines of code 2851 after three neighbours failed, as before this change. The readings cost about 1.3 CPU-minutes against 2 to 5 minutes a pass, and the estimate and readings together took 2.4 to 2.8 CPU-minutes. At tt_25c the loaded DCO deck reads about 150 ppm above the held deck, so a reading within 200 ppm can still leave the held pass near the 200 ppm limit, and the search therefore aims at 100 ppm.

## 5 In sign-off

In the `.ci/run` of 7520856 (schematic, logic co-simulated, load up to 9) every corner ran one held pass, at −168, +89, −1 and −42 ppm at tt_25c, ss_m40c, ss_125c and ff_125c, and the loop locked in 13, 18, 9 and 12 cycles. At tt_25c lock came at cycle 13 against 38 with the +198 ppm preset of the run of e743d3c. The fit with its DCO readings took 4.2 to 4.6 CPU-minutes and the held pass 1.8 to 3.6.
