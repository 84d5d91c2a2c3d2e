# pfd_tdc, bang-bang PFD and seven-pair Vernier TDC

## 1 Design

The reference and the divided clock each enter an identical input stage: an inverter and a latch that is set by the rising pin edge. The latch holds its level until a reset pulse that follows the retiming of the decisions, so div's 200 ps pulse is stretched to the middle of the reference period, and the early/late sign is right for any phase error within half a reference period. A div edge that arrives during the reset still sets its latch, because the set input wins.

The latch outputs r3 and d3 are the taps of the centre pair and the starts of two Vernier lines. Above the centre (pairs 4 to 6) ref passes slow stages and div fast ones, and below it (pairs 2 to 0) the roles are swapped. Every stage is the same pair of one-fin l=20n inverters, and a slow stage differs only by 2+1 fins of gate load on its mid node. The LSB is that load over one fin's drive, so it follows the gate delay over corners, and a wire load added to every node slows both lines alike. The centre pair compares two identical paths, so the thresholds sit at (k − 3)·LSB with no offset element at all.

Each pair decides in a symmetric NOR arbiter fed by one inverter on each tap. The inverters keep the arbiter's Miller load, which depends on its decision, off the lines, so a decision at one pair does not move the thresholds of the pairs beyond it. The arbiter's two outputs drive equal loads: a reader into the flop on one, and a copy of it on the other. tdc[k] is 1 when the ref edge reaches pair k first, that is when div is late by more than threshold k + 1. early is the inverse of tdc3, so the bang-bang sign and the middle threshold come from one decision.

A static C2MOS flop per pair retimes the decisions on rck, which rises after the falling edge of ref. The outputs therefore change in the middle of the reference period and hold for a full period around the next rising edge, where the logic samples them. The reset pulse starts at the same rise of rck and lasts four inverter delays past its second phase, 22 ps at ff_m40c to 44 ps at ss_125c.

Every stack node that is off at both ends at the operating point has a 1 GΩ resistor to ground, and the latches and flops carry `.nodeset` guesses of the state a reset leaves. With these the operating point converges at all five corners without `rshunt`.

## 2 Ports

The table lists the ports in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| ref | input | Reference clock, 312.5 MHz, from the top's input stage, a copy of the divider's output stage with the same load |
| div | input | Divided clock from the divider's out, rising edge compared |
| early | output | 1 when the divided edge came before the reference edge |
| tdc0 to tdc6 | output | Thermometer code, tdc[k] = 1 when t_div − t_ref exceeds threshold k + 1 |
| vdd | supply | 0.70 V |
| vss | supply | Ground |

The code of reference edge n appears about 1.65 ns after that edge and is stable at edge n + 1. Every output is static and drives one logic input.

## 3 Devices

The block contains 356 transistors, grouped below, and 75 resistors of 1 GΩ on stack nodes.

| Group | Transistors | Sizes and reason |
|---|---|---|
| Input stages | 28 | Inverter 2+2 fins on each pin, set latch 2 fins, clock tap 1 then 4 fins; the div side copies the ref side whole |
| Clock and reset | 16 | rckn 4 fins into the flops, four 1-fin inverters and a NAND for the reset pulse |
| Vernier lines | 60 | Twelve stages of two 1-fin inverters, six slow stages with a 2+1 fin gate load on the mid node |
| Tap inverters | 28 | 1 fin; 2 fins on the four end taps, which lack a following line stage |
| Arbiters | 56 | NOR latches, 1 fin |
| Reader and copy | 28 | 1 fin on each arbiter output |
| Retiming flops | 140 | C2MOS master and slave, 1 fin |

## 4 Results

The figures below come from the tdc bench (`signoff sim signoff/kavrel.toml tdc --corner X`, schematic netlist) on the circuits of this revision. The reference comes from the kit BUFx2 driven by a 20 ps source edge, and div from a copy of the divider's output stage with the first outq flop on the same net, driven by a 12 ps source edge and high for 200 ps. Each output carries 0.6 fF and the wire load, as the logic's input does in the loop deck. The thresholds are the pin phase errors (div late positive) at which the count of ones reaches 1 to 7, found by bisection at the loop deck's 4 ps maximum step and options. At ff_m40c the 4 ps deck stops at node ref, as the loop deck does there, and the bench runs at 2 ps. The central thresholds are bisected to 0.05 ps and the outer ones to 0.2 ps. The CPU times are one thread on an eight-core machine at a load of 5 to 6.

| Corner | Step (ps) | LSB (ps) | Centre (LSB) | Centre (ps) | Bin 3–4 (%) | Bin 4–5 (%) | Parity split (ps) | Power (µW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_25c | 4 | 2.960 | −0.116 | −0.343 | +2.8 | −22.8 | +0.08 | 6.3 | 219 |
| ss_m40c | 4 | 3.386 | −0.205 | −0.694 | +1.5 | +0.1 | +0.42 | 5.1 | 254 |
| ss_125c | 4 | 3.785 | −0.211 | −0.800 | +0.5 | −1.2 | −0.02 | 5.4 | 210 |
| ff_m40c | 2 | 2.380 | −0.197 | −0.468 | −3.0 | +0.2 | +0.14 | 7.2 | 444 |
| ff_125c | 4 | 2.627 | −0.079 | −0.206 | −14.5 | +2.9 | −0.06 | 8.6 | 226 |
| tt_25c, cwire 3e-16 | 4 | 2.790 | −0.072 | −0.202 | +12.4 | −12.3 | −0.31 | 8.7 | 234 |

The thresholds of the same runs are listed below in ps.

| Run | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| tt_25c | −9.527 | −6.889 | −3.387 | −0.343 | +1.943 | +4.906 | +8.233 |
| ss_m40c | −11.055 | −7.774 | −4.132 | −0.694 | +2.694 | +5.833 | +9.261 |
| ss_125c | −12.267 | −8.435 | −4.603 | −0.800 | +2.941 | +6.622 | +10.442 |
| ff_m40c | −7.464 | −5.061 | −2.775 | −0.468 | +1.916 | +4.271 | +6.814 |
| ff_125c | −8.083 | −5.382 | −2.453 | −0.206 | +2.496 | +5.239 | +7.678 |
| tt_25c, cwire 3e-16 | −8.707 | −6.303 | −3.337 | −0.202 | +2.246 | +5.022 | +8.033 |

Every run had thermometer codes, early equal to the inverse of tdc3 in every test, and outputs within 0.14 mV of a rail at the read. The LSB spans 2.38 to 3.79 ps over the corners, a ratio of 1.59, and doubling the wire load moved it by −6 % at tt_25c.

The centre sits 0.07 to 0.21 LSB below zero. The block's two paths are the same, so this is the difference of the drivers: at tt_25c and a 1 ps step the div pin's edge takes 5.9 ps from 10 to 90 % and the ref pin's 4.1 ps, and the input inverter answers the slower edge 0.6 ps later (doc/notes/tdc-centre-drivers.md).

The bins about zero meet ±10 % at the slow corners and at ff_m40c, and miss at tt_25c and ff_125c. At a 4 ps step the deck integrates the TDC's edges on a fixed grid, and each threshold moves by up to ±0.4 ps with the grid's phase against the edges. The same block and bench at tt_25c resolve the bins at finer steps, as the table below shows (doc/notes/tdc-time-grid.md gives the runs and the attempts).

| Run, tt_25c | LSB (ps) | Centre (LSB) | Worst central bin (%) | Bins 1 to 6 (ps) | CPU (s) |
|---|---|---|---|---|---|
| 4 ps step | 2.960 | −0.116 | −22.8 | 2.64, 3.50, 3.04, 2.29, 2.96, 3.33 | 219 |
| 2 ps step | 2.977 | −0.213 | −5.2 | 2.96, 3.05, 2.82, 2.97, 2.89, 3.18 | 395 |
| 1 ps step | 2.958 | −0.205 | −2.5 | 2.93, 3.00, 2.93, 2.89, 3.04, 2.97 | 774 |

The 2 ps and 1 ps runs were made with bench/tdc.py's `measure` outside sign-off, on the same netlist and deck.

The model bench (`signoff sim signoff/kavrel.toml model`, schematic) takes its TDC LSBs from the taps of its own line deck. With this block it read a mean LSB of 2.925 ps and a central one of 2.83 ps at tt_25c, and 2.711 and 2.609 ps at ff_125c, and gave a bandwidth of 19.73 to 20.84 MHz with a phase margin of 56.9 degrees at tt_25c, and 19.83 to 21.08 MHz with 57.1 degrees at ff_125c.

## 5 Div parity

The divider's first outq flop toggles on every div edge, and its clock input loads the div net differently in its two states. The div edge's shape therefore alternates from cycle to cycle, and with it every threshold, by the parity split in the table above. The bench bisects the centre at both parities and reports their mean. The central bins are taken at one parity and the mean LSB at the other, and the listed thresholds are moved to the mean of the two.

## 6 Testbench

bench/tdc.sp is a plain deck that includes header.spice (the corner) and cells.spice (the block and the kit buffer), and runs up to eight test cycles, one phase error `errK` a cycle, in one transient. It starts with the input latches reset (`.ic`) and prints each test's pin phase error (`errorK`), its code read at the next reference edge (`codeK`, tdc0 weighted 1) and early, and with `taps = 1` the arrival differences of the seven tap pairs. bench/tdc.py writes the two include files into its run folder, sets the parameters and bisects:

1. A probe run tests zero at both parities and takes each threshold's first guess from the taps.
2. Every threshold gets a bracket of ±0.8 ps about its guess, and each later run tests every open bracket's midpoint. Tests of parity A take the odd cycles and those of parity B the even ones.
3. A bracket that closes without both answers is widened past the side that never answered, at most three times.
4. The pin thresholds are the brackets' midpoints plus the median pin skew of their parity.

`python3 bench/tdc.py --corner tt_25c` prints the seven thresholds and the figures above as `name = number`. `tdc_curve(corner, workdir, step_ps, options)` returns the seven thresholds for the loop bench's fit, which runs it at the loop deck's own step and options. The measurement functions have known-answer cases in tests/test_tdc_transfer.py.

## 7 Limits not met

The central bins miss ±10 % at tt_25c (−22.8 %) and ff_125c (−14.5 %) at the 4 ps step, and the row stands on the pending list. The bench took 210 to 254 s of CPU at 4 ps and 444 s at 2 ps against its budget of 180 s.

## 8 Not yet run

Mismatch, the crossings of the ranges, and a bisection at 1 ps or 2 ps at corners other than tt_25c (and ff_m40c at 2 ps) have not been run. The sign of early was checked for phase errors of −1.4 ns to +1.4 ns at every corner (4 ps, 2 ps at ff_m40c): every test read all zeros with early set when div was early and all ones when it was late. The model bench still takes its TDC curve from the taps of its own line deck, with a kit buffer on both inputs.
