# Band search margins at ss_125c and ff_125c

## 1 What was seen

The frequency plan asks that band search's counts clear their thresholds by at least 2 counts at the range ends: band 3's top probe code at N = 16 at the slow corners, and band 0's floor code at N = 10 at the fast corners. The dco bench (`signoff sim`, schematic, commit 703d70c) gave less at two corners, each from a settled reading at a 2 ps step.

| Corner | Probe | Frequency (GHz) | Count | Margin |
|---|---|---|---|---|
| ss_125c | band 3 top (K = 6828), N = 16 | 5.4046 | 69.18 | 1.18 over 68 |
| ss_125c | band 3 floor (K = 132), N = 12 | 3.4360 | 58.64 | 1.36 under 60 |
| ff_125c | band 0 floor (K = 132), N = 10 | 2.8870 | 59.13 | 0.87 under 60 |

Each count lies within 1.5 of its threshold, so the rule allows a failed band search beside the band. At ss_125c N = 12 no other band helps, because band 2's top code reads only 65.8 counts there.

The same bench on the design with the rebuilt SSA and TDC (commit daedaac) gave nearly the same figures. The table lists them.

| Corner | Probe | Frequency (GHz) | Count | Margin |
|---|---|---|---|---|
| ss_125c | band 3 top (K = 6828), N = 16 | 5.4062 | 69.20 | 1.20 over 68 |
| ss_125c | band 3 floor (K = 132), N = 12 | 3.4364 | 58.65 | 1.35 under 60 |
| ff_125c | band 0 floor (K = 132), N = 10 | 2.8930 | 59.25 | 0.75 under 60 |

## 2 Cause

Band 3's top probe code was the lowest of its 0.15 V drop ceilings over the corners, which ss_m40c sets, less a fine bank. Above a VRING of about 0.5 V the ring is slower at ss_125c than at ss_m40c, so that code left band 3 only 8 % over 5 GHz at ss_125c. Two counts at N = 16 need 5.469 GHz.

The floor code, K = 132 (coarse count 16), ran band 0 at ff_125c and band 3 at ss_125c within 2 counts of 60, where 58 counts are 2.832 GHz at N = 10 and 3.398 GHz at N = 12.

## 3 Attempts

**Attempt 1, probe codes read alone.** Settled runs of single codes at a 2 ps step (bench/settle.py as the dco bench's probes use it, schematic blocks of daedaac, load about 7 on eight cores) gave the figures below.

| Corner | Band, code | Frequency (GHz) | Count |
|---|---|---|---|
| ss_125c | 3, K = 7204 | 5.4843 | 70.20 at N = 16 |
| ss_125c | 3, K = 7404 | 5.5250 | 70.72 at N = 16 |
| ff_125c | 0, K = 4 | 2.8203 | 57.76 at N = 10 |
| ss_125c | 3, K = 4 | 3.3848 | 57.77 at N = 12 |

**Attempt 2, new floor and band 3 ceiling.** The floor moved to coarse count 1 (K = 12) and band 3's ceiling to coarse count 925 (K = 7404). The floor stays a coarse step above 0 because the loop closes from a coarse count under the code found. A lower floor only lowers floor counts, and band 3's ceiling only counts where bands 0 to 2 all fall short, so neither can move the band that band search takes at N = 16 at any corner except from a failed search.

Band 3's new ceiling lies above its 0.15 V drop ceiling at ss_m40c (code 6877 on the present blocks). That limit binds lock codes. At ss_m40c band 3 holds only N = 14 to 16, and its N = 16 code, the highest of the three, is 3032 with a drop of 0.186 V (dco bench, below), so every lock code keeps its drop.

The dco bench with these constants (`signoff sim`, schematic, tree of commit e2adce2, one thread, load 4 to 7) gave the margins below. A count of the range ends or of the band's floor that read the wrong side would fail band search. A top count near 68 below band 3 only chooses between two bands, both legal.

| Corner | Band 3 top, N = 16 | Band 0 floor, N = 10 | Band at N = 16 | Least margin of a count that could fail the search | Least margin between two bands |
|---|---|---|---|---|---|
| ss_125c | 5.5250 GHz, 2.72 | 1.5448 GHz, 28.36 | 3 | 2.18 at N = 12 (band 3's floor, 3.3880 GHz) | 2.16 at N = 12 (band 2's top, 65.84) |
| ss_m40c | 6.8306 GHz, 19.43 | 1.3314 GHz, 32.73 | 3 | 10.05 at N = 12 | 1.10 at N = 14 (band 2's top, 66.90) |

The dco bench with the new constants at the other three corners (same runs) gave the figures below.

| Corner | Band 3 top, N = 16 | Band 0 floor, N = 10 | Band at N = 16 | Least margin of a count that could fail the search | Least margin between two bands |
|---|---|---|---|---|---|
| tt_25c | 8.3537 GHz, 38.93 | 1.9419 GHz, 20.23 | 2 | 8.57 at N = 16 | 0.14 at N = 14 (band 1's top, 67.86) |
| ff_125c | 9.7163 GHz, 56.37 | 2.8249 GHz, 2.15 | 1 | 2.15 at N = 10 (band 0's floor) | 1.24 at N = 16 (band 0's top, 66.76) |
| ff_m40c | 12.843 GHz, 96.39 | 2.4944 GHz, 8.92 | 0 | 8.92 at N = 10 (band 0's floor) | none under 8.9 |

Every count whose misreading would fail band search cleared 2 counts at all five corners, with the same band at N = 16 as before. The lower floor, however, broke the settle_drift row at ff_m40c. Band 3's floor there read 4.935 GHz (settled) at K = 12, under 5 GHz, so the bench took band 3 among the bands whose probe codes hold 5 GHz and ran its drift at code 149, which read 5.189 GHz and drifted −102.9 ppm, over the 100 ppm limit. At K = 132 band 3's floor ran at 5.16 GHz there and band 3 was not run. Band 3 is never taken at ff_m40c, but its floor code is legal, so the row holds it.

**Attempt 2b, the floor back at K = 132.** The floor is back at coarse count 16, and band 3's ceiling stays at coarse count 925, which touches only band 3's top count. Taken linearly between the readings at K = 12 and 132, 2 counts need a floor of K = 20 or less for band 0 at ff_125c (N = 10) and K = 36 or less for band 3 at ss_125c (N = 12), while band 3's floor at ff_m40c stays over 5 GHz only from about K = 50 (4.935 GHz at K = 12, and 5.160 GHz settled at K = 132 in the dco bench's run of 703d70c). A single floor cannot serve both, and a floor for each band would still leave band 3 between K = 36 and 50. The dco bench with these constants (`signoff sim`, schematic, commit 9414df7) is given in section 4.

## 4 Result and what is left

The dco bench with the present constants (`signoff sim`, schematic, commit 9414df7, one thread, load 2 to 5) gave the figures below at ss_125c and ff_m40c. At the other corners the floor only matters far from its threshold, and the datasheet's frequency plan gives all five.

| Corner | Band 3 top, N = 16 | Band 0 floor, N = 10 | Band at N = 16 | Least margin of a count that could fail the search | Least margin between two bands |
|---|---|---|---|---|---|
| ss_125c | 5.5250 GHz, 2.72 | 1.5681 GHz, 27.89 | 3 | 1.35 at N = 12 (band 3's floor, 3.4364 GHz) | 2.16 at N = 12 (band 2's top) |
| ff_m40c | 12.843 GHz, 96.39 | 2.6196 GHz, 6.35 | 0 | 6.35 at N = 10 (band 0's floor) | none under 11 |

At ff_m40c band 3's floor read 5.1619 GHz settled, so band 3 was not run for drift, and settle_drift read 64.5 ppm (band 2, code 912). Band 3's top count at ss_125c now clears 2 counts, and the band at N = 16 is the same as before at every corner. Two floor counts remain within 2 of 60, where a misreading fails band search: band 3's at ss_125c, N = 12 (1.35) and band 0's at ff_125c, N = 10 (0.75, daedaac's run, whose floor and band 0 are those of the present logic). Four top counts of bands 0 to 2 remain within 2 counts of 68, where either of two legal bands may be taken: tt_25c at N = 14 (band 1's top, 67.86) and N = 12 (band 0's top, 67.01), ss_m40c at N = 14 (band 2's top, 66.90) and ff_125c at N = 16 (band 0's top, 66.76).

**Attempt 3, ceilings of bands 0 to 2 (worked out, not run).** From the probe readings above, these four counts clear 2 counts only if band 0's top code runs about 1.7 % slower at tt_25c and ff_125c, band 1's about 3.5 % faster and band 2's about 1.5 % slower. Band 0 cannot move faster instead, since it would then be taken at N = 16 at ff_125c, and band 1 cannot move slower, since band 1's top at ss_m40c, N = 10 (70.5 counts) would then come within 2 of 68. The moves stay inside each band's drop ceiling at ss_m40c, but they leave ff_125c's band 0 top at N = 15 about 2.05 counts over 68. Settled readings at the new codes at all five corners, and the logic bench, whose cases are built around the bands that the present ceilings give, are needed before they can be set.
