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

Each attempt was run with the ssa bench's AC deck at rows 11, 19 and 27 and a 0.2 V drop at all five corners (schematic, the change applied to the SSA's netlist, one ngspice thread a run, 6 to 18 s a run at a machine load of 7.0 to 8.5 on eight cores).

Attempt 1 is the design of section 1, the former replica under the integrating trim loop. Its worst reading is −7.2 % (ff_125c), and it is the design that stays.

Attempt 2 fitted the replica's proportion to the five corners' readings of attempt 1 with its drop left as it was: 13 shunt units on each side in place of 15, and 18 kΩ in place of 13.3 kΩ for the base share. The table gives the readings. The worst is −5.9 % at ff_125c, with ss_m40c at +5.6 % and ff_m40c at +5.5 %, close to the fit's 6.0 %.

| Corner | Row 11 | Row 19 | Row 27 | Unit | Replica drops (x, y) |
|---|---|---|---|---|---|
| tt_25c | 1.010 | 1.013 | 1.015 | 1.022 | 0.180, 0.145 V |
| ss_m40c | 1.048 | 1.053 | 1.056 | 1.065 | 0.136, 0.109 V |
| ss_125c | 0.953 | 1.015 | 1.051 | 1.195 | 0.198, 0.153 V |
| ff_m40c | 1.055 | 1.004 | 0.979 | 0.904 | 0.170, 0.143 V |
| ff_125c | 0.941 | 0.942 | 0.943 | 0.944 | 0.238, 0.193 V |

Attempt 3 set the replica's drop from the supply rather than from the cascode's source-gate voltage. The cascode gate gcx was taken from a one-fin copy of the cascode, as a diode from a node 0.3·VDD below VDD, carrying a tenth of the dy diode's current through a four-fin copy of that diode, so that the x side sits near 0.22 V below VDD at every corner. The tracking is partial: the x side's drop reads 0.215 to 0.263 V over the corners against 0.132 to 0.230 V before. At an equal replica drop of 0.2 V, interpolated between runs, the replica's level still differs from corner to corner by a factor of 0.84 to 1.00, so the drop explains only part of the spread. The proportion was then fitted again (11 shunt units, 25.2 kΩ, and the shunt replica's gate step 0.5 % above the DCR replica's step, set by Rq1 and Rq2 at 7.54 kΩ). The table gives that version's readings.

| Corner | Row 11 | Row 19 | Row 27 | Unit | Replica drops (x, y) |
|---|---|---|---|---|---|
| tt_25c | 1.006 | 1.010 | 1.012 | 1.019 | 0.237, 0.203 V |
| ss_m40c | 1.008 | no operating point | 1.016 | 1.025 | 0.215, 0.189 V |
| ss_125c | 0.950 | 1.012 | 1.048 | 1.192 | 0.219, 0.175 V |
| ff_m40c | 1.049 | 0.999 | 0.974 | 0.899 | 0.255, 0.229 V |
| ff_125c | 0.971 | 0.972 | 0.972 | 0.974 | 0.263, 0.218 V |

Every reading that ran lies within ±5 %, the worst −4.98 % at ss_125c row 11, but the deck at ss_m40c row 19 found no operating point on either solver, and an earlier version of the branch failed there at row 11. The gcx node is then held only through the dy copy, which closes a positive loop through the cascode (a lower gcx lowers x, which raises the side's current and so dy), the likely cause. A 2 MΩ resistor from gcx to ground, added as a DC path, moved ss_125c row 11 to 0.943 (−5.7 %) and left ss_m40c without an operating point at rows 11 and 27. Attempt 3 therefore did not land, and the SSA keeps the design of attempt 1.

## 4 Limit set by the bases

The shunt array's base of 243 units stands for the DCR's 180 Ω base, and the SSA sets only the unit's level U = A·g_m,sh/g_fin. The match at n rows on is then U·(32n + 243)/(32n + b), where b is the DCR base's conductance in fin units at the 0.2 V drop. Every reading of the three attempts fits this form with one b a corner, the same to 0.1 % whatever the replica: 250 (tt_25c), 253 (ss_m40c), 394 (ss_125c), 158 (ff_m40c) and 245 (ff_125c). At ss_125c the factor (32n + 243)/(32n + b) runs from 0.797 at row 11 to 0.880 at row 27, so no level of the SSA brings rows 11 to 27 closer than ±4.9 %, and the level that does must be held to U = 1.191 to 1.193. At ff_m40c the level must lie within 0.877 to 0.900. Each change of the replica above moved its level by 0.5 to 10 % and unevenly over the corners, so a window of 0.16 % is no margin, and the match is met with margin only when the bases track each other: a DCR base built from fins, or a shunt base whose gate follows a resistor. Both are changes to the DCR or shunt blocks, and neither has been run. The row stays on the pending list with the best figure of the design, −7.2 % at ff_125c.
