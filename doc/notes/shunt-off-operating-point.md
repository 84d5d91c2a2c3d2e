# Supply testbench operating point with the shunt off

## 1 What was seen

After every column line gained a shunt unit, the supply testbench at ss_m40c (schematic) lost the operating point of its shunt-off runs at VDD −1 % and +1 %, with band 2 and code 7164, from every start in its list. ngspice reported a time step too small at the first time point, with trouble on node line_on, the kit inverter that drives every enabled row and column line.

## 2 Cause

With en low the SSA holds vg at ground, so every enabled unit's pass gate is off at a zero gate-source voltage and its pull-down is off too. The unit gates then float at DC, 62 of them at a code near the top of a row, all hanging on line_on through their gate capacitance.

## 3 Fix

The deck now carries a nodeset on the two line drivers and rshunt at 1 GΩ, which leaks under 1 nA a node, as the loop bench does. A nodeset alone did not converge at +1 %, and a 1 TΩ rshunt failed at −1 %. The same options are used in every run of the testbench, so the ±1 % pairs are compared like for like.
