# TDC bins at the loop deck's 4 ps step

## 1 What was seen

The tdc bench bisects the thresholds at the loop deck's 4 ps maximum step and options. The block meets ±10 % on the bins about zero at ss_m40c (+1.5 %), ss_125c (−1.2 %) and ff_m40c (−3.0 %, at 2 ps), and misses at tt_25c (−22.8 %) and ff_125c (−14.5 %). With the wire load doubled tt_25c gave +12.4 %. The same block and bench at tt_25c gave −5.2 % at a 2 ps step and −2.5 % at 1 ps, with bins of 2.93, 3.00, 2.93, 2.89, 3.04 and 2.97 ps.

At 4 ps the bins at tt_25c move with the phase of the time grid against the edges. With the first edge at 100, 101.3 and 102.6 ps the worst central bin read −15.7, +9.0 and −17.3 %, and the centre −0.14, −0.08 and −0.17 LSB (block before its last trims, sign-off deck with a 15 ps div source edge).

## 2 Cause

The deck's accepted time points lie exactly 4 ps apart through the TDC's edges, 800 a reference cycle with none rejected, so step control never cuts the step there: the OSDI devices' charges play no part in it, and the 0.15 fF wire capacitors hold charges far below the default chgtol of 1e-14 C. The pins' 4 to 6 ps edges and the first stages' 5 to 9 ps edges are then resolved by one or two points, and each edge's timing error depends on where it falls on the grid. At the balance of a line pair the ref and div edges upstream are one LSB apart in time, so their errors do not cancel, and each threshold moves by up to ±0.4 ps. The slow corners' edges are resolved better and their bins come out right.

The 4 ps deck also stops at ff_m40c, at node ref on a quiet stretch after an edge, with or without a chgtol of 5e-15 C, so the bench runs that corner at 2 ps as the loop bench does.

## 3 Attempts

Each attempt below is a bisection at tt_25c and 4 ps unless stated.

1. Slower line edges, with two fins on each stage's second inverter and three on each tap inverter: −21.5 %.
2. A heavier pin load, with the clock tap taken from the pin at four fins (12 fins of gate on each pin): +5.4, −5.0 and −8.1 % at the three grid phases above, but the centre went to −0.25 LSB, because the two drivers' edges then differ more.
3. A chgtol of 1e-16 C, which lets step control see the wire capacitors: −5.9 % at tt_25c, but −10.7 % at ff_125c and −18.2 % at ss_m40c. trtol=1 changed no threshold.

## 4 Status

The block is kept as it is, and the row tdc_central_bins stands on the pending list with its best figure at 4 ps. The loop deck runs at the same step and sees the same movement of its thresholds from cycle to cycle, since its grid's phase at the TDC's edges changes with every rejected point. The loop bench's fit therefore takes its thresholds at the deck's own step and options, grid phase included, and the code agreement of the closed loop carries this scatter. A bench at 2 ps would resolve the bins (ff_m40c at 2 ps: −3.0 %) at twice the CPU time.
