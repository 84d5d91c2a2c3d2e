# Band search margins at ss_125c and ff_125c

## 1 What was seen

The frequency plan asks that band search's counts clear their thresholds by at least 2 counts at the range ends: band 3's top probe code at N = 16 at the slow corners, and band 0's floor code at N = 10 at the fast corners. The dco bench (`signoff sim`, schematic, commit 703d70c) gives less at two corners, each from a settled reading at a 2 ps step.

| Corner | Probe | Frequency (GHz) | Count | Margin |
|---|---|---|---|---|
| ss_125c | band 3 top (K = 6828), N = 16 | 5.4046 | 69.18 | 1.18 over 68 |
| ss_125c | band 3 floor (K = 132), N = 12 | 3.4360 | 58.64 | 1.36 under 60 |
| ff_125c | band 0 floor (K = 132), N = 10 | 2.8870 | 59.13 | 0.87 under 60 |

Each count lies within 1.5 of its threshold, so the rule allows a failed band search beside the band. At ss_125c N = 12 no other band helps, because band 2's top code reads only 65.8 counts there. The logic passes all three with an ideal outq, since 69.18 reads 69 or 70, 58.64 reads 58 or 59 and 59.13 reads 59 or 60, but the 1.5-count spread is what the plan keeps for the reading's own error and for drift between the bench and the chip.

## 2 Cause

Band 3's top probe code is the lowest of its 0.15 V drop ceilings over the corners, which ss_m40c sets: the same bench at ss_m40c puts band 3's drop ceiling at code 6845, and the logic's K = 6828 sits a fine bank under it. Above a VRING of about 0.5 V the ring is slower at ss_125c than at ss_m40c, so that ceiling leaves band 3 only 8.1 % over 5 GHz at ss_125c. Two counts at N = 16 need 5.469 GHz, which the model bench's static estimate at the same corner puts at code 7125 in band 3, about 300 codes above the ceiling that ss_m40c allows.

At the floor, code 132 of band 0 runs 2.887 GHz at ff_125c, where code 0 runs 2.812 GHz (the bench's edge run, unsettled at a 4 ps step), and 58 counts at N = 10 are 2.832 GHz.

## 3 Fix

None in this round: the logic's ceilings, floor and thresholds stay as they are until the SSA's rebuild, which moves vg and every band's curve with it, so the band plan is to be placed again from that circuit. The figures above bound what that placement must do.

- Band 3's top code cannot rise to give the margin at ss_125c without taking the drop at ss_m40c under 0.15 V. A band 3 about 1.2 % faster at the top of its codes at ss_125c, with the same drop at ss_m40c, would.
- A floor code of K = 4 (coarse count 0) would put band 0's floor near the 2.812 GHz of code 0 at ff_125c, about 57.6 counts, 2.4 under the threshold. The floor is also the lower bound of code search and the parking code, so the change reaches the sequencer.
- The same floor would put band 3 at ss_125c near the 3.383 GHz of its code 0 (edge run), about 57.7 counts at N = 12, 2.3 under the threshold.

All three figures stand on the pending list.
