# pfd_tdc, bang-bang PFD and seven-pair Vernier TDC

## 1 Design

The reference and the divided clock each pass an input pair of inverters and then run down a delay line of six buffer stages. The ref line is the slow one (inverters at l=25n, about 16 ps a stage) and the div line the fast one (l=20n with a 2-fin second inverter, about 13 ps a stage), so the div edge gains one LSB on the ref edge at every pair. At each of the seven taps a TSPC flop clocked by the div tap samples the ref tap. Its output is 1 when the ref edge got there first, that is when the divided edge is late by more than that pair's threshold. The div input inverter has half the fins of the ref input inverter and a 30 nm channel, which delays the div line by about three LSB, so the thresholds sit at (k − 3)·LSB for k = 0 to 6 and the middle one is near zero.

The sampler at pair 3 is also the bang-bang detector, and early is the inverse of tdc3. The sign and the middle threshold therefore come from one decision and cannot disagree. The samplers are edge-triggered on the divided clock and take the 50 % reference as data, so the sign is right for any phase error within half a reference period, whatever the width of the divider's output pulse.

A second rank of TSPC flops retimes the seven decisions. Its clock is taken from the inverted end of the ref line through two inverters, so it rises about 0.1 ns after the falling edge of ref. The outputs therefore change in the middle of the reference period and are held for a full period around the next rising edge, where the logic samples them. Each retiming output has a weak keeper (l=40n) so that tdc[6:0] is held statically while ref is high.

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

The block contains 234 transistors, grouped below.

| Group | Transistors | Sizes and reason |
|---|---|---|
| Input pair | 8 | ref 2 fins then a ref line stage, div 1 fin at l=30n then a div line stage, which sets the 3 LSB offset |
| Delay lines, pairs 1 to 6 | 48 | ref 1/1 fins at l=25n, div 1 then 2 fins at l=20n, for a 3 ps difference |
| End loads | 4 | One line inverter on each tap 6, so the last step sees the same load as the others |
| Retiming clock | 4 | 2 then 4 fins, from the ref end load into 28 gate fins |
| Samplers | 77 | TSPC at nfin=1 with an output inverter, light load on the taps |
| Retiming flops | 91 | TSPC at nfin=1, output inverter and l=40n keeper |
| early inverter | 2 | nfin=1 |

## 4 Results

The figures below come from bench/tdc.py on the schematic netlist. Both clocks come from 20 ps source edges through 100 Ω into kit BUFx2 cells, the divided clock is high for 200 ps, and every output drives a kit INVx1. One transient sweeps the phase error over ±24 ps, in 0.5 ps steps within ±14 ps and 2 ps steps beyond, one reference cycle a step, ordered so that most bits toggle every cycle. The phase error is the stimulus plus the median skew of the two buffers at the block's pins. The code of each cycle is read at the next rising edge of ref. The settling margin is the least time from any output change to the next reference edge, and the hold margin the least time from a reference edge to the next output change.

| Corner | div input l | Fine step (ps) | LSB (ps) | Offset (ps) | Largest DNL (LSB) | early right | Settling margin (ns) | Hold margin (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_25c | 30 nm | 0.5 | 2.92 | +0.53 | 0.20 | 1 | 1.378 | 1.781 | 754 |
| tt_25c | 20 nm | 0.5 | 3.00 | +1.97 | 0.17 | 0 | 1.378 | 1.781 | 712 |
| ss_125c | 20 nm | 1.0 | 4.75 | +5.09 | 0.26 | 0 | 1.291 | 1.835 | 468 |
| ff_m40c | 20 nm | 0.5 | 1.83 | −0.98 | 0.45 | 1 | 1.377 | 1.747 | 686 |

Every run had monotonic codes with no bubbles, and every output was within 0.01 mV of a rail when it was read. The CPU times were taken on a loaded machine.

The block as it stands is the first row, and the other rows were run before the div input was lengthened. The thresholds, the phase errors in ps at which the count of ones reaches 1 to 7, are listed below.

| Run | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| tt_25c, l=30n | −8.47 | −5.47 | −2.97 | +0.53 | +3.53 | +6.53 | +9.03 |
| tt_25c, l=20n | −7.53 | −4.53 | −1.53 | +1.97 | +4.47 | +7.47 | +10.47 |
| ss_125c, l=20n | −9.91 | −4.91 | −0.91 | +5.09 | +9.09 | +14.59 | +18.59 |
| ff_m40c, l=20n | −5.99 | −3.99 | −1.99 | −0.99 | +1.52 | +3.52 | +5.02 |

The offset is the phase error at which the count passes from 3 to 4, where e = ones − 3.5 changes sign. The LSB is the mean step, (t7 − t1)/6. Each threshold lies within half a step of the value given, which is 0.25 ps with 0.5 ps steps, 0.5 ps for ss_125c, and 1 ps for thresholds 6 and 7 of ss_125c, which fell beyond ±14 ps. "early right" is 1 when early equals the sign of the phase error at every step more than half an LSB from zero.

## 5 Testbench

`python3 bench/tdc.py --corner tt_25c` runs the sweep and prints the thresholds and the figures above as `name = number`. Under signoff it reads the corner, netlist and run folder from the environment. `tdc_curve(corner, workdir)` runs the same sweep and returns the seven thresholds in ps for the loop bench and the model. The measurement functions have known-answer cases in tests/test_tdc_transfer.py.

The deck starts from rest (`uic`) with two warm-up cycles, because the flops' gate-only nodes give the operating point no solution with the OSDI devices. The maximum time step is 2 ps. At ff_m40c a 1 ps step gave thresholds about 0.5 ps higher, with the same LSB. The bench's copies of the kit cells have `w` dropped, the BUFx2 devices with a drain on the rail turned round, and the BUFx2 10 µΩ parasitic resistors raised to 31 mΩ, without which two buffers stall the transient.

## 6 Limits not met

The LSB spans 1.83 to 4.75 ps from ff_m40c to ss_125c, a ratio of 2.6, against the budget of 2 to 4.5 ps, which allows 2.25. A likely cause is that the two lines use different channel lengths (25 nm and 20 nm), so their delays do not scale alike over the corners. Making the lines differ only in fins or load may bring the ratio nearer that of a single gate delay, and has not been tried. The offset moves from −1.0 ps at ff_m40c to +5.1 ps at ss_125c with the 20 nm div input, because the sampler's capture window changes with the edge rates. The bang-bang sign and the middle threshold come from one decision, so they always agree, but early is then right only outside that offset. The offset is a static phase offset to the loop.

## 7 Not yet run

The ss_125c and ff_m40c runs were made before the div input was lengthened to 30 nm, and have not been repeated. The ss_m40c and ff_125c corners, doubled wire load and mismatch have not been run. The sampler outputs are dynamic while div is low and hold for up to 1.7 ns before retiming, and their leakage at ff_125c has not been checked. The history of the previous decision moves a threshold by a fraction of a picosecond, and this has not been separated from the time-step error. A deck that needs the operating point, such as the closed loop, needs either `uic` or `.options rshunt=1e9` for this block.
