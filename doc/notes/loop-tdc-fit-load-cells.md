# Loop bench at ss_125c: the TDC sweep stopped with loaded load cells

## 1 What was seen

In the sign-off run of commit 27c7542 (`.ci/run` on a fresh clone, eight cores), the loop bench at ss_125c stopped in its fit: the TDC transfer sweep, run at the loop deck's conditions with 0.6 fF on the outputs of its load cells, stopped at 18.0 ns with the time step too small at the branch of the div input's source (vdivin), first at a 4 ps maximum step and again at 2 ps. The loop at ss_125c had locked in 7 cycles in the sign-off run of f7dd03b, whose sweep had bare load-cell outputs.

## 2 Cause

The 0.6 fF loads had been added because the sweep stopped at a 4 ps step at tt_25c and ff_m40c with bare outputs. The same ss_125c deck taken from the failed run, with the load capacitors removed and the step at 4 ps, ran to its end (58 262 points, one ngspice thread, load about 5). So the loads move the time grid into a stop at this corner, as the bare outputs did at the other two. The stop is at a 0 V source driving the kit buffer's input directly, so the sweep's grid is sensitive to small changes anywhere in the deck.

## 3 Fix

The loop bench's sweep keeps bare load-cell outputs again, as in the sign-off run of f7dd03b, where ss_125c, ss_m40c and ff_125c ran at 4 ps and tt_25c and ff_m40c fell back to 2 ps. The loop deck itself keeps its 0.6 fF on the interface inputs and spare phase-buffer outputs. A sweep whose source and load make it robust at one step at every corner is still open (bench.tdc_step on the pending list).
