# Benches outside the band that band search selects

## 1 What was seen

At tt_25c the dco bench's lock rows, the supply bench, the model bench's N = 16 point and the loop bench all worked in band 1, at codes 6917 to 7064, while band search would never leave the loop there. Band search runs band 1 at its top probe code, K = 5764 (coarse count 720), where it reads 4.642 GHz, 59.4 counts at N = 16 against the 68 it needs, so it rejects band 1 and takes band 2. The benches' N = 16 code lay 1150 to 1300 codes above the highest code that band search ever gives band 1. The model bench's run of d901d9b at tt_25c (schematic, model) still gave band 1 and code 7030 for N = 16, and at N = 12 and 13 codes of band 0 above its top code (5046 and 6281).

## 2 Cause

Each bench chose its band by a rule of its own: the dco bench by a margin of 1.05 against its band edges and the estimate's 0.15 V drop ceilings, the static estimate by the slowest band whose drop ceiling cleared 1.05 times the target, and the supply bench by the slowest band whose top code (8191) did. The drop ceiling is code 8191 in every band at four of the five corners, while the logic's top probe codes are 5764 (bands 0 to 2) and 6828 (band 3). No bench used band search's own codes or thresholds.

## 3 Fix

model/band_rule.py reads the window, both thresholds and the probe codes from the logic (band_search, as the sequencer and the logic top build it) and gives, from a band's frequencies at its floor and top probe codes, the counts band search reads and the band it selects. A count within 1.5 of its threshold can read either side with outq's phase, so both outcomes are legal there and both are printed. The RTL under Icarus takes exactly the rule's band on curves whose counts lie clear of the thresholds, and both outcomes over eight phases of outq where a count lies between 67 and 68, or between 60 and 61 at the floor (tests/test_rtl_band_search.py).

Every bench that picks a band now applies the rule to its own curve.

| Bench | Curve the rule reads | Check |
|---|---|---|
| dco | The bench's static estimate, with a settled reading (2 ps step) of every probe whose estimated count lies within 5 of its threshold | The estimate's N = 16 band must be legal on these readings, and every N's code must lie between its band's probe codes |
| supply | The bench's static estimate | The settled 5 GHz code's band must be legal, and the code within its band's probe codes |
| model | The bench's static estimate, with the plant's curves passing through the probe codes | Every N's band and code as for the dco bench, and the band that the logic's own band search takes in each cold start must be legal |
| loop | The DC estimate of its fit (the model bench's lock points) | As for the model bench |

The dco bench's drift runs are made in every band whose probe codes hold 5 GHz, so band 1 at tt_25c, whose top probe code runs at 4.64 GHz, is no longer run.
