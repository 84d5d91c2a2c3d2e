# TDC central threshold over corners

## 1 What was seen

The loop bench takes the TDC thresholds from the transfer sweep at its own deck's conditions (4 ps maximum step, abstol 100 pA, KLU, sources straight into the kit buffers, 0.6 fF on the load cells). With the single Vernier line (ref line at l=25n, div line at l=20n, div input inverter at l=30n) the central threshold moved from −0.62 LSB at ff_125c to +0.62 LSB at ss_125c. The sweeps below were run on the schematic with bench/tdc.py at those conditions, one thread each.

| Corner | LSB (ps) | Thresholds 1 to 7 (ps) | Central (LSB) | Worst place (LSB) |
|---|---|---|---|---|
| tt_25c | 2.917 | −8.98, −5.98, −2.48, +1.02, +3.02, +5.52, +8.52 | +0.35 | 0.35 |
| ss_m40c | 3.833 | −9.97, −6.47, −3.47, +0.53, +3.53, +8.53, +13.03 | +0.14 | 0.40 |
| ss_125c | 4.792 | −12.05, −7.05, −2.55, +2.95, +6.95, +11.45, +16.70 | +0.62 | 0.62 |
| ff_m40c | about 1.75 | not monotonic at ones = 5, central near −1.9 ps | about −1.1 | |
| ff_125c | 2.333 | −7.96, −5.96, −3.46, −1.46, +1.55, +3.55, +6.05 | −0.62 | 0.62 |

The place of a threshold is its distance from (k − 3)·LSB in LSB, k = 0 to 6. The loop parks its edge error on the central threshold, so at ff_125c it held at −1.4 ps and its code agreement was 1.24 to 1.43 LSB (see the note on code agreement at ff_125c).

## 2 Cause

The TSPC sampler still captures a ref edge that reaches its tap several picoseconds after the div tap's clock edge. This capture window was taken as the tap arrival difference from a short edge-pair run at the same 4 ps step, less the swept threshold, averaged over the seven pairs. In the old block it was 6.7 ps at tt_25c, 6.4 ps at ff_125c, 9.6 ps at ss_125c and 4.9 ps at ff_m40c, about 0.5 of a div line stage at every corner, so it follows the l=20n gate delay. The central pair sat three stages down the line, so its threshold was 3·LSB less the window less the input offset. The LSB there is the difference of an l=25n and an l=20n stage and moves against the gate delay (0.17 to 0.20 of a div stage at the fast corners, 0.27 at ss_125c). No single offset element can cancel both terms at every corner.

## 3 Attempts

Every attempt below was run with the same sweep at 4 ps.

1. Swapped offset stages. Each input passed copies of the other side's line stages before its own line, so that the 3 LSB offset is made of line stages. With three such stages and a ref load the central threshold was +0.42, +0.32 and +0.68 LSB at tt_25c, ff_125c and ss_125c, but at ss_m40c and ff_m40c the code was not monotonic around ones = 3, and with four stages ss_125c was not monotonic either. The longer path to each tap adds to the threshold scatter of the 4 ps step.
2. One line at l=20n throughout, with the LSB set by fins and tap load and the offset by a load on the div input. The central threshold was +0.46, −0.12 and +0.93 LSB at tt_25c, ff_125c and ss_125c, because the 3 LSB term is still there.
3. Gate-area loads wired as MOS capacitors with drain and source on the rail stopped the sweep at ff_125c and ss_125c (time step too small at the falling edge of ref, 40.4 ns and 43.6 ns). Stand-in loads made of inverters with bare outputs stopped it as well (tt_25c at 43.6 ns). The same MOS capacitors wired channel side to the node, with the gate on the far rail, ran at every corner.

## 4 Fix

The central pair now sits at the inputs. Both inputs pass equal inverters to the centre taps r3 and d3, which feed pair 3's sampler and start two lines. In the upper line (pairs 4 to 6) ref passes slow stages and div fast ones, and in the lower line (pairs 2 to 0) the roles are swapped. Every device is l=20n. A slow stage has 1 and 1 fins and a fast one 1 and 2 fins, both into taps of 6 gate fins, since each ref tap carries 2 fins of load to match the sampler clock on a div tap. The central threshold then holds no LSB term, only the capture window less a ref delay made by 10 and 11 fins of l=20n gate load on the ref input node. A one-fin nmos load on the first slow stage of each line makes up for the sharp centre edge, which otherwise left the two bins next to zero 1 to 2 ps narrow in the edge-pair runs. The block has 256 transistors (234 before).

## 5 Results

The sweeps of the block as committed are below, with the same bench and conditions.

| Corner | LSB (ps) | Thresholds 1 to 7 (ps) | Central (LSB) | Worst place (LSB) | CPU (s) |
|---|---|---|---|---|---|
| tt_25c | 2.833 | −7.77, −5.27, −2.77, +0.23, +3.73, +6.23, +9.23 | +0.08 | 0.32 | 260 |
| ff_125c | 2.250 | −6.26, −4.26, −2.26, +0.24, +2.74, +4.74, +7.24 | +0.10 | 0.22 | 197 |
| ss_125c | 4.167 | −13.26, −9.26, −5.26, −0.76, +3.74, +7.74, +11.74 | −0.18 | 0.26 | 197 |
| ff_m40c | 1.750 | −4.26, −2.76, −1.76, +0.74, +2.74, +4.24, +6.24 | +0.42 | 0.56 | 245 |
| ss_m40c, 2 ps step | 3.583 | −10.28, −6.78, −3.78, +1.22, +4.72, +7.72, +11.22 | +0.34 | 0.34 | 435 |

Every sweep with a curve had early right, no bubbles and a settling margin of 1.35 ns or more. The sweeps took 197 to 260 s of CPU each, against 207 to 235 s for the old block at the same load (about 5 on eight cores).

At ff_m40c the sweep now runs whole and monotonic at 4 ps, which the old block did not, because no tap is more than three stages from the inputs. At ss_m40c the 4 ps sweep is not monotonic around the central threshold: three and four ones alternate over 2 ps (−0.01 to +1.99 ps), while the same sweep at 2 ps is monotonic. The old block ran that corner at 4 ps, so the loop bench will now take its ss_m40c thresholds at 2 ps and ff_m40c's at 4 ps.

The central threshold is within ±0.25 LSB at tt_25c, ff_125c and ss_125c, and every threshold there within ±0.35 LSB of its place. The cold corners miss both (ff_m40c +0.42 LSB, ss_m40c +0.34 LSB at 2 ps), so what is left follows temperature more than process. Moving the window delay by one fin on each of its two devices shifts all corners together (0.65 ps at tt_25c, 0.58 ps at ff_125c, 0.83 ps at ss_125c from the edge-pair runs), so it cannot bring the cold corners in without pushing ss_125c out. Taken from edge-pair runs of the committed block at 4 ps, the capture window is 0.54 to 0.56 of a div stage at tt_25c, ff_125c and ss_125c but 0.52 at ff_m40c (and 0.43 at ss_m40c, against its 2 ps sweep), while the window delay on the ref input is 0.60 of a stage at ff_m40c and 0.51 at ss_125c. The channel-side capacitors hold less charge where the threshold voltage is higher, which may explain the second trend. A window delay made of real gate inputs, or of an element that is relatively faster in the cold, would be needed, and none was tried. Against the old block the central threshold now spans −0.76 to +1.22 ps over the five corners, where it spanned −1.9 to +2.95 ps.

## 6 Loop bandwidth with the new block, and why it is not in the product

The model bench reads the TDC's LSB from the taps' arrival times, which leave out each sampler's capture window, so with the new block it put the central LSB at 1.80 ps against a mean of 2.38 ps at tt_25c and gave a bandwidth of 30.3 MHz, over the 24 MHz limit. Taking the thresholds from the transfer sweep instead (the loop bench's own sweep, branch modeltdc, `signoff sim` of the model bench on the schematic, one thread each, load about 5), the new block's central bins are wider than its mean LSB: 3.25 against 2.83 ps at tt_25c, 2.25 against 1.75 ps at ff_m40c and 4.5 against 4.17 ps at ss_125c. Gain normalisation sets the gain on the mean LSB and the loop in lock sees the central bins, so the bandwidth fell to 15.82 MHz at tt_25c and 13.66 MHz at ff_m40c, under the 16 MHz limit, while ss_125c gave 16.97 MHz. With the old block the model bench's bandwidth was 18.09 to 19.41 MHz over the five corners.

A centred threshold that costs the bandwidth row is not a better product, so the old block stays in the product and the new one stays on branch tdc. Bringing the centre pair's two bins to the mean LSB (a larger first-stage load on each line) at every corner, then rerunning the model bench's bandwidth at five corners, is the next attempt. The transfer bench keeps its two new figures (the central threshold and the worst threshold place in LSB).
