# Closed-loop bench: the closed run continues from the held state

## 1 What was seen

The landed bench ran each held pass as its own ngspice run of a fixed 6 or 12 reference cycles, and then ran the closed deck from time zero, replaying the accepted pass up to its last held edge before it moved the reference. At tt_25c (commit d901d9b, schematic, load 4.1 to 7.9) the three passes took 18.2 CPU minutes for 19 held cycles, and the closed run replayed about 6 more before its 70 closed cycles. A pass that settled in its fourth window still ran its sixth cycle.

## 2 Fix

Each preset code is now one ngspice run in pipe mode (`ngspice -p`), which the bench pauses with `stop when time > t`, reads with `wrdata` and resumes. The run pauses 0.6 of a reference period after each held edge from the fourth on, which is after that edge's fall and before any moved edge, and the bench judges the held windows there exactly as before: the first window that the one starting at its end repeats within 50 ppm. A deck that settles within 200 ppm of 5 GHz is released from that same pause. The bench moves the next reference edge to lead a divided edge by 20 ps, extrapolating that edge from the last divided edge by the settled period, releases reset a quarter period before the edge after it, and resumes the run. Otherwise the run ends at the pause and the next code gets a run of its own. The closed run then pauses every eight cycles for a progress line, and ends at the wrapper's run monitor as before.

The reference and reset are B sources, so that they set no breakpoints, and the pause changes them through three DC sources that `alter` sets: `Vselect` switches the reference from the held train to the closed train, `Vmove` places the closed train, and `Vrelease` times the release. The commands sent are kept beside the deck (`loop.cmd`), so `ngspice -p loop.sp < loop.cmd` repeats a run by hand.

The integrator now starts on the held code itself, because the logic is compiled before the held state is read. The landed bench added the fraction of a code that put the settled deck at 5 GHz, at most half a code (about 27 ppm at tt_25c), which the loop now finds itself. The first step from a missed code now takes 95 % of the estimate's gain, the share the settled code search takes, because the estimate's gain ran 6 % above the secant of the passes at tt_25c.

## 3 Failures met on the way

| Seen | Cause | Fix |
|---|---|---|
| Reset at −3.5e7 V at the operating point, and a closed run of the all-behavioural deck that crawled after its release | A B source's `pwl` goes on along its end segments, so the reset ramp extrapolated to large negative values before its release time | Both waveforms end in flat segments, the reset at −1 s and 1 s, the reference at 1 s |
| `Error: v(done_d): no such node` at every time point after the release | A `stop when` condition reads only saved vectors | `v(done_d)` is in the save list |
| The divided edge moved by 70 fs after a pause in the all-behavioural deck, against an unpaused run of the same deck | The resumed run takes a slightly different time grid, as after any breakpoint | None needed: nothing is replayed, and the moved edge is placed from the run's own edges |

## 4 Effect

The table compares runs of the whole bench at tt_25c on the landed fit (DC estimate and TDC sweep of the landed run), schematic, one ngspice thread each, on the same shared eight-core machine. The first two keep `rshunt=1e9` so that only the run structure differs.

| Run | Held passes | Held CPU (min) | Closed cycles | CPU a closed cycle (s) | Closed CPU (min) | Bench CPU (min) | Load |
|---|---|---|---|---|---|---|---|
| landed bench | 7030, 6917, 6913 (6, 7 and 6 cycles) | 18.2 | 70 after a replay of about 6 | 48.6 | 62.5 | 89.7 with the fit | 4.1 to 7.9 |
| one run a code, rshunt kept | 7030, 6917, 6913 (5, 4 and 5 cycles) | 13.0 | 69 | 43.0 | 49.4 | 62.4 without the fit | 4.4 to 7.2 |
| one run a code, no rshunt | 7030, 7094, 7099 (5 cycles each) | 13.2 | 61 | 40.5 | 41.2 | 54.4 without the fit | 3.8 to 7.2 |

With `rshunt` kept, the held passes read the same settled frequencies (+6222, +238 and +70 ppm against +6218, +238 and +70) and the loop the same figures within the grid's scatter: lock in 19 cycles against 20, hold 0.467 against 0.468 LSB, start error 19.90 against 19.99 ps, model error 9.9 against 8.4 %. The code agreement read 1.07 against 0.95 LSB. It is set by cycle 7, where the TDC already reads +3.5 LSB while the edge error is 7.08 ps (2.43 LSB) in this run and 7.43 ps in the landed one, so the landed TDC's top threshold lies below 7.08 ps in the deck while its sweep put it at 8.52 ps. That offset decides the figure at this corner, and a change of time grid moves it across the 1 LSB limit.
