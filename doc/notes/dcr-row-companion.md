# Row step set by a fixed shunt companion

## 1 What was seen

Each DCR row cell carried 32 column fins and a fixed companion of 6 fins for the standing current of its own shunt cell, and the column cells carried no shunt. At tt_25c in band 1 the frequency rose about 60 ppm a code below code 5883 and about 1200 ppm over the nine codes across the row boundary at 5888, a row step of about 11 fine codes (design review of the first landing, section 4, R18). The dco bench read a step into the top row of −0.046 % at ss_125c (schematic), so the companion fell short there while it was too large at tt_25c.

## 2 Cause

The shunt cell's standing current follows vg and the drop, while the companion's current follows the PMOS at that drop. The two are equal at one drop and one corner only.

## 3 Fix

The companion is removed. Every DCR column fin has a shunt unit of its own (nmos_rvt, l=80n, one fin) switched by the same column line, every row cell is exactly 32 DCR column fins with a shunt cell of exactly 32 units, and the SSA's replica uses the same unit. A row step then equals a column step in DCR and shunt alike at every drop. With `bench/supply.py --row-steps` the step into each lock row of N = 10 to 16, and into the next row, was compared with a column step from the net VRING current of DCR and shunt at the lock code's VRING and vg (schematic). The largest difference was 0.002 fine codes at tt_25c, 0.003 at ss_m40c, 0.037 at ss_125c, 0.002 at ff_m40c and 0.033 at ff_125c, against the 2 fine codes allowed. A transient check at tt_25c, band 1, row 27 (codes 6903 to 6912, 20 periods after 3 ns, one start for all four runs) gave a fine step of 61 ppm, a column step of −0.18 and a row step of +0.27 fine codes, so the two agree within the 0.5 fine code resolution of that run.
