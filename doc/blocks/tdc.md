# pfd_tdc, bang-bang PFD and seven-pair Vernier TDC

## 1 Design

Both inputs pass two equal inverters to the centre taps r3 and d3. These feed the sampler of pair 3 and start two delay lines of three buffer stages each. In the upper line (pairs 4 to 6) ref passes slow stages and div fast ones, so the div edge gains one LSB on the ref edge at every pair. In the lower line (pairs 2 to 0) the roles are swapped, so div falls one LSB further behind at every pair. At each of the seven taps a TSPC flop clocked by the div tap samples the ref tap. Its output is 1 when the ref edge got there first, that is when the divided edge is late by more than that pair's threshold, so the thresholds sit at (k − 3)·LSB for k = 0 to 6.

Every line device is l=20n, and the LSB comes from fin ratios alone. A slow stage has 1 then 1 fins and a fast stage 1 then 2 fins, both into taps of 6 gate fins. A ref tap feeds a sampler's data input (2 fins) where a div tap feeds its clock (4 fins), so each ref tap carries 2 more fins of gate load. The sampler captures a ref edge that arrives up to about half a div stage after its clock edge. This capture window is offset by a load of l=20n gate area on the ref input node, which tracks the window over corners because both are set by l=20n gate delays. The central threshold therefore holds no LSB term and no longer moves with the LSB, as the old single line's did (by 1.2 LSB between ff_125c and ss_125c). A one-fin load on the first slow stage of each line makes up for the sharp centre edge. Every gate load of the block is a MOS capacitor wired channel side to the node with its gate on the far rail, because a device with its drain on a rail stalls the OSDI model at a 4 ps step.

The sampler at pair 3 is also the bang-bang detector, and early is the inverse of tdc3. The sign and the middle threshold therefore come from one decision and cannot disagree. The samplers are edge-triggered on the divided clock and take the 50 % reference as data, so the sign is right for any phase error within half a reference period, whatever the width of the divider's output pulse.

A second rank of TSPC flops retimes the seven decisions. Its clock is taken from the inverted end of the upper ref line through two inverters, so it rises about 0.1 ns after the falling edge of ref. The outputs therefore change in the middle of the reference period and are held for a full period around the next rising edge, where the logic samples them. Each retiming output has a weak keeper (l=40n) so that tdc[6:0] is held statically while ref is high.

## 2 Ports

The table lists the ports in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| ref | input | Reference clock, 312.5 MHz, from a kit BUFx2 |
| div | input | Divided clock from the divider's out, rising edge compared |
| early | output | 1 when the divided edge came before the reference edge |
| tdc0 to tdc6 | output | Thermometer code, tdc[k] = 1 when t_div − t_ref > (k − 3)·LSB |
| vdd | supply | 0.70 V |
| vss | supply | Ground |

The code of reference edge n appears about 1.7 ns after that edge and is stable at edge n + 1. Every output is rail to rail and drives one kit INVx1 input.

## 3 Devices

The block contains 256 transistors, grouped below.

| Group | Transistors | Sizes and reason |
|---|---|---|
| Input inverters | 8 | 2 fins on both sides, equal, light load on the kit BUFx2 |
| Window delay | 2 | 10 and 11 fins of gate area on the ref input node, set on the transfer sweep |
| Centre tap load | 2 | 1 fin, so r3 sees the 8 gate fins that d3 does |
| Delay lines, pairs 4 to 6 and 2 to 0 | 48 | Slow stages 1/1 fins, fast stages 1/2 fins, all l=20n |
| First-stage loads | 2 | 1-fin nmos on the first slow stage of each line |
| Tap loads | 12 | 1 fin each on ref taps 0, 1, 2, 4, 5 and 6 |
| End loads | 8 | One line inverter on each of taps 6 and 0 |
| Retiming clock | 4 | 2 then 4 fins, from the upper ref end load into 28 gate fins |
| Samplers | 77 | TSPC at nfin=1 with an output inverter, light load on the taps |
| Retiming flops | 91 | TSPC at nfin=1, output inverter and l=40n keeper |
| early inverter | 2 | nfin=1 |

## 4 Results

The figures below come from bench/tdc.py on the schematic netlist, run as the loop bench runs it for its fits. Both clocks come from 20 ps source edges straight into kit BUFx2 cells, the divided clock is high for 200 ps, and every output drives a kit INVx1 loaded with 0.6 fF. The transient uses a 4 ps maximum step, trapezoidal integration, abstol 100 pA and KLU. One transient sweeps the phase error over ±24 ps, in 0.5 ps steps within ±14 ps and 2 ps steps beyond, one reference cycle a step, ordered so that most bits toggle every cycle. The phase error is the stimulus plus the median skew of the two buffers at the block's pins. The code of each cycle is read at the next rising edge of ref. The settling margin is the least time from any output change to the next reference edge, and the hold margin the least time from a reference edge to the next output change. Each run took one thread on an eight-core machine at a load of about 5.

| Corner | LSB (ps) | Central (LSB) | Worst place (LSB) | Largest DNL (LSB) | early right | Settling margin (ns) | Hold margin (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_25c | 2.833 | +0.08 | 0.32 | 0.24 | 1 | 1.418 | 1.741 | 260 |
| ff_125c | 2.250 | +0.10 | 0.22 | 0.11 | 1 | 1.455 | 1.721 | 197 |
| ss_125c | 4.167 | −0.18 | 0.26 | 0.08 | 1 | 1.350 | 1.776 | 197 |
| ff_m40c | 1.750 | +0.42 | 0.56 | 0.43 | 1 | 1.397 | 1.720 | 245 |
| ss_m40c | no curve | | | | | | | not recorded |

Every run that gave a curve had no bubbles, and every output was within 0.02 mV of a rail when it was read. The thresholds, the phase errors in ps at which the count of ones reaches 1 to 7, are listed below.

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| tt_25c | −7.77 | −5.27 | −2.77 | +0.23 | +3.73 | +6.23 | +9.23 |
| ff_125c | −6.26 | −4.26 | −2.26 | +0.24 | +2.74 | +4.74 | +7.24 |
| ss_125c | −13.26 | −9.26 | −5.26 | −0.76 | +3.74 | +7.74 | +11.74 |
| ff_m40c | −4.26 | −2.76 | −1.76 | +0.74 | +2.74 | +4.24 | +6.24 |

The central threshold is the phase error at which the count passes from 3 to 4, where e = ones − 3.5 changes sign. The LSB is the mean step, (t7 − t1)/6, and the place of threshold k is its distance from (k − 3)·LSB in LSB. Each threshold lies within 0.25 ps of the value given. "early right" is 1 when early equals the sign of the phase error at every step more than half an LSB from zero.

At ss_m40c the count around the central threshold changed back and forth over 2 ps (three and four ones alternating from −0.01 to +1.99 ps), so the sweep gives no curve at the 4 ps step. The same sweep at a 2 ps step was monotonic, with an LSB of 3.583 ps, the central threshold at +1.22 ps (+0.34 LSB), the worst place 0.34 LSB, early right and 435 s of CPU, so the chatter comes from the step.

## 5 Testbench

`python3 bench/tdc.py --corner tt_25c` runs the sweep and prints the thresholds and the figures above as `name = number`, with the central threshold as `offset_lsb` and the worst place as `place_max_lsb`. Under signoff it reads the corner, netlist and run folder from the environment. `tdc_curve(corner, workdir, ...)` runs the same sweep with the loop deck's step, options, sources and load, and returns the seven thresholds in ps for the loop bench. The measurement functions have known-answer cases in tests/test_tdc_transfer.py.

The deck starts from rest (`uic`) with two warm-up cycles, because the flops' gate-only nodes give the operating point no solution with the OSDI devices. The bench's copies of the kit cells have `w` dropped, the BUFx2 devices with a drain on the rail turned round, and the BUFx2 10 µΩ parasitic resistors raised to 31 mΩ, without which two buffers stall the transient.

## 6 Limits not met

At ff_m40c the central threshold sits at +0.42 LSB (+0.74 ps) and the worst threshold 0.56 LSB from its place, while ss_125c sits at −0.18 LSB. The window delay cannot move one without the other, so the remaining spread between the fast cold corner and the slow hot one is about 0.6 LSB. The two cold corners sit about 0.35 to 0.4 LSB above zero and the two hot ones at −0.18 and +0.10 LSB, so what is left follows temperature more than process. At ss_m40c the 4 ps sweep is not monotonic around the central threshold, and the loop bench then takes that corner's thresholds at 2 ps.

## 7 Not yet run

Doubled wire load and mismatch have not been run. The sampler outputs are dynamic while div is low and hold for up to 1.7 ns before retiming, and their leakage at ff_125c has not been checked. A deck that needs the operating point, such as the closed loop, needs either `uic` or `.options rshunt=1e9` for this block.
