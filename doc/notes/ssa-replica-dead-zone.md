# SSA replica without error far above V0

## 1 What was seen

In the first start runs from a supply ramp (SSA alone, ss_m40c), p was lifted to 0.44 V by the ramp through C1, vgi sat near 0.45 V and the fast trim loop did not pull it down within the run. The replica node cmp and the mirror diode dy stayed within 5 mV of each other, so the trim pairs saw almost no error.

## 2 Cause

With vgi far above V0 the shunt replica units sink more than the DCR replica supplies on both sides, the x and y nodes fall, both cascodes cut off and cmp and dy fall together. A DC sweep of vgi with the replica alone (ss_m40c) gives cmp − dy from +75 mV at 0.2 V through zero at V0 to −84 mV at 0.41 V, and then back to zero above 0.44 V. The loop can rest in that zone, and the operating point's gmin stepping stalled there in decks with the shunt, DCR and line drivers.

## 3 Fix

The precharge level while en is low is 0.17·VDD, below V0/2 at every corner, so the fast loop approaches V0 from below, where the replica keeps its sign. A detector on dy (10 MΩ against one n-channel fin, tripping near 0.2 V, with 100 fF to soften it) steers both trim pairs' tails to their diode sides when dy has collapsed, which acts as a large error of the right sign.
