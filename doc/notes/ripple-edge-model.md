# Model bench: ripple jitter from the DCO's response at the ripple's peaks

## 1 What was seen

With the shunt enabled, the DCO's frequency falls for a supply change of either sign. At ss_m40c, band 3, code 3032 (the model bench's lock estimate), the supply bench's DCO deck with the SSA's slow node held read −0.180 % at VDD − 5 mV and −0.300 % at VDD + 5 mV, each against a run at nominal supply from the same start. Through y = a·u + b·u², with u the supply change and y the frequency change in %, that is a = −0.080 per % and b = −0.424 per %², so at the 5 mV peaks of a 10 mVpp ripple the square term is about four times the linear one. Fed this response, the edge-by-edge loop model gives 128.8 ps rms with the TDC saturated in 4714 of 5000 cycles, where the model bench's former ripple figure read 2.35 ps at the same corner.

## 2 Why the small-signal figure missed it

The former figure was the supply transfer to VRING at 1 MHz from an ac analysis of the DCR, shunt and SSA at the lock code, times the loop's error transfer at 1 MHz. An ac analysis keeps the linear term only, and the shunt cancels that term. The square term rectifies the ripple into a frequency swing at 2 MHz, about ±6 MHz at ss_m40c, and a shift of the mean. To follow that swing the integrator must move about 0.42 fine codes a cycle, more than the 0.3 that a saturated TDC gives it. The TDC therefore saturates, the filter's eight-cycle persistence holds the integrator, and the edges slip. Neither the square term nor saturation and persistence appear in a linear error transfer.

## 3 Fix

At ss_m40c and ss_125c, where the ripple rows hold, the model bench runs the supply bench's DCO deck at VDD − 5 mV, nominal and VDD + 5 mV, all from one start, and reads each side against nominal in the first 0.5 ns window from 1 ns in which both sides agree with the window before. The shunt-on runs take a 1 ps step and the shunt-off runs 4 ps, as the supply bench reads its pairs. The fit through the two sides gives a and b. The edge model (model.loop.ripple_edges) then runs 6000 reference cycles on a DCO linear about its lock code with the corner's K_DCO, moved each cycle by (a·u + b·u²)/100, with u the 10 mVpp, 1 MHz sine in % of VDD. It uses the corner's TDC thresholds, the N = 16 gains as normalisation sets them, the loop filter with its persistence and the modulator. The figure is the rms edge error about its mean over cycles 1000 to 6000, with nothing wrapped or capped. The small-signal figure is still printed, as ripple_jitter_linear_ps, at every corner.

The table gives the figures of `signoff sim signoff/kavrel.toml model` at commit 2f06526 (model fed by schematic DCO runs, eight-core machine at a load of 2.3 to 4.8). The circuit is unchanged, so the ripple row is missed at ss_m40c, and the attempts at a linear shunt are in the note on shunt linearity.

| Quantity | ss_m40c | ss_125c |
|---|---|---|
| Band, code, K_DCO (MHz a fine code) | 3, 3032, 0.568 | 3, 5030, 0.309 |
| Shunt on: a (per %), b (per %²) | −0.080, −0.424 | −0.083, −0.222 |
| Shunt on: ripple jitter (ps), limit 8 | 128.8 | 6.12 |
| Shunt on: TDC saturated (of 5000 cycles) | 4714 | 92 |
| Shunt off: a, b | 2.50, −0.018 | 1.80, 0.000 |
| Shunt off: ripple jitter (ps), largest departure (ns) | 2711, 5.6 | 3087, 5.9 |
| Ratio, limit 0.333 | 0.048 | 0.0020 |
| Small-signal figure, shunt on (ps) | 2.35 | 2.63 |

With the shunt off the loop slips at both corners, and the TDC is saturated in 4989 and 4984 of the 5000 cycles. The peak runs and the edge model took 39 and 37 s of CPU, and the whole bench 8.7 and 5.8 minutes, at ss_m40c and ss_125c. The other corners do not run them and print a note that says so.
