# Kavrel datasheet

## 1 Design

Kavrel is an integer-N all-digital ring PLL on ASAP7 that multiplies a 312.5 MHz reference by N = 10 to 16, giving 3.125 to 5.0 GHz with eight phases 45 degrees apart, from a 0.70 V supply. The oscillator is a four-stage pseudo-differential ring fed from VDD through a PMOS digitally controlled resistor (DCR). An NMOS shunt array from the ring supply (VRING) to ground carries one unit beside every DCR column fin and is switched by the DCR's own row and column lines. Its gates are driven by a supply-sensing amplifier (SSA), an OTA with a resistor divider and a source follower, that makes vg = V0 + 2·ΔVDD over the ripple band (1 kHz to 10 MHz). A slow replica loop inside the SSA sets V0 so that each shunt unit's transconductance is half the supply transconductance of the DCR fin it follows, and supply ripple then leaves VRING still. Below the ripple band the replica loop takes the supply term out again, so slow supply change is left to the loop, which follows it with its code (section 4). The technique follows "Design of All-Digital Phase-Locked Loop with Supply Noise-Insensitive Ring Oscillator", sections 3.3.2 to 3.3.5.

A bang-bang PFD and a seven-pair Vernier TDC compare the reference with the divided clock. The logic, clocked by the reference, filters the TDC code with a PI filter and splits the result into a coarse count (row and column thermometers) and a fine part, which a second-order delta-sigma modulator dithers over a bank of 15 fine cells, so a locked loop toggles fine lines only. The DCO's conductance index is K = 8·(32·row + column) + fine. At start-up the logic searches the band by counting outq (the divided clock ÷16), finds the code by count, closes the loop at half the design gains, normalises the loop gain in closed loop and only then can assert lock. A preset start, as the transistor benches use, loads band, code, integrator and gains and closes the loop at once.

## 2 Blocks

The table lists the analog blocks, each one hand-written SPICE subcircuit, with its transistor count and its datasheet section.

| Block | File | Transistors | Datasheet |
|---|---|---|---|
| Ring DCO with band switch | spice/ring.sp | 52 | doc/blocks/dco.md |
| DCR | spice/dcr.sp | 77 | doc/blocks/dco.md |
| Shunt array | spice/shunt.sp | 191 | doc/blocks/shunt.md |
| SSA with replica bias | spice/ssa.sp | 69 | doc/blocks/ssa.md |
| PFD and Vernier TDC | spice/pfd_tdc.sp | 356 | doc/blocks/tdc.md |
| TSPC divider | spice/divider.sp | 135 | doc/blocks/divider.md |
| AC-coupled buffer | spice/acbuf.sp | 4 | doc/blocks/acbuf.md |
| Phase mux | spice/phase_mux.sp | 52 | doc/blocks/phase_mux.md |

spice/kavrel_top.sp joins them with 77 INVx1 and 14 BUFx2 kit cells, a reference input stage that copies the divider's output stage (6 transistors), ten acbufs (one for the divider clock, two after the muxes, seven as dummies so that every phase carries the same load) and two muxes, 1240 transistors in all. The DCR's switches use gate lengths of 138 nm and 2.1 µm and the shunt's units 235 nm, outside the kit's fixed 20 nm, so their figures are extrapolations of the kit's models. The logic is described in doc/logic.rst.

## 3 Loop

The loop is type II with one reference cycle of latency. Its gains are set in the z-domain: with alpha = 0.197 and beta = 0.0095 (TDC LSB normalised) the model gives a crossover of 10.3 MHz, a closed-loop bandwidth of 19.4 MHz and a phase margin of 57.5 degrees, with a 300 MHz VRING pole (model/zdomain.py, pytest). The transistor benches set their register gains from the TDC LSB and DCO gain measured at their own corner, as gain normalisation would. A saturated TDC reaches the integrator only from the eighth saturated cycle of one sign, so a 20 ps start does not wind it up while a frequency error is never left standing, and the integrator holds at the code clamps.

The transistor loop starts held in reset at a preset code. Its first guess is a DC estimate of the lock point from the ring's curves and the DCR network's currents (bench/estimate.py), corrected by one or two readings of the DCO deck with the top's phase wire at the loop deck's step, which reads within 180 ppm of the held loop deck (doc/notes/loop-first-guess.md). The deck's own held passes then correct it to within 200 ppm of 5 GHz, each read once two windows of two reference periods agree within 50 ppm. The held run is then released from its settled pause with a 20 ps error placed by edge times, so the closed run continues from the held state. In the `.ci/run` of 5861d5d at tt_25c (bench loop, schematic, logic co-simulated, band 2, code 3489) the one held pass sat 168 ppm under 5 GHz, the loop locked in 13 cycles, held the edge error within 0.28 LSB over the next 16 cycles, and its TDC code agreed with the edge error within 0.49 LSB. The edge-by-edge model, started from the same code, gains and error, followed the transistor run within 4.4 % of the 20 ps step over 40 cycles. The deck's vg and SSA slow node lay within 0.004 mV of the ssa bench's operating point. The lock transient is doc/plots/lock_tt_25c.png, from an earlier run.

## 4 Frequency plan

Band search places each target in the slowest band that holds it high in its codes. It runs a band at two probe codes only, the top code (K = 5764 in bands 0 to 2 and 7404 in band 3) and the floor code (K = 132), and counts rises of outq over 1024 reference cycles, which is 64·f/(N·312.5 MHz) for a DCO at f. A band is taken when its top code reads at least 68 and its floor code at most 60. A count within 1.5 of its threshold can read either side with outq's phase, so either outcome is legal there. The rule (model/band_rule.py) reads its window, thresholds and probe codes from the logic, and the dco, supply, model and loop benches each apply it to their own curve and fail where their band is not one that band search may select. The RTL under Icarus takes exactly the rule's band on synthetic curves (tests/test_rtl_band_search.py).

The top codes of bands 0 to 2 lie under the DCR's 0.15 V drop ceilings at ss_m40c, the lowest of the five corners. Band 3's top code lies above its own drop ceiling there (code 6877), which keeps the drop at every lock code, because at ss_m40c band 3 holds only N = 14 to 16 and its N = 16 code is 3032, at a drop of 0.186 V.

The range targets are stated in the rule's terms. At N = 16 band 3's top code must read at least 70 counts (5.469 GHz) at the slow corners, and at N = 10 band 0's floor code at most 58 counts (2.832 GHz) at the fast corners, which keeps 2 counts beyond each threshold. The table gives both margins at every corner, the least margin of any count whose misreading would fail band search (the top band's top and the floor of the band taken), and the least margin of a top count whose misreading only chooses between two bands, both legal, over N = 10 to 16 (bench dco, `signoff sim`, schematic). Probes within 5 counts of a threshold were read settled at a 2 ps step, the others come from the bench's static estimate. The ss_125c and ff_m40c rows are from commit 9414df7, with the present probe codes. The ff_125c row is from commit daedaac, whose band 3 top code (K = 6828) band search never reaches there, and the tt_25c and ss_m40c rows from commit e2adce2, whose floor was K = 12. Those floors lie at least 19 counts under 60, and K = 132 runs a floor only 1.4 to 2.4 % faster.

| Corner | Band 3 top, N = 16 (GHz, margin) | Band 0 floor, N = 10 (GHz, margin) | Band at N = 16 | Least margin to a failed search | Least margin between two bands |
|---|---|---|---|---|---|
| tt_25c | 8.354, 38.9 | 1.942 at K = 12, 20.2 | 2 | 8.57 at N = 16 | 0.14 at N = 14 (band 2 or 1); 0.99 at N = 12 (band 1 or 0) |
| ss_125c | 5.525 settled, 2.72 | 1.568, 27.9 | 3 | 1.35 at N = 12 (band 3's floor, 3.436 GHz settled; band 3 or no band) | 2.16 at N = 12 (band 2's top) |
| ss_m40c | 6.831, 19.4 | 1.331 at K = 12, 32.7 | 3 | 10.1 at N = 12 | 1.10 at N = 14 (band 3 or 2) |
| ff_125c | 9.716 (commit e2adce2), 56.4 | 2.893 settled, 0.75 | 1 | 0.75 at N = 10 (band 0 or no band) | 1.24 at N = 16 (band 1 or 0) |
| ff_m40c | 12.843, 96.4 | 2.620, 6.35 | 0 | 6.35 at N = 10 | none under 11 |

Band 3's top code now clears 70 counts at ss_125c, and the band at N = 16 is unchanged at every corner. Two floor counts still miss the plan's margin. At ss_125c band 3's floor reads 1.35 under 60 at N = 12, where band 2 does not reach, and at ff_125c band 0's floor reads 0.75 under 60 at N = 10, so a misreading there fails band search. A floor of K = 12 gave 2.18 and 2.15, but it brought band 3 at ff_m40c, whose floor then ran under 5 GHz, into the dco bench's drift check at a code that drifted −102.9 ppm, over the settle_drift limit. Four top counts of bands 0 to 2 lie within 2 counts of 68, at tt_25c (N = 14 and 12), ss_m40c (N = 14) and ff_125c (N = 16). There either of two bands may be taken, both legal, and in the lower one the target lies 4.1 to 5.7 % under its top code's frequency, against the 5.9 % that 68 counts give (doc/notes/band-margins.md, pending list).

After calibration the loop follows a slow supply change with its code, because the shunt cancels nothing at DC and the DCO then moves statically about as much as with the shunt off. The largest slow change each way from the corner's supply that the loop follows with its code between its band's floor and top codes is given below, the worst over N = 10 to 16 and over every band that band search may select for each N (bench model, `.ci/run` of 5861d5d, model fed by schematic DC sweeps with every node at its own operating point). The static sensitivity is at the N = 16 lock code. The plan leaves 5 % of frequency for drift after calibration, about ±2 % of supply at the static figure.

| Corner | Static sensitivity at N = 16 (%/%) | Supply rise followed (%) | Supply fall followed (%) |
|---|---|---|---|
| tt_25c | 2.23 | at least 20, the sweep's span | 1.90 (N = 12, band 0) |
| ss_125c | 1.97 | 5.81 (N = 12, band 3) | 4.70 (N = 16, band 3) |
| ss_m40c | 2.67 | 17.53 (N = 14, band 3) | 1.63 (N = 14, band 2) |
| ff_125c | 1.77 | 5.55 (N = 10, band 0) | 2.16 (N = 16, band 0) |
| ff_m40c | 2.31 | 9.21 (N = 10, band 0) | 10.57 (N = 16, band 0) |

At tt_25c and ss_m40c a slow fall of 2 % is not followed (1.90 % and 1.63 %), so there the plan's ±2 % of supply is not met in the lower of two legal bands, and at ff_125c a fall of 2.16 % only just is.

## 5 Results

The table gives the figures of the `.ci/run` of 5861d5d (fresh clone, schematic with wire loads, logic co-simulated in the loop) at tt_25c and at the worst corner.

| Quantity | tt_25c | Worst corner | Run |
|---|---|---|---|
| Lowest frequency, band 0 at code 0 (GHz) | 1.936 | 2.818 (ff_125c), limit 3.125 | bench dco, five corners |
| Highest frequency, band 3 at code 8191 (GHz) | 8.607 | 5.670 (ss_125c), limit 5.0 | bench dco, five corners |
| Least band overlap | 72.4 % | 49.0 % (ss_125c), limit 10 % | bench dco, five corners |
| Ring swing after a latched start (V/V) | 2.08 | 2.05 (ss_125c) | bench dco, five corners |
| Row step against a column step, each N's lock row (fine codes) | 0.002 | 0.038 (ss_125c), limit 2 | bench dco, five corners |
| Drift after two-window settling, each band's 5 GHz code (ppm) | 88.7 | 94.6 (ss_m40c), limit 100 | bench dco, five corners |
| 5 GHz band and code (supply bench's settled search) | 2, 3476 | 3, 3061 (ss_m40c); 3, 5054 (ss_125c); 0, 2846 (ff_m40c); 1, 3140 (ff_125c) | bench supply, five corners |
| Supply sensitivity, larger side against nominal supply, SSA slow node held (%/%) | 0.348 | 0.512 (ss_m40c), limit 0.15, unmet at every corner | bench supply, five corners |
| Supply sensitivity, centred, (f(+1 %) − f(−1 %))/2 (%/%) | −0.029 | −0.088 (ss_125c) | bench supply, five corners |
| Static supply sensitivity, every node at its own operating point (%/%) | 2.23 | 1.78 (ff_125c) to 2.66 (ss_m40c) | bench supply, five corners |
| Supply sensitivity, shunt off (%/%) | 2.08 | 1.67 to 2.48 | bench supply, five corners |
| Match A·g_m,sh·R_dcr at the 5 GHz code | 0.998 | 0.948 (ff_125c) to 1.033 (ss_125c) | bench supply, five corners |
| SSA gain error, 1 kHz to 10 MHz | −0.38 % | −2.18 % (ff_125c), limit 3 % | bench ssa, five corners |
| SSA replica match, rows 11, 19 and 27 | −0.70 % | −7.2 % (ff_125c), +7.0 % (ss_125c), limit 5 %, unmet | bench ssa, five corners |
| SSA settling after enable, against the 3.28 µs wait | 0.53 µs | 1.67 µs (ss_m40c) | bench ssa, five corners |
| TDC LSB (ps) | 2.87 | 2.36 (ff_m40c) to 3.80 (ss_125c), limits 2 and 4.5 | bench tdc, five corners, 4 ps step, 2 ps at ff_m40c |
| TDC centre (LSB) | +0.039 | +0.081 (ff_125c), limit 0.25 | bench tdc, five corners |
| TDC central bins against the mean LSB | +13.3 % | +13.3 % (tt_25c), −11.7 % (ss_m40c), −11.6 % (ff_125c), limit 10 %, unmet | bench tdc, five corners |
| Lock from a 20 ps error (cycles), counted to the first of 32 cycles in a row with the TDC in its two central bins, which it must not leave again before the run ends 48 cycles later (the lock flag rises with the 32nd, 31 cycles after the counted cycle) | 13 | 18 (ss_m40c); 9 and 12 at ss_125c and ff_125c; limit 40; 23 at ff_m40c by `make loop`, but no lock within 55 cycles there from a settled preset of band 0, code 2853 (section 6) | bench loop, four corners |
| Hold after lock (LSB) | 0.28 | 0.32 (ss_m40c, ss_125c), limit 1 | bench loop, four corners |
| Power in lock, every analog block with the interface cells (mW) | 2.30 | 3.24 (ff_125c), limit 30 | bench loop, four corners |
| Model against transistors, phase step (%) | 4.4 | 4.4 (tt_25c), limit 20 | bench loop, four corners |
| Bandwidth after normalisation, N = 10 to 16 (MHz) | 18.52 to 19.25 | 18.52 (tt_25c) to 22.89 (ff_125c), limits 16 and 24 | bench model, five corners (model) |
| Phase margin (degrees) | 57.2 | 56.6 (ff_125c), limit 50 | bench model, five corners (model) |
| Cold starts failed, N = 10 to 16 | 0 | 0 at every corner | bench model, five corners (logic under Icarus around the model) |
| Random jitter, 10 kHz to 40 MHz (ps, estimate) | 2.32 | 2.88 (ss_125c), limit 5 | bench model, five corners (estimate from .noise and the ISF) |
| Ripple jitter, 10 mVpp at 1 MHz, small-signal figure (ps) | 0.83 | 2.63 (ss_125c) | bench model (model); the rows now take the edge-by-edge figure below |
| Ripple ratio, shunt on over off, small-signal figure | 0.011 | 0.038 (ss_125c) | bench model (model); the rows now take the edge-by-edge figure below |
| Slow supply change followed, rise and fall (%) | at least 20 and 1.90 | fall 1.63 (ss_m40c), under the plan's 2; rise 5.55 (ff_125c) | bench model, five corners (model fed by DC sweeps of the DCR, shunt and SSA) |
| Logic bench | 0 of 37 failed, 0 unknown bits | | bench logic (RTL under Icarus) |

The supply row reads each side of a 1 % supply step against a run at nominal supply from the same start, at the 5 GHz code and the first and last codes of its row. With the shunt enabled the frequency falls for a change of either sign. The shunt units run in weak inversion, so the shunt current follows vg exponentially and cancels only the linear term, and the even part left is −0.20 (ff_125c) to −0.42 %/% (ss_m40c), against a centred figure of 0.029 to 0.088 %/% (doc/notes/shunt-linearity.md). The figure holds in the ripple band only. Below about 1 kHz the SSA's replica loop takes the supply term out again, and the static figure, every node at its own operating point, is about that of the ring with the shunt off. Slow supply change is left to the loop, which follows it with its code, and the model's figure is the largest slow change each way that the calibrated loop follows with its code inside its band's probe codes. The frequency plan leaves 5 % of frequency for drift after calibration, about ±2 % of supply at the static figure. The figure at every corner is in section 4 (model bench, `.ci/run` of 5861d5d). A slow fall of 2 % is not followed at tt_25c (1.90 %) and ss_m40c (1.63 %), and at ff_125c (2.16 %) only just.

The ripple rows are judged at ss_m40c and ss_125c by the edge-by-edge model fed the DCO's response at the ripple's own peaks. The model bench runs the supply bench's DCO deck, with the SSA's slow node held, at VDD − 5 mV, nominal and VDD + 5 mV from one start, and reads each side against nominal, which gives y = a·u + b·u² with u the supply change and y the frequency change in %. The loop model then runs 6000 reference cycles with that response under a 10 mVpp, 1 MHz sine, the corner's TDC thresholds, its N = 16 gains as normalisation sets them, the filter with its persistence and the modulator. The figure is the rms edge error about its mean over cycles 1000 to 6000. The small-signal figure, the supply transfer at 1 MHz times the loop's error transfer, has no square term and no TDC saturation, and is printed beside it as ripple_jitter_linear_ps. The other corners print the small-signal figure only. With the shunt enabled the frequency falls for a supply change of either sign, and at ss_m40c the square term rectifies the ripple into a swing at 2 MHz that saturates the TDC. The table gives the figures of the `.ci/run` of 5861d5d (model fed by schematic DCO runs).

| Corner | a, b with the shunt on (per %, per %²) | Ripple jitter (ps) | TDC saturated (of 5000 cycles) | a with the shunt off | Jitter with the shunt off (ps) | Ratio |
|---|---|---|---|---|---|---|
| ss_m40c | −0.080, −0.424 | 128.8, limit 8, unmet | 4714 | 2.50 | 2711 | 0.048, limit 0.333 |
| ss_125c | −0.083, −0.222 | 6.12, limit 8 | 92 | 1.80 | 3087 | 0.0020, limit 0.333 |

With the shunt off the loop slips at both corners.

The random-jitter figures are estimates from .noise at the ring's bias points weighted by its impulse sensitivity function and from .noise of the DCR, shunt and SSA on VRING; the reference is taken as noiseless.

## 6 Known limits

The loop at ff_m40c is not in sign-off. Its deck stops at the 4 ps step there, after a fast edge of the divider's first stage whose place on the time grid decides the stop (doc/notes/loop-ff-m40c-step.md), so it runs at 2 ps, twice the CPU of a corner at 4 ps. A `make loop CORNER=ff_m40c` run of 7520856 at 2 ps, beside the sign-off run, locked in 23 cycles, held 0.34 LSB, agreed with the model within 1.3 % and took 60.2 core-minutes (40.1 s a closed cycle, load 6 to 9). A transistor run of the whole top at ff_m40c with the logic co-simulated at a 2 ps step did not lock. It was held 16 reference cycles at a preset of band 0, code 2853 (integrator 2852.68, kp 1.0, ki 0.0488), where it ran within 24 ppm of 5 GHz, and released with a 20 ps error (div 20.9 ps late). The TDC left its central bins at cycle 12 and read 0 or 1 ones from cycle 14 to the end of the 55 cycles, the edge error reached −13.7 ps, and the lock flag never rose. Once the code fell below 2851, the DCO ran up to six fine codes faster than the static DCO at the same code. Lock and hold at ff_m40c are therefore not met. With the `make loop` run CI would take about 70 minutes on this machine, but about twice that on a machine as slow as an earlier landing machine, past CI's 120 (doc/notes/ci-wall-time.md). The TDC's two central bins miss ±10 % of the mean LSB at tt_25c, ss_m40c and ff_125c at the loop deck's 4 ps step, whose fixed time grid moves each threshold by up to 0.4 ps (doc/notes/tdc-time-grid.md). The SSA's replica match misses ±5 % at ss_125c, ff_m40c and ff_125c, because the shunt's base and the DCR's base do not track over corners (doc/notes/ssa-match-corners.md). Two of band search's floor counts lie within 2 counts of their threshold (section 4). A slow supply fall of 2 % is not followed at tt_25c and ss_m40c (section 4). The supply sensitivity misses 0.15 %/% at every corner (0.28 to 0.51 %/%), and ripple jitter at ss_m40c is 128.8 ps against 8 ps, because the shunt cancels the linear supply term only (section 5). Eight attempts at a linear shunt are recorded, and none lands. The last, source-degenerated units with the SSA's trim and the benches' operating points mended, read 0.057 to 0.084 %/% where the supply bench finished and 1.76 ps of ripple jitter at ss_m40c (supply and model bench scripts on the reverted commit 716aef6 and earlier states of it, schematic), but missed settle_drift at ff_m40c and has not run in the loop at every corner (doc/notes/shunt-linearity.md). The `.ci/run` of 5861d5d took 59 minutes and about 330 core-minutes on eight cores (doc/loop_cpu.rst, section 14), over the 200 core-minutes of a two-core machine. The mismatch bench, the logic's OpenROAD flow, the wire-load report and the crossing runs are not built yet. `signoff/pending` lists each open item with its reason.
