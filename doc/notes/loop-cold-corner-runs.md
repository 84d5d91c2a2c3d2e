# Closed loop at the cold corners: a failed second pass and a stalled start

Both cold corners found their first operating point with the interface levels and the VRING nodeset, and both then stopped (loop bench, schematic, logic co-simulated, one run each on the fits of the settled code search and the TDC bench at the same corner).

At ss_m40c the first held pass (band 3, code 3043) settled after 16.0 ns at 5.0628 GHz, 12 570 ppm fast, so the second pass moved to code 2944. Its operating point failed: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and ngspice named node row0. The VRING nodeset was the DCO bench's 0.479 V at code 3043. Two reruns of that pass's operating point also failed, one with the VRING nodeset at 0.47 V and one without the `.ic` on the bridge outputs, which the bridges override anyway. The cause was not found. A likely fix is to start each later pass from the operating point of the pass before, written by the first pass and read back as a nodeset on every node, because the codes of two passes differ by a few columns only.

At ff_m40c (band 0, code 2847) the first held pass found its operating point and then stopped at 0.293 ns with the time step too small, and the node named was row0 with KLU and ref with the sparse solver, at the same instant. The logic's inputs were all at the rails there, so no bridge was toggling. The same deck with a 2 ps maximum step instead of 4 ps ran past 0.4 ns, and without the 1 GΩ shunt its operating point failed. This is the same sensitivity to the time step that the TDC bench showed at ff_m40c with a 5 ps step. The bench does not retry a pass at a finer step yet, and a whole run at 2 ps would take about twice the CPU time.

At the operating point the logic's bridges drive 0 V on every line, whatever the logic holds in reset, because d_cosim reports its outputs only after its first delay. The `.ic` on the lines is released at the first time point, every line that should be high falls to 0 V and rises again between 11 and 22 ps, and the DCR and shunt see that glitch at every start. It did not stop the runs at tt_25c or ss_125c, but it is a disturbance that the held start should not have.

## Fix

Every held pass now starts from the first pass's operating point. The lines are held at the first pass's reset levels through the operating point and for the first 40 ps, with the interface cells' outputs set to match, and then move to the pass's own levels, which the co-simulated logic drives by then. The operating point of every pass is therefore the one that the first pass found. At ss_m40c (schematic, low-noise SSA, standalone run) the first pass at code 3007 read +7506 ppm after six cycles, and the second pass at code 2941 found its operating point, ran its 12 cycles and settled after 16.0 ns at +268 ppm. The lines' series resistors and the `.ic` on both of their ends are gone as well (see the note on the interface lines). They stopped the tt_25c held deck at 8 ps in the same way as ff_m40c's first pass stopped at 4 ps, so they are the likely cause there too.

## Start error at ss_m40c

The standalone run at ss_m40c with that fix (third recorded attempt at this corner, after the sign-off run and a first standalone run that stopped at its second pass's operating point) reached lock in 29 cycles, held within 0.65 LSB, and agreed with the model within 14.5 % and with its TDC code within 0.65 LSB. Its first compared edge led the divided edge by 18.93 ps, 0.07 ps outside the bench's 20 ± 1 ps start rule, so the bench refused the run. The release edge is placed 20 ps ahead of a divided edge of the held pass, and the closed run replays that pass exactly until then. The other runs started between 19.30 and 19.99 ps. A likely cause is the PFD's input load on the divided clock, which sees the moved reference edge 20 ps earlier in the closed run than any edge of the held pass, and the correction would be to measure that shift on the first release and move the edge once more. Neither was tried.

## Sign-off run of f7dd03b

In the fresh-clone sign-off run of commit f7dd03b (schematic, low-noise SSA) both cold corners stopped before release again. At ss_m40c the first held pass, at the DC estimate's code 3016, found no operating point: gmin stepping, source stepping and the transient operating point failed, with node xtop.row_n0 named, where the standalone run at code 3007 had found it. At ff_m40c the DC estimate now gave its code (band 0, 2830), and the first held pass stopped at 0.16 ns with the time step too small, the node unrecorded. Short held decks (1 to 3.35 ns) traced the stop at ff_m40c to the bare outputs of the seven spare phase buffers, 0.15 fF each, which switch in about 2 ps there, and then to the divider's first stage. With 0.6 fF on each spare output the ff_m40c held deck ran to 3.2 ns, and tt_25c's windows moved by under 9 ppm. That load and a pass run again at 2 ps when it stops at 4 ps are not in the product yet and have not been through a whole loop run. The start error at ss_m40c was traced in the same way to the reference's PWL corners, which restart ngspice's step, so the replayed pass's time grid moves; a reference source without breakpoints moved the divided edge by 2 fs instead of 610 fs, also not in the product yet. The operating point at ss_m40c's first pass has no fix yet.

## Operating point at code 3016

On f2ca56d, which carries the spare phase-buffer loads, the reference B source and the 2 ps rerun of a stopped pass, the whole loop run at ss_m40c stopped where the sign-off run of f7dd03b had. The DC estimate gave band 3 and code 3016 again (fit 4.3 CPU minutes), and the first held pass found no operating point, with the same solver messages and node xtop.row_n0. The bench then ran the pass again at 2 ps, which failed the same way, because the operating point does not depend on the step.

Short held decks at ss_m40c (schematic, the run's own deck cut to a 4 ps transient, one thread) changed one thing each. The lines of a neighbouring code were set through their hold levels and the `.ic` of their interface cells.

| Deck change | Operating point | CPU (s) |
|---|---|---|
| none, lines of code 3016 | failed, node xtop.row_n0 | 45 |
| lines of code 3015 (fine7 low) | found by dynamic gmin stepping | 9.0 |
| lines of code 3008 (col23 low) | found by dynamic gmin stepping | 11.7 |
| lines of code 3007 (both low) | found by dynamic gmin stepping | 8.3 |
| VRING nodeset 0.480 V instead of 0.4789 V | failed | 38 |
| no VRING nodeset | failed | 41 |

One fine cell either way gives an operating point at once, while the VRING guess makes no difference. The circuit therefore has a DC solution near code 3016, and the gmin and source ramps fail to reach it at that one set of line levels. Where in the ramp the solution is lost was not traced.

The first held pass now solves its operating point with the lines of the preset code and, where that fails, of codes 1 and 2 below and above it, in that order. The lines are held at those levels until the start hold ends (40 ps) and then move to the preset's levels, as every later pass already does from the first pass's levels, so the closed run replays the same start. An operating-point failure is told from a later stop by the log (transient operating point failed, or the initial time point named), and it no longer sends the pass to the 2 ps step. The bench prints the code whose lines it started from as `start_code`.

## Whole runs on the branch

Three whole loop runs were started at once (schematic, low-noise SSA, logic co-simulated, one thread each, load 3 to 5 on eight cores). ff_m40c and the first ss_m40c run ran on f2ca56d, and the second ss_m40c run on c19cc02 with the fit of the first (`--reuse-fit`), since the fit's code is the same in both.

| Corner | Fit | Held passes | Closed run |
|---|---|---|---|
| ff_m40c | band 0, code 2830, TDC at 2 ps (LSB 1.75 ps), 9.7 CPU min | 2830 stopped at 4 ps and settled at 2 ps at +3826 ppm, then 2803 at +27 ppm, 9.8 CPU min at 47.8 s a held cycle | at a 2 ps step, not finished at the time of this note |
| ss_m40c, f2ca56d | band 3, code 3016, TDC at 4 ps (LSB 3.83 ps), 4.3 CPU min | no operating point at 3016 (see above) | none |
| ss_m40c, c19cc02 | as above | from code 3015's lines, 3016 at +8439 ppm (not settled), 2940 at +276 ppm, 2937 at −50 ppm, 12.9 CPU min at 33.2 s a held cycle | at 4 ps, locked in 8 cycles, hold 0.52 LSB, start 20.16 ps, model error 9.4 %, code agreement 1.13 LSB (refused), 43.1 CPU min with 29.5 closed at 26.4 s a closed cycle |

Both cold corners now reach their closed runs, which the sign-off run of f7dd03b did not. At ss_m40c the start error is within the 20 ± 1 ps rule with the reference B source. The one code beyond 1 LSB from its edge error was at cycle 6 of the pull-in, where an edge error of 5.26 ps read six ones, one more than the TDC bench's thresholds give, the same departure as at ff_125c (see the note on code agreement at ff_125c); 12 of 58 codes were one away from the thresholds' count. Their folders are build/final3/ff_m40c and build/final3/ss_m40c_b, with the bench's output beside them in ff_m40c.out and ss_m40c_b.out.
