# Closed-loop deck: interface lines that held the time step at 4 ps

## 1 What was seen

The held deck of the tt_25c sign-off run (schematic, logic co-simulated, 13 ns) ran to its end with a 4 ps maximum step, which bound every time point (3316 points, median step exactly 4 ps). With an 8 ps or 20 ps maximum step, with or without reltol = 2e-3, it stopped at 0.24 ns with the time step too small at node row0. The first held pass at ff_m40c stopped in the same way at 0.29 ns with a 4 ps step.

## 2 Cause

Each logic line ran from its dac_bridge through 100 Ω into the gate of a kit inverter, a time constant of a few tens of femtoseconds, which trapezoidal integration cannot damp at a step of picoseconds. The bridges also drive 0 V at the operating point, because d_cosim reports the reset levels only after its first delay, so every line at a high level fell to 0 V at the first time point and rose again between 11 and 22 ps. The `.ic` that the deck put on both ends of each line was overridden by the bridge and only added that step.

## 3 Fix

Each line is now a behavioural voltage source that follows its bridge and is held at the logic's reset level for the first 40 ps, fading to the bridge over the next 10 ps, by which time the bridge has reached the same level. The `.ic` stays only on the interface cells' outputs. The same 8 ps deck then ran through its first nanosecond (46.7 s of CPU), and the held deck at 4 ps settled within 13 ppm by its third window instead of drifting by 1000 ppm, since the start no longer toggles the DCR and shunt.
