# SSA start in the model and the logic bench's plant

## What was seen

The model's SSA start (model/loop.py) and the logic bench's plant (tests/logic/plant.py) describe the weak-inversion shunt. The shunt takes 8 % of the ring's current at vg = 0.336 V and e-folds per 40 mV, and the ring runs 1.08 times faster with the shunt off. The degenerated shunt takes 37 % of the DCR's current at tt_25c with vg at 0.403 V. Its ring runs 1.28 times faster with the shunt off (6.390 against 5.003 GHz, band 2, code 3787, supply bench deck, schematic), and its current rises almost linearly with vg, to 3.44 times its level at vg = VDD (the block alone at VRING 0.48 V with 14 rows on, schematic).

## Attempt

The model's start was made linear (the shunt current falls to zero 0.140 V under its level, the unit's current over its g_m), with a share of 0.37 and a level of 0.403 V, and the plant's shunt-off factor set to 1.28. In one run of the logic bench, three of 37 cases then missed: the late SSA, the never-ready SSA and the SSA kicked in lock. Each plants a stalled ring through a vg 0.15 to 0.3 V high, and with a linear shunt that high the ring runs slower but does not stop. A stall would need vg about 0.5 V high, which is above VDD.

## Status

The change was reverted, and the model and plant keep the weak-inversion figures (pending list, bench.ssa_start_view). The cases need a stall planted by another way than vg, or a shunt model fitted to the block's current up to VDD, whose rise above linear at vg = VDD (3.44 against 3.12 times) may still stop the ring.
