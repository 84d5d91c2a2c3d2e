# Ring: floating plates of the off band capacitors

## 1 What was seen

In the dco bench's deck at tt_25c (schematic, 15 ns runs, 1 ps step), the bottom plate of an off band capacitor swung from −0.25 V to 0.37 V in the first 2 ns. Its mean rose from 0.070 V to 0.147 V by 14 ns in band 1 (code 6267) and from 0.057 V to 0.146 V in band 3 (code 5000), and it was still rising at the end of the run. The troughs came up to −0.12 V over the same time.

## 2 Cause

With its switch off the plate had no DC path, so it followed the ring node through the 24 fF or 53 fF capacitor and went below ground in every trough. There the off NMOS switch conducts with its drain as source, and each trough pumped charge onto the plate. The mean crept towards the level at which the troughs stop conducting, with a time constant set by that weak conduction, so it took tens of nanoseconds and moved with the waveform and the corner.

## 3 Fix

Each plate is held through 100 kΩ from a divider (18 kΩ over 22 kΩ) on its own band line. While the switch is off the line is high and the plate sits at 0.55 of VDD, so it swings between the rails and nothing conducts. While the switch is on the line is low, and both ends of every resistor sit at ground. The resistor's time constant with its capacitor is 2.4 ns (24 fF) and 5.3 ns (53 fF), 12 to 26 cycles at 5 GHz, so it does not load the ring. The switch's leakage at ff_125c (0.14 µA for 32 fins and 0.27 µA for 64 fins at 0.35 V) lowers the plate level by about 14 and 27 mV through the resistor, and by about 20 mV more through the divider.

After the fix, in the same runs the off plate swings from 0.09 V to 0.64 V in band 1 and its mean stays between 0.354 V and 0.371 V. The frequency stays within ±10 ppm from 5.4 ns to 14 ns in band 1 and moves by −7 ppm from 5.5 ns to 13.7 ns in band 3. The early frequency fall that remained came from the bench's line drivers (note on the dco bench's line drivers).
