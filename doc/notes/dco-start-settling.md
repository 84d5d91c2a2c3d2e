# DCO deck: settling after a kick start

## 1 What was seen

With one kit inverter a DCR line and the band plates held, the dco bench's deck at tt_25c (schematic, band 2, code 8191, kick start, 1 ps step) read, in 0.5 ns windows from 0.3 ns, −2020, −1140, −620, −280 and −95 ppm from window to window, then +4, +52, +70, +73, +66, +56, +45, +35 and +26 ppm. The frequency fell about 4100 ppm in 2.5 ns and then rose about 430 ppm over the next 6 ns. VRING fell 0.8 mV and then rose 0.07 mV, and the SSA's output vg rose 2.1 mV in the first 2 ns and then fell 0.23 mV over 4 ns. Runs in bands 0, 1 and 3 showed the same shape with a smaller rise (80 to 200 ppm). A start with one ring path held low gave a smaller rise (about 250 ppm) but left the band plates 0.25 V off their level for 5 ns.

## 2 Cause

The rise was unchanged when the phase muxes and buffers were replaced by inverter loads, when every internal node of the SSA and the shunt and vg itself were preset to their running means from an 8 ns run, and when the plate resistors were cut from 100 kΩ to 30 kΩ (which moved the frequency by −1300 ppm, so they stayed at 100 kΩ). It follows vg and VRING, so it is the SSA's output loop settling to the ripple that the running ring couples into the shunt gates. It was not traced further, because the settled reading removes it from every bench figure.

## 3 Fix

bench/settle.py reads a single run in 1 ns windows from 3 ns on, which agree within 50 ppm once the rise has slowed, at about 8 ns at tt_25c. A run that ends before that is repeated with twice the windows. The closed loop's deck, held in reset, must be given the same time before its preset code is judged.

## 4 Code steps

A stepped run at the N = 16 lock code (tt_25c band 1 code 7055 and ss_125c band 3 code 5029, schematic) showed that a step across a row boundary is far slower to settle than its size suggests. From 6911 to 6912 at tt_25c (one row line on, 31 column and 7 fine lines off) the period-by-period frequency fell from 4.971 to 4.961 GHz over 1.6 ns after a 0.3 ns guard, and on the way back to 6911 it fell from 5.079 to 4.949 GHz and was still 1200 ppm off its level 2 ns after the step. A column step (7055 to 7056, one column line on and 7 fine lines off) moved it by about 600 ppm for 1.5 ns. ss_125c showed the same shape. The lines' kit inverters switch the gates of large DCR and shunt cells, whose charge lands on VRING and on the SSA's output. With 0.3 ns guards and 0.5 ns windows most segments did not settle, so the stepped reading of row steps needs guards of about 4 ns after a row switch and 2 ns after a column switch.
