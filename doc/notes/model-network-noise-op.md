# Model bench: the network noise deck's operating point at ss_m40c

## 1 What was seen

In the `.ci/run` of fa03135 the model bench failed at ss_m40c in its network noise deck (DCR, SSA and shunt at the lock code, the ring as its small-signal load, `.noise` of VRING). Its operating point failed dynamic and true gmin stepping, source stepping and the transient operating point ("trouble with node row_n0" of the shunt). The earlier `signoff sim` runs at that corner had passed, because `--schematic` puts the kit's extracted inverter and buffer in place of the configured kit cells, and the operating point converged with them.

## 2 Cause

The default sparse solver finds no operating point for this deck at ss_m40c with the kit cells that sign-off runs. The same deck with `.options klu` found it by dynamic gmin stepping in 1.2 s of CPU. KLU cannot serve the `.noise` analysis itself (ngspice's noise analysis is wrong on KLU).

## 3 Fix

The network deck (noise and ripple transfer) runs on the default solver first. Where its operating point fails, the same deck solves its operating point on KLU and lists every node voltage, and the default-solver deck runs once more with all of them as a `.nodeset`. A second failure stops the bench. On the failed deck of that run the retry converged at once and gave the noise spectrum.

`signoff sim` of the model bench at ss_m40c on the configured kit cells (schematic, load about 2) then ran whole in 563 CPU-s: bandwidth 20.50 to 21.51 MHz, phase margin 56.9 degrees, random jitter 2.646 ps, ripple jitter 2.353 ps, ripple ratio 0.027, slow supply swept whole, every model row met.

In the `.ci/run` of 7520856 the model bench ran at all five corners, 5.4 to 9.3 CPU-minutes a corner, and met every model row.
