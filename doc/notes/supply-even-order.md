# Even-order supply response of the shunted DCO

## 1 What was seen

With the shunt on, the DCO's frequency falls for a supply change of either sign. Run at VDD −1 %, nominal and +1 % from the same start, with the SSA's slow node held, the 5 GHz code reads the changes below against the nominal run (`signoff sim signoff/kavrel.toml supply`, schematic, testbench of commit 8888691 on the circuit of commit cb806d6).

| Corner | Band, code | −1 % | +1 % | Centred figure (%/%) | Judged figure over the row (%/%) |
|---|---|---|---|---|---|
| tt_25c | 2, 3476 | −0.289 % | −0.346 % | −0.029 | 0.348 |
| ss_m40c | 3, 3061 | −0.338 % | −0.509 % | −0.086 | 0.512 |

The specification allows 0.15 % of frequency per 1 % of supply. In the .ci/run of 7520856 the earlier testbench passed every corner, with 0.031 %/% at tt_25c and 0.092 %/% at worst (ff_m40c).

## 2 Cause

The shunt units run in weak inversion, with a gm/ID near 26 S/A at tt_25c, and the SSA moves vg by twice the supply change. The shunt current therefore follows an exponential of the supply step. Its linear term cancels the DCR's extra current, as the match A·g_m,sh·R_dcr near 1 shows, but its second-order term draws current from the ring for a change of either sign, so the frequency falls both ways.

The earlier testbench ran only VDD −1 % and +1 % and judged (f(+1 %) − f(−1 %)) over their mean and the 2 % span. That difference cancels every even-order term, so the second-order fall was never seen. At the 5 GHz code it left −0.029 %/% at tt_25c and −0.086 %/% at ss_m40c, both inside the limit.

## 3 Fix

The testbench now also runs the nominal supply at each judged code, from the same start and slow-node preset as the two sides, and reads each side against it in the same window. The judged figure is the largest magnitude of the two sides at the 5 GHz code and at the first and last codes of its row. The centred figure is still printed, as sensitivity_centred, but is not judged. The extra nominal run at each code costs about 10 s of CPU, about 29 s a corner, and each corner took 225 to 238 s of CPU in all, at a load of 3.4 to 4.6.

The testbench now shows the fault. The circuit itself is unchanged, the supply row misses at every corner, and the attempts at a linear shunt are in the note on shunt linearity.
