# TDC reset pulse and operating point

## 1 What was seen

Four failures met while building the reset of the input latches and the retiming:

1. A pulse latch opened by three inverter delays after rck never opened, and a reset pulse of five inverter delays took rst_n only to 0.63 V at tt_25c. Unloaded one-fin inverters there switch in about 3 ps, and the gates swallowed the pulses.
2. A reset that ended by itself, rst_n = not(rck and r6), made the operating point fail at tt_25c and ss_m40c with the block alone and both inputs low (gmin, source stepping and the transient start all failed).
3. With a pulse of two inverter delays past rckn, r3 fell only to 0.46 V and came back high at tt_25c, so the latches stayed set and no tap rose in the next cycle.
4. Without DC paths the operating point failed at ss_m40c and ff_m40c, and at ss_125c it converged with both input latches set. The first test of each run then read every pair as ref first (code 127) or a broken code (20).

## 2 Cause

1. Pulses narrower than the gates' own transition times.
2. With ref low and rck high, r3, r6, rst_n and the latch form a loop of three inversions. Its one stable state is the reset one, but the stepping methods pass through its unstable middle.
3. The latch needs its qb NAND to rise through the set NAND's 2+2 fin gates and then r3 to fall under four gate loads, about 12 ps at tt_25c, and the pulse was shorter.
4. Stack nodes between two devices that are off at the operating point have no DC path, and the OSDI devices add no gmin across their junctions. The latches and flops also have more than one operating point.

## 3 Fix

Static C2MOS flops retime on rck. The reset pulse is rst_n = not(rck and pg4), with pg4 four inverters past rckn, so it lasts 28 ps at tt_25c (22 ps at ff_m40c, 44 ps at ss_125c) and is inactive at the operating point, where rck is high and pg4 low. The 75 stack nodes have 1 GΩ to ground, and the block carries `.nodeset` guesses of the reset state. The tdc bench also sets the input latches reset by `.ic`, because a set latch is an operating point as well and its first test is void. The operating point then converges at all five corners without `rshunt`.
