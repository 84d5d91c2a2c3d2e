# SSA output noise on VRING

The model bench estimates random jitter from 10 kHz to 40 MHz at 5 GHz from .noise and the ring's ISF (ngspice devices are silent in transient, so no run can show it directly). At tt_25c, on the schematic with the fine bank of 15 and the column shunt units, it gave 11.6 ps against the specification's 5 ps, and 9.4 to 13.3 ps over the five corners (worst at ss_125c, plotted by source in doc/plots/phase_noise_ss_125c.png). At tt_25c the ring's own devices gave 0.51 ps through the ISF, TDC quantization 0.35 ps and modulator quantization 0.02 ps. The remaining 11.6 ps came from noise on VRING, which was 27 nV/√Hz and flat from 0.3 to 30 MHz (model bench, network .noise at the 5 GHz code, shunt enabled). The ring turns VRING into frequency at 29.8 GHz/V there, so this noise alone puts the free-running DCO at −65 dBc/Hz at 1 MHz, against −92 dBc/Hz from the ring's devices.

.noise split by device at 1 MHz (before the merge of the fine bank of 15, same code region) gave the shares in the table below, which together make 27.2 nV/√Hz.

| Source | Share on VRING (nV/√Hz) |
|---|---|
| SSA feedback resistor Rf (201.5 kΩ), thermal | 16.0 |
| SSA feedback resistor Rg (200 kΩ), thermal | 16.0 |
| SSA OTA input pair and mirror, each | 7.0 to 7.5 |
| SSA pass gate and shunt base pass gate, each | 1.7 |
| DCR, shunt cells and line drivers, together | under 4 |

The cause is the SSA's output noise. The resistor divider that sets its gain of 2 is about 100 kΩ seen from the OTA's input, and the OTA runs at 4 µA, so vg carries 97 nV/√Hz at 1 MHz (same deck, output at vg), and the shunt passes 0.28 of it to VRING. The ripple path needs that gain, so the noise can't be filtered out without the 1 MHz ripple gain, whose phase must stay within a few degrees for the match of ±5 %.

The fix belongs to the SSA. Its output noise must come down about three times, to about 9 nV/√Hz on VRING, for the VRING share to fall under 4 ps. Scaling Rf and Rg down by ten lowers their share by √10, to about 5 nV/√Hz each, which needs an OTA able to drive 40 kΩ over the ripple's swing, and a wider, longer input pair at more current lowers the OTA's share. With the SSA's noise removed altogether, the split above leaves about 4 nV/√Hz and about 1.6 ps for the VRING path. None of these changes was run here.
