# Closed-loop deck: where a reference cycle's CPU time goes

## 1 What was seen

The sign-off run of f7dd03b spent 28 to 33 s of CPU on each closed reference cycle and 47 to 58 core-minutes on each loop corner that ran whole, against 20 s and 25 core-minutes in the architecture's budget (section 7). The design review (R23) had measured 14.4 to 16 s a closed cycle and 17.7 s a held cycle on the first deck of 957 transistors.

Every run below is one ngspice thread with `rusage all` at the end of the deck, on the shared eight-core machine, with the load from `uptime` beside each figure. All are schematic decks with the logic co-simulated. The held window is the tt_25c held deck (band 1, code 6917) cut to 3.7 ns. The closed window is the same deck's held pass of 7 cycles replayed to its release and followed by 15 closed cycles, 67 ns in all.

| Window | Time points (accepted, rejected) | Newton iterations | Iterations a point | Transient CPU (s) | Load |
|---|---|---|---|---|---|
| held, 3.7 ns | 1092 (970, 122) | 4498 | 4.12 | 29.5 | 1.1 to 3.0 |
| held, 3.7 ns, again | 1092 (970, 122) | 4498 | 4.12 | 47.2 | 5.0 |
| closed, 67 ns | 19 573 (17 374, 2199) | 81 844 | 4.18 | 701 | 5.2 to 7.0 |

A reference cycle of 3.2 ns therefore takes about 830 accepted and 105 rejected points, against the 800 that the 4 ps maximum step sets, and about 3900 Newton iterations, each of which evaluates all 1074 transistors. The closed cycle costs what a held cycle does: its iterations a point are the same, and its time points are exactly the accepted and rejected ones, so the bridges and the logic add no breakpoints and no event backups. The same held deck took 1.6 times as long at a load of 5 as at a load of 1 to 3, because the machine's cores share their caches and memory, and four runs of one 1.5 ns window at a load of 5 to 6 took 12.9 to 18.8 s. A CPU figure from this machine is therefore good to about a third. Three alternate rounds of the 3.7 ns held window with its interface lines on linear controlled sources, in place of the behavioural line sources, took 34.5, 38.5 and 41.5 s against 32.9, 41.3 and 44.9 s, so the line sources cost a few per cent at most.

A `perf` profile of a 2 ns held window gave 59 % of the time to the BSIM-CMG module (52 % in its evaluation), 13 % to the math library that it calls, and 25 % to ngspice itself, of which about 11 % went to the operating point's handling of the `.ic` nodes.

## 2 Tolerances and the time grid

The held window was cut to 1.5 ns (401 accepted and 49 rejected points, 1815 iterations) and run with one option changed at a time. None of these options is in the product deck.

| Option | Iterations | Accepted, rejected points | Transient CPU (s) |
|---|---|---|---|
| none | 1815 | 401, 49 | 10.6 |
| abstol 1e-9 | 1813 | 401, 49 | 10.6 |
| vntol 1e-5 | 1778 | 401, 49 | 9.6 |
| abstol 1e-9, vntol 1e-5 | 1760 | 401, 49 | 9.1 |
| itl4 30 (3.7 ns window) | unchanged | unchanged | |
| chgtol 1e-16 | 6649 | 1477, 651 | 52.2 |

Newton's iterations are set by reltol on the switching nodes, so neither the current nor the voltage floor is worth loosening. The default chgtol of 1e-14 C is larger than the charge of any femtofarad node here, so the truncation error leaves the switching nodes alone, and the 4 ps maximum step and the rejections on the few large nodes set the grid. With chgtol at 1e-16 C the error control takes over and asks for about 1 ps, which would cost 3.7 times the points.

## 3 The first deck

The deck of commit 0c1a4db (957 transistors, lines through 100 Ω, a pulse reference, no KLU in the bench) was built with that commit's own bench at tt_25c, code 5887, and run side by side with the present deck over the same 3.7 ns window at a load of 5.0. It took 38.0 s with KLU (4712 iterations, 1100 points) against 47.2 s for the present deck. The deck of commit 697c601, already at 1074 transistors, took 30.3 s (4535 iterations) at a load of about 3, the same as the present deck, so the deck has not grown since then.

| Block | 0c1a4db | now |
|---|---|---|
| ring | 52 | 52 |
| DCR | 69 | 77 |
| shunt | 98 | 191 |
| SSA | 29 | 29 |
| divider | 133 | 133 |
| PFD and TDC | 234 | 234 |
| phase buffers (10) | 40 | 40 |
| phase muxes (2) | 104 | 104 |
| interface cells | 198 | 214 |
| whole deck | 957 | 1074 |

The present deck costs 1.24 times the first one per window, of which 1.12 is its transistor count (the shunt unit on every column). It needs 5 % fewer iterations, but each transistor costs 16 % more an iteration, which was not traced further. The rest of the gap to the review's 16 s is the machine and its load: on this machine the first deck itself takes about 33 s a cycle at a load of 5.

## 4 Fix

The bench now saves only the vectors that its control lines read. ngspice otherwise keeps all 3090 node vectors of the run, and the closed window's program grew to 530 MB against 134 MB with the `.save` lines. The two runs of the closed window gave the same time points and iterations, and their 14 compared cycles the same TDC codes, the same DCO codes and the same edge errors to the last digit (20.058 ps at the start, −4.243 ps at cycle 13). Their CPU time was 701 and 708 s at a load of 5 to 7, so the change saves memory rather than time. The whole loop bench at tt_25c with the change (`signoff sim`, load 4.1 to 6.0) took 55.3 core-minutes: fit 5.9, three held passes 11.2 and the closed run 38.1 at 30.0 s a closed cycle, and it locked in 20 cycles with a hold of 0.47 LSB.

No change to the deck's numerics cuts the cycle without moving the ring: the iterations are set by reltol, the grid by the 4 ps step, and about three quarters of the time is the transistors' own evaluation. The closed run already stops on the wrapper's run monitor once lock, the 32-cycle stay and the 16-cycle hold window are in, and a held pass within 200 ppm ends the search. What is left to save is the replay of the held pass at the start of the closed run (about five cycles) and the first held pass at a code that the DC estimate puts 0.4 to 1 % off. A loop corner of 60 to 90 cycles at 25 to 35 s a cycle stays at 30 to 50 core-minutes for its closed run alone, above the 25 core-minutes budgeted for the whole corner.
