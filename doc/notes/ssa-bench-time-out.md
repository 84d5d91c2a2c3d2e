# SSA bench time-out at ss_m40c

## What was seen

The `.ci/run` of 73da624, whose blocks and benches are those of b72d145, ended SIGNOFF FAIL. The ssa bench at ss_m40c had not finished after its own time-out of 5 minutes, so ssa_gain_error and ssa_settle had no value there, and the planted input-capacitor fault could catch nothing. The machine ran at a load of 8 to 10, with a tuning-curve run beside CI for its first 20 minutes. In the `.ci/run` of b72d145 the same bench took 253 CPU-s at ss_m40c and about 60 s at the other corners.

## Cause

With the degenerated shunt units, the operating point of the row-27 AC deck at ss_m40c fails from ngspice's own start after about 3.6 minutes of gmin and source stepping, with the SSA's solver options (`itl1=1000`). The bench then reruns it from gmin stepping (`.option noopiter`), which converges in 8 s. Starting every deck from gmin stepping instead was tried, and at ss_m40c row 11 it then ran for over 2 minutes where ngspice's own start takes 25 s, so the order was kept.

## Fix

The ssa bench's time-out is 10 minutes, which leaves twice the slowest run seen. The failed start itself is not mended. With gmin stepping first, the gain and match errors at tt_25c, ss_125c, ff_m40c and ff_125c agreed with those of the `.ci/run` of b72d145 within 0.001 percentage points (bench script runs, schematic). The `.ci/run` of 2b3b63b, with this time-out and no other job beside it, ended SIGNOFF OPEN, exit 0; its ssa bench at ss_m40c took 203 CPU-s and met its three rows.
