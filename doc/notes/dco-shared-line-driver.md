# DCO bench: one inverter for every DCR line

## 1 What was seen

With the settled reading in place, the dco bench's deck at tt_25c (schematic, band 1, code 6267) still fell by 4150, 1300, 430 and 120 ppm over its first four 1 ns windows after a kick start, and by 1540, 590, 240 and 110 ppm after a start with one ring path held low. VRING fell 1.3 mV with it. The decay had a time constant near 0.9 ns in every band and did not change when the phase muxes and buffers were replaced by inverter loads, or when the band-capacitor plates were held (ring note on the plates).

## 2 Cause

The bench drove every switched-on DCR and shunt line from one INVx1 and every switched-off line from another. The shared output carried the gates of about 40 row, column and fine cells, so the ripple coupled from VRING through their gate-drain capacitance moved its mean by 2 mV at the start, and it recovered through one inverter's output resistance. A gate level 2 mV below ground raised the DCR's conductance and VRING with it.

## 3 Fix

Every DCR line now has its own kit inverter, as in the product, and the shunt's row and column lines share them. The same deck then settles within about 1 ns (−200 ppm over the first window, then within 30 ppm) to the same final frequency, 5.0738 GHz, as the shared-driver deck after 10 ns. The bench's lines that change within a run are driven through their inverters by PWL sources with 20 ps edges.
