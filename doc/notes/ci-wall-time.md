# CI's wall time and the loop at ff_m40c

## 1 What was seen

The CI run of the configuration that followed the sign-off run of a26e116 did not finish within CI's 120 minutes. Its spec stage took 6662 s (111 minutes), and the planted faults, which run after it, were cut off. The same configuration on this eight-core machine took 120 minutes of wall time and 382 core-minutes (closed-loop bench document, section 9). The spec stage's wall time was set by one job, the loop bench at ff_m40c: 90.0 core-minutes on one ngspice thread (fit 6.6, held passes 9.7, closed run 73.6 at 50.9 s a closed cycle and a 2 ps step).

## 2 Cause

Every bench job runs on one thread, so the spec stage lasts at least as long as its longest job, whatever the number of cores. At ff_m40c the deck stops at the 4 ps step (see the note on the held pass at ff_m40c), and the settings that run it whole (2 ps, a chgtol of 5e-15 C, gear) all cost 0.9 to 1 times the 2 ps deck, about twice a closed cycle at the other corners. That corner also locks late (32 cycles in the run of a26e116, from 15 cycles of saturated slew at its 1.75 ps LSB and the TDC's central offset), so its closed run is lock plus 48 cycles, about 86 cycles with the replayed held pass. On this machine the CPU time of the same deck also moves with the machine's load by up to about two times between runs, so the job's wall time has no margin to CI's limit.

Three ways of cutting the corner's cost were tried on the last held deck of that run at ff_m40c (code 2803, schematic, one ngspice thread), with the 4 ps step that stops there at 3.04 ns: a denser breakpoint grid or xmu 0.49 at the 4 ps step (the deck stopped at 0.54 ns and 4.5 ns), a 25 ps breakpoint grid (stopped at 16.9 ns), and running ngspice with subnormal numbers flushed to zero (same iterations, time points and waveform, and the same CPU time when both ran side by side). The OSDI model compiled from the kit's Verilog-A for this host's processor saved about 17 % of a 2 ns held window at tt_25c with the same time points, but it is a build for one processor, which the project does not use.

## 3 Fix

Sign-off runs the loop bench at tt_25c, ss_m40c, ss_125c and ff_125c, and the bench refuses ff_m40c in that run (`--corners`), naming `make loop CORNER=ff_m40c` as the command for the whole run there. The rows lock, hold and model_agreement at ff_m40c were already missed (the code agreement of 1.55 LSB and the hold of 1.22 LSB in the run of a26e116) and stay pending with that corner's last whole-run figures. No row, limit or deck changes. The specification's two-run form (a settling run with a behavioural oscillator and divider, and ten transistor cycles in lock) would fit CI's time at every corner, but the design review withdrew it because it would ease the every-corner lock row on transistors, so it is not used.

With the loop at four corners, `.ci/run` on a fresh clone of 483383d took 84 minutes on this eight-core machine (spec stage 58, set by the loop at tt_25c, faults 26) and 319 core-minutes, and ended SIGNOFF OPEN with all three planted faults caught (closed-loop bench document, section 6). On two cores it would need about 160 minutes, so the CI budget stays pending.

## 4 All five corners again

Sign-off runs the loop bench at every corner again, with `--corners` out of its command and a time-out of 150 minutes. The bench now continues each closed run from its held state (see the note on the release in one run), which took the loop at tt_25c from 89.7 to 57.7 core-minutes on a machine where the landed deck took 48.6 s a closed cycle. At ff_m40c a local run with `rshunt` kept took 91.4 core-minutes at 4 ps with a chgtol of 5e-15 C, so that corner still sets the spec stage, and CI's 80 minutes on eight cores are not shown on that machine (closed-loop bench document, section 7).

## 5 Four corners once more

On the rebuilt TDC and SSA the loop took 60 to 68 core-minutes at tt_25c, ss_m40c, ss_125c and ff_125c (closed-loop bench document, section 10). At ff_m40c the 4 ps deck stopped at 0.16 ns and the deck at a chgtol of 5e-15 C stopped in its closed run at 70 ns, so the bench now starts that corner at 2 ps, where a closed cycle cost 81 s at a load near 9.

A `.ci/run` of bc75aee on a fresh clone, with the loop at five corners, was stopped 16 minutes in. Its spec stage started the five dco jobs and three supply jobs first, and the loop jobs only as those ended, 11 to 13 minutes after the stage began, although the loop bench is listed first. With the ff_m40c loop at about 95 minutes on one thread, that run would have taken about 120 minutes (4 for build and tests, 12 before the loop starts, 95 for the loop and about 8 for the faults), which leaves no room for a slower machine. Sign-off therefore runs the loop at four corners again, with ff_m40c refused by `--corners` and run as `make loop CORNER=ff_m40c`. CI's 80 minutes with five loop corners stay unmet. They need the ff_m40c deck to run whole at 4 ps, or a closed cycle near 40 s at 2 ps.

## 6 Time-outs as written

The landing CI of 9cfbca1 did not finish within its 120 minutes. Its spec stage took 6953 s, because the model bench at ss_m40c ran until its time-out, and signoff's default patience of 3 had tripled that bench's 40 minutes to 120. The configuration now sets `patience = 1`, so each bench's `minutes` is its own wall-clock time-out, and a bench that cannot end costs CI at most that.

Three changes cut the stage's length. The supply bench folds the DCR and shunt cells that carry one waveform into one cell of summed fins (note on the testbenches' CPU time, section 9), so the supply jobs end first and the loop at tt_25c starts about 4.5 minutes into the stage, against 12 to 16 before. The loop bench's first held pass now lands within 200 ppm at every corner (note on the loop preset's first guess), so one held pass serves. The input-capacitor fault is judged on the ssa bench's gain row, where it reads a gain error of −99.98 % at tt_25c, instead of on the model bench's ripple ratio at the slow corners, so the planted faults rerun only the ssa and logic benches.

`.ci/run` of 7520856 on a fresh clone, with the loop at four corners, took 42.4 minutes on eight cores (spec stage 39.6, planted faults 1.6) and about 217 core-minutes, ending SIGNOFF OPEN; a closed cycle at tt_25c took 21.4 s there, against 40.1 s on the landing machine of e743d3c. A `make loop CORNER=ff_m40c` run beside it took 60.2 core-minutes at 2 ps (40.1 s a closed cycle), so with ff_m40c in sign-off CI would take about 70 minutes on this machine. On a machine 1.9 times slower that corner alone would take about 115 minutes, past CI's 120 with the rest of the run, and sign-off would have to list the corner's rows as pending on one machine and not on the other. Sign-off therefore keeps the loop at four corners (closed-loop bench document, section 13).
