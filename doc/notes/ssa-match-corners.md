# SSA match over corners with the trim integrator

## 1 What was seen

The ssa bench reads the match A·g_m,sh·R_dcr as the ratio of the shunt array's current to the DCR's at 1 MHz, with every row on below rows 11, 19 and 27 and VRING held 0.2 V below VDD (`signoff sim signoff/kavrel.toml ssa --corner C`, schematic). The table gives the readings and the match of one shunt unit against one DCR column fin.

| Corner | Row 11 | Row 19 | Row 27 | Unit |
|---|---|---|---|---|
| tt_25c | 0.993 | 0.997 | 0.999 | 1.005 |
| ss_m40c | 1.029 | 1.033 | 1.036 | 1.046 |
| ss_125c | 0.970 | 1.033 | 1.070 | 1.216 |
| ff_m40c | 1.004 | 0.956 | 0.932 | 0.861 |
| ff_125c | 0.928 | 0.929 | 0.929 | 0.930 |

The row ssa_match_error (±5 %) is missed at ss_125c, ff_m40c and ff_125c. With the former SSA the supply bench read 0.970 to 1.036 at the 5 GHz codes (rows 11 to 27 over the corners).

## 2 Cause

The replica is unchanged. Its four DCR fins and 13.3 kΩ stand for a DCR with 8 rows on, so the array's match is flat over rows only where the base resistor keeps that share of the fins' conductance. At ss_125c the fins are weak against the resistor and the match rises with rows, at ff_m40c they are strong and it falls. A fit of the five corners' readings to that proportion gives the fins' conductance at 2.1 (ff_m40c) to 5.3 (ss_125c) times the 13.3 kΩ share. The level also moves with the drop: at ff_125c row 19 the match reads 0.906, 0.929, 0.948 and 0.963 at drops of 0.16, 0.20, 0.24 and 0.28 V, while the replica measures its fins at 0.10 to 0.19 V. The former SSA's comparator gain of about 8 left vg 2 to 7 mV from the replica's balance, and its figures at the lock codes carry that offset. The trim integrator now holds cmp within about 1 mV of dy, so the replica's own tracking shows.

## 3 Attempts

Attempt 1 is the design above, the former replica under an integrating trim loop (worst +7.0 % at ss_125c row 27, −7.2 % at ff_125c). A fit of these readings to the replica's proportions (fin count, unit count, resistor share) predicts about ±5.6 % at best, with 13 shunt units against 18 kΩ, because the level's spread from cold to hot does not depend on the proportion. That replica has not been run. The remaining fixes are a replica that measures its fins at the lock drop at every corner, and a DCR base that follows the row fins (a DCR block change). Neither has been run, so the row stays pending with its best figure.
