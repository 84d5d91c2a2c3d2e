# Shunt match lost at the end of a row

## 1 What was seen

The supply testbench read 0.216 %/% with the shunt on at ss_m40c (schematic), against the specification's 0.15 %/%, while the other four corners passed. The 5 GHz code there fell on the last column of a row, where the match A·g_m,sh·R_dcr was 0.92. At tt_25c the testbench measured code 5986 (row 23, column 12) with a match of 0.933 and 0.139 %/%, while the transistor loop works at codes 5870 to 5888, the end of row 22 (design review of the first landing, section 4, R19).

## 2 Cause

Only the row cells had shunt cells. Each column switched on within a row added DCR conductance with no shunt beside it, so the match fell by about 3 % from the first to the last column of a row, and the testbench judged one code only.

## 3 Fix

Every DCR column fin now has its own shunt unit, switched by the same column line, so the match no longer moves across a row. The testbench judges the worst of the 5 GHz code and the first and last codes of its row. At ss_m40c (band 2, code 7150, schematic) the match is 0.968 at the code, 0.975 at the row's first code and 0.967 at its last, and the worst sensitivity is 0.061 %/%.
