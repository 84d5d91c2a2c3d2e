# Loop bench at ss_125c: no release after a pass that settled in its last window

## 1 What was seen

In the sign-off run of commit a26e116 (`.ci/run` on a fresh clone, eight cores), the loop bench at ss_125c found its preset in three held passes (code 5036 at +10 474 ppm and not settled, 4843 at +537 ppm, 4833 at +87 ppm), and then stopped with "no buffered reference crossing follows the last held source edge". The third pass was six cycles long and settled at 19.2 ns, in its last window.

## 2 Cause

The closed run replays the held pass up to the first reference source edge after settling and then moves the next edge to give the 20 ps start. The buffer's delay from source edge to crossing was read at that one edge, and the third pass ended before that edge's crossing, because its length had been set from the second pass's settling time (12.8 ns, so six cycles).

## 3 Fix

The delay is the reference buffer's, the same at every held edge, so the release takes it from the latest held edge at or before the last one that has a crossing within a quarter period, and refuses a pass with none. Known-answer tests cover a pass that ends before its last edge's crossing (the moved edge still lands 20 ps ahead of a divided edge on the pass's grid) and a pass with no crossing near any edge.

## 4 Standalone run of 9f98b2a, and the second read

A standalone run of the loop bench at ss_125c on commit 9f98b2a (schematic, one thread, load 2 to 5) released the deck and ran its closed run to the end, but then stopped with an index error: the start's analysis read the same delay again at the last held edge. Both reads now share one function (buffer_delay, with its own known-answer test), so the release and the analysis use the same delay. The closed run's figures of that run were not analysed.
