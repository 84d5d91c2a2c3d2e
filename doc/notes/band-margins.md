# Band search margin at ss_125c

## 1 What was seen

The frequency plan asks that band search's counts clear their thresholds by at least 2 counts at the range ends: band 3's top probe code at N = 16 at the slow corners, and band 0's floor code at N = 10 at the fast corners. In the dco bench at ss_125c (`signoff sim`, schematic, commit 703d70c) band 3 reads 5.4046 GHz settled at its top code K = 6828, which is 69.18 counts at N = 16, 1.18 over the threshold of 68. The same run gives band 3's floor code (K = 132) 3.4360 GHz settled, 58.64 counts at N = 12, 1.36 under the threshold of 60, where band 2's top code reads 65.8 counts and is not taken. Both counts lie within 1.5 of their thresholds, so at N = 16 and N = 12 the rule allows a failed band search beside band 3.

A count of 69.18 reads 69 or 70 in the logic's window and a count of 58.64 reads 58 or 59, so the logic passes both with an ideal outq. The 1.5-count spread of the rule is what the plan keeps for the reading's own error and for the deck's drift between benches, and 2 counts is the plan's margin, so both figures miss the plan.

## 2 Cause

Band 3's top probe code is the lowest of its 0.15 V drop ceilings over the corners, which ss_m40c sets: the same bench at ss_m40c puts band 3's drop ceiling at code 6845, and the logic's K = 6828 sits a fine bank under it. At ss_125c the ring is slower above a VRING of about 0.5 V than at ss_m40c, so that ceiling leaves band 3 only 8.1 % over 5 GHz there. Two counts at N = 16 need 5.47 GHz, which the model bench's static estimate at the same corner puts at code 7125 in band 3, about 300 codes above the ceiling that ss_m40c allows.

At N = 12 the gap lies between bands. Band 2's top code reaches 3.857 GHz (65.8 counts), short of 68, so band search goes on to band 3, whose floor code at 3.436 GHz sits close to the 60 counts (3.516 GHz) that band search allows at N = 12.

## 3 Fix

None in this round. The band ceilings and thresholds stay as they are until the SSA's rebuild, which moves vg and with it every band's curve, so the ceilings are to be re-derived from that circuit. Raising band 3's top code alone cannot give the margin, because it would take the drop at ss_m40c under 0.15 V. A faster band 3 at the top of its codes (less fixed capacitance on the ring nodes) would lift the top count at every corner and the floor count with it, so the floor of band 3 at N = 12 would then need a lower floor code or a band 2 that reaches further. Both rows stand on the pending list with these figures.
