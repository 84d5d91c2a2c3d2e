# Closed-loop deck: interface lines that held the time step at 4 ps

## 1 What was seen

The held deck of the tt_25c sign-off run (schematic, logic co-simulated, 13 ns) ran to its end with a 4 ps maximum step, which bound every time point (3316 points, median step exactly 4 ps). With an 8 ps or 20 ps maximum step, with or without reltol = 2e-3, it stopped at 0.24 ns with the time step too small at node row0. The first held pass at ff_m40c stopped in the same way at 0.29 ns with a 4 ps step.

## 2 Cause

Each logic line ran from its dac_bridge through 100 Ω into the gate of a kit inverter, a time constant of a few tens of femtoseconds, which trapezoidal integration cannot damp at a step of picoseconds. The bridges also drive 0 V at the operating point, because d_cosim reports the reset levels only after its first delay, so every line at a high level fell to 0 V at the first time point and rose again between 11 and 22 ps. The `.ic` that the deck put on both ends of each line was overridden by the bridge and only added that step.

## 3 Fix

Each line is now a behavioural voltage source that follows its bridge and is held at the logic's reset level for the first 40 ps, fading to the bridge over the next 10 ps, by which time the bridge has reached the same level. The `.ic` stays only on the interface cells' outputs, and the reference and reset sources drive their gates directly. The same deck at 8 ps then ran through its first nanosecond, and at 4 ps its one-period windows read 4.99974, 5.00008 and 5.00001 GHz instead of 4.99213, 4.99388 and 4.99918 GHz, since the start no longer toggles the DCR and shunt.

## 4 Maximum step

With the lines fixed, the 13 ns held deck (tt_25c, former SSA, schematic) was run at larger steps. Every run below is one ngspice thread on the shared eight-core machine at a load of 5 to 8.

| Integration, maximum step | Result | Time points | Two-period windows (GHz) |
|---|---|---|---|
| trap, 4 ps | ran to 13 ns | 3418 | 4.99999, 5.00000 |
| trap, 4 ps, reltol 2e-3 | ran to 13 ns | 3311 | 5.00062, 5.00066 |
| trap, 5 ps | stopped at 2.90 ns (node refin) | | |
| trap, 5 ps, no source resistors | ran to 13 ns, 1132 steps rejected | 4301 | 5.00648, 5.00693 |
| trap, 6 ps | stopped at 2.18 ns (node xtop.row_n0) | | |
| trap, 8 ps | stopped at 3.06 ns, the first divided edge | | |
| gear, 8 ps and 12 ps | ran to 13 ns at a median step of 2.6 ps | 4263 | 5.03901, 5.03902 |

The 8 ps deck stopped at the same instant without outq at the logic, with 5 ps bridge delays and without the source resistors. Gear integration runs but puts the ring 7800 ppm fast, and a 5 ps step takes more points than 4 ps because of its rejected steps and moves the ring by 1300 ppm. The deck therefore stays at 4 ps with trapezoidal integration and the default reltol, and a closed cycle costs what it did.
