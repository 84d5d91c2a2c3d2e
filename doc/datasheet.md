# Kavrel datasheet

## 1 Design

Kavrel is an integer-N all-digital ring PLL on ASAP7 that multiplies a 312.5 MHz reference by N = 10 to 16, giving 3.125 to 5.0 GHz with eight phases 45 degrees apart, from a 0.70 V supply. The oscillator is a four-stage pseudo-differential ring fed from VDD through a PMOS digitally controlled resistor (DCR). An NMOS shunt array from the ring supply (VRING) to ground carries one source-degenerated unit beside every DCR column fin and is switched by the DCR's own row and column lines. Its gates are driven by a supply-sensing amplifier (SSA), an OTA with a resistor divider and a source follower, that makes vg = V0 + 2·ΔVDD over the ripple band (1 kHz to 10 MHz). A slow replica loop inside the SSA sets V0 so that each shunt unit's transconductance is half the supply transconductance of the DCR fin it follows, and supply ripple then leaves VRING still. Below the ripple band the replica loop takes the supply term out again, so slow supply change is left to the loop, which follows it with its code (section 4). The technique follows "Design of All-Digital Phase-Locked Loop with Supply Noise-Insensitive Ring Oscillator", sections 3.3.2 to 3.3.5.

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

The transistor loop starts held in reset at a preset code. Its first guess is a DC estimate of the lock point from the ring's curves and the DCR network's currents (bench/estimate.py), corrected by one or two readings of the DCO deck with the top's phase wire at the loop deck's step, which reads within 180 ppm of the held loop deck (doc/notes/loop-first-guess.md). The deck's own held passes then correct it to within 200 ppm of 5 GHz, each read once two windows of two reference periods agree within 50 ppm. The held run is then released from its settled pause with a 20 ps error placed by edge times, so the closed run continues from the held state. In the `.ci/run` of b72d145 at tt_25c (bench loop, schematic, logic co-simulated, band 2, code 3799) the one held pass sat 120 ppm under 5 GHz, the loop locked in 12 cycles, held the edge error within 0.27 LSB over the next 16 cycles, and its TDC code agreed with the edge error within 0.50 LSB. The edge-by-edge model, started from the same code, gains and error, followed the transistor run within 4.8 % of the 20 ps step over 40 cycles. The deck's vg and SSA slow node lay within 0.003 mV of the ssa bench's operating point. The lock transient is doc/plots/lock_tt_25c.png, from an earlier run.

## 4 Frequency plan

Band search places each target in the slowest band that holds it high in its codes. It runs a band at two probe codes only, the top code (K = 5764 in bands 0 to 2 and 7404 in band 3) and the floor code (K = 132), and counts rises of outq over 1024 reference cycles, which is 64·f/(N·312.5 MHz) for a DCO at f. A band is taken when its top code reads at least 68 and its floor code at most 60. A count within 1.5 of its threshold can read either side with outq's phase, so either outcome is legal there. The rule (model/band_rule.py) reads its window, thresholds and probe codes from the logic, and the dco, supply, model and loop benches each apply it to their own curve and fail where their band is not one that band search may select. The RTL under Icarus takes exactly the rule's band on synthetic curves (tests/test_rtl_band_search.py).

Every band's DCR drop stays above 0.15 V up to code 8191 at every corner in the dco bench's estimate, because the shunt's standing current keeps the drop up, so no probe or lock code lies above a drop ceiling.

The range targets are stated in the rule's terms. At N = 16 band 3's top code must read at least 70 counts (5.469 GHz) at the slow corners, and at N = 10 band 0's floor code at most 58 counts (2.832 GHz) at the fast corners, which keeps 2 counts beyond each threshold. The table gives both margins at every corner and the least margin of any count over N = 10 to 16, with what a misreading of that count would do (bench dco, `.ci/run` of b72d145, schematic). Probes within 5 counts of a threshold were read settled at a 2 ps step, the others come from the bench's static estimate.

| Corner | Band 3 top, N = 16 (GHz, margin) | Band 0 floor, N = 10 (GHz, margin) | Band at N = 16 | Least margin over N = 10 to 16 |
|---|---|---|---|---|
| tt_25c | 8.031, 34.8 | 1.897, 21.2 | 2 | 2.44 at N = 14 |
| ss_125c | 5.389 settled, 0.98 | 1.568, 27.9 | 3 | 0.98 at N = 16 (band 3's top; band 3 or no band) |
| ss_m40c | 6.376, 13.6 | 1.271, 34.0 | 3 | 0.50 at N = 13 (band 3 or 2) |
| ff_125c | 9.328, 51.4 | 2.768 settled, 3.32 | 1 | 0.55 at N = 15 (band 0 or 1) |
| ff_m40c | 11.311, 76.8 | 1.916, 20.8 | 0 | 6.37 at N = 16 |

The shunt's standing current slows band 3's top code at ss_125c to 5.389 GHz, 0.98 counts over 68 at N = 16, where a misreading finds no band and band search fails. Band 3's floor there reads 1.38 counts under 60 at N = 12 (3.435 GHz settled), where the same holds. Both miss the plan's 2 counts (pending list). At ss_m40c, N = 13, and ff_125c, N = 15, a count lies within 0.6 of its threshold, where either of two bands may be taken, both legal.

After calibration the loop follows a slow supply change with its code, because the shunt cancels nothing at DC and the DCO then moves statically about as much as with the shunt off. The largest slow change each way from the corner's supply that the loop follows with its code between its band's floor and top codes is given below, the worst over N = 10 to 16 and over every band that band search may select for each N (bench model, `.ci/run` of b72d145, model fed by schematic DC sweeps with every node at its own operating point). The plan leaves 5 % of frequency for drift after calibration, about ±2 % of supply at the static figure.

| Corner | Static sensitivity at the 5 GHz code (%/%) | Supply rise followed (%) | Supply fall followed (%) |
|---|---|---|---|
| tt_25c | 2.47 | at least 20, the sweep's span | 3.63 (N = 11) |
| ss_125c | 2.21 | 5.72 (N = 12) | 3.21 (N = 16) |
| ss_m40c | 2.84 | 16.21 (N = 13) | 1.80 (N = 13) |
| ff_125c | 2.00 | 8.43 (N = 10) | 3.11 (N = 15) |
| ff_m40c | 2.92 | 17.71 (N = 10) | 4.95 (N = 16) |

The static sensitivity is the supply bench's, with every node at its own operating point. At ss_m40c a slow fall of 2 % is not followed (1.80 %), so there the plan's ±2 % of supply is not met.

## 5 Results

The table gives the figures of the `.ci/run` of b72d145 (fresh clone, schematic with wire loads, logic co-simulated in the loop) at tt_25c and at the worst corner.

| Quantity | tt_25c | Worst corner | Run |
|---|---|---|---|
| Lowest frequency, band 0 at code 0 (GHz) | 1.838 | 2.689 (ff_125c), limit 3.125 | bench dco, five corners |
| Highest frequency, band 3 at code 8191 (GHz) | 8.266 | 5.512 (ss_125c), limit 5.0 | bench dco, five corners |
| Least band overlap | 72.7 % | 45.4 % (ss_125c), limit 10 % | bench dco, five corners |
| Ring swing after a latched start (V/V) | 2.07 | 2.05 (ss_125c) | bench dco, five corners |
| Row step against a column step, each N's lock row (fine codes) | 0.002 | 0.040 (ss_125c), limit 2 | bench dco, five corners |
| Drift after two-window settling, each band's 5 GHz code (ppm) | 77.0 | 104.4 (ff_m40c, band 3), limit 100, unmet | bench dco, five corners |
| 5 GHz band and code (supply bench's settled search) | 2, 3784 | 3, 3621 (ss_m40c); 3, 5376 (ss_125c); 0, 4053 (ff_m40c); 1, 3490 (ff_125c) | bench supply, five corners |
| Supply sensitivity, larger side against nominal supply, SSA slow node held (%/%) | 0.065 | 0.140 (ss_125c), limit 0.15 | bench supply, five corners |
| Supply sensitivity, centred, (f(+1 %) − f(−1 %))/2 (%/%) | −0.020 | −0.085 (ss_125c) | bench supply, five corners |
| Static supply sensitivity, every node at its own operating point (%/%) | 2.47 | 2.00 (ff_125c) to 2.92 (ff_m40c) | bench supply, five corners |
| Supply sensitivity, shunt off (%/%) | 2.08 | 1.67 to 2.44 | bench supply, five corners |
| Match A·g_m,sh·R_dcr at the 5 GHz code | 1.004 | 0.990 (ff_m40c, ff_125c) to 1.033 (ss_125c) | bench supply, five corners |
| Shunt share of the DCR's current at the 5 GHz code | 36.9 % | 47.4 % (ff_m40c) | bench supply, five corners |
| SSA gain error, 1 kHz to 10 MHz | −0.75 % | −0.95 % (ff_125c), limit 3 % | bench ssa, five corners |
| SSA replica match, rows 11, 19 and 27 | −0.96 % | −6.5 % (ff_m40c), +5.3 % (ss_125c), limit 5 %, unmet | bench ssa, five corners |
| SSA settling after enable, against the 3.28 µs wait | 0.59 µs | 1.32 µs (ss_m40c) | bench ssa, five corners |
| TDC LSB (ps) | 2.87 | 2.36 (ff_m40c) to 3.80 (ss_125c), limits 2 and 4.5 | bench tdc, five corners, 4 ps step, 2 ps at ff_m40c |
| TDC centre (LSB) | +0.039 | +0.081 (ff_125c), limit 0.25 | bench tdc, five corners |
| TDC central bins against the mean LSB | +13.3 % | +13.3 % (tt_25c), −11.7 % (ss_m40c), −11.6 % (ff_125c), limit 10 %, unmet | bench tdc, five corners |
| Lock from a 20 ps error (cycles), counted to the first of 32 cycles in a row with the TDC in its two central bins, which it must not leave again before the run ends 48 cycles later (the lock flag rises with the 32nd, 31 cycles after the counted cycle) | 12 | 21 (ss_m40c); 10 and 13 at ss_125c and ff_125c; limit 40; not met at ff_m40c: from a settled preset of band 0, code 4062, and a 20 ps error no lock within 55 cycles, at 2 ps | bench loop, four corners; ff_m40c by a run of the whole top on the blocks of 017059c, schematic with the logic co-simulated |
| Hold after lock (LSB) | 0.27 | 0.36 (ss_125c), limit 1; not met at ff_m40c, where that start does not lock | bench loop, four corners |
| Power in lock, every analog block with the interface cells (mW) | 3.18 | 4.49 (ff_125c), limit 30; 5.87 at ff_m40c by the bench script | bench loop, four corners |
| Model against transistors, phase step (%) | 4.8 | 4.8 (tt_25c), limit 20 | bench loop, four corners |
| Bandwidth after normalisation, N = 10 to 16 (MHz) | 18.51 to 19.19 | 18.40 (ff_m40c) to 22.92 (ff_125c), limits 16 and 24 | bench model, five corners (model) |
| Phase margin (degrees) | 57.3 | 56.5 (ff_125c), limit 50 | bench model, five corners (model) |
| Cold starts failed, N = 10 to 16 | 0 | 0 at every corner | bench model, five corners (logic under Icarus around the model) |
| Random jitter, 10 kHz to 40 MHz (ps, estimate) | 2.87 | 3.43 (ss_125c), limit 5 | bench model, five corners (estimate from .noise and the ISF) |
| Ripple jitter, 10 mVpp at 1 MHz, small-signal figure (ps) | 1.00 | 2.82 (ss_125c) | bench model (model); the rows take the edge-by-edge figure below |
| Ripple ratio, shunt on over off, small-signal figure | 0.010 | 0.034 (ss_125c) | bench model (model); the rows take the edge-by-edge figure below |
| Slow supply change followed, rise and fall (%) | at least 20 and 3.63 | fall 1.80 (ss_m40c), under the plan's 2; rise 5.72 (ss_125c) | bench model, five corners (model fed by DC sweeps of the DCR, shunt and SSA) |
| Logic bench | 0 of 37 failed, 0 unknown bits | | bench logic (RTL under Icarus) |

The supply row reads each side of a 1 % supply step against a run at nominal supply from the same start, at the 5 GHz code and the first and last codes of its row. The shunt's units are degenerated, so the shunt current follows vg almost linearly, and the even part left is −0.025 to −0.052 %/%, against −0.20 to −0.42 %/% with units in weak inversion (doc/notes/shunt-linearity.md). The largest figure is at ss_125c, where the match of 1.033 over-cancels the linear term. The figure holds in the ripple band only. Below about 1 kHz the SSA's replica loop takes the supply term out again, and the static figure, every node at its own operating point, is about that of the ring with the shunt off. Slow supply change is left to the loop, which follows it with its code, and the model's figure is the largest slow change each way that the calibrated loop follows with its code inside its band's probe codes. The frequency plan leaves 5 % of frequency for drift after calibration, about ±2 % of supply at the static figure. The figure at every corner is in section 4 (model bench, `.ci/run` of b72d145). A slow fall of 2 % is not followed at ss_m40c (1.80 %).

The ripple rows are judged at ss_m40c and ss_125c by the edge-by-edge model fed the DCO's response at the ripple's own peaks. The model bench runs the supply bench's DCO deck, with the SSA's slow node held, at VDD − 5 mV, nominal and VDD + 5 mV from one start, and reads each side against nominal, which gives y = a·u + b·u² with u the supply change and y the frequency change in %. The loop model then runs 6000 reference cycles with that response under a 10 mVpp, 1 MHz sine, the corner's TDC thresholds, its N = 16 gains as normalisation sets them, the filter with its persistence and the modulator. The figure is the rms edge error about its mean over cycles 1000 to 6000. The small-signal figure, the supply transfer at 1 MHz times the loop's error transfer, has no square term and no TDC saturation, and is printed beside it as ripple_jitter_linear_ps. The other corners print the small-signal figure only. The table gives the figures of the `.ci/run` of b72d145 (model fed by schematic DCO runs).

| Corner | a, b with the shunt on (per %, per %²) | Ripple jitter (ps) | TDC saturated (of 5000 cycles) | a with the shunt off | Jitter with the shunt off (ps) | Ratio |
|---|---|---|---|---|---|---|
| ss_m40c | −0.039, −0.052 | 1.82, limit 8 | 0 | 2.43 | 2620 | 0.00070, limit 0.333 |
| ss_125c | −0.084, −0.047 | 2.93, limit 8 | 0 | 1.79 | 3130 | 0.00094, limit 0.333 |

With the shunt off the loop slips at both corners.

The random-jitter figures are estimates from .noise at the ring's bias points weighted by its impulse sensitivity function and from .noise of the DCR, shunt and SSA on VRING; the reference is taken as noiseless.

## 6 Known limits

The loop at ff_m40c is not in sign-off. Its deck stops at the 4 ps step there, after a fast edge of the divider's first stage whose place on the time grid decides the stop (doc/notes/loop-ff-m40c-step.md), so it runs at 2 ps, twice the CPU of a corner at 4 ps. A bench script run there (`python3 bench/loop.py --corner ff_m40c`, commit 06f1204 with the blocks of b72d145), beside the `.ci/run` of b72d145, locked from the bench's own preset in 13 cycles, held 0.26 LSB, agreed with the model within 2.3 % and took 74.3 core-minutes (51.3 s a closed cycle, load 8 to 9). With it CI would take past its 120 minutes on a machine 1.5 times slower (doc/notes/ci-wall-time.md). A run from a settled preset of band 0, code 4062, and a 20 ps error did not lock within 55 cycles, so lock and hold at ff_m40c are not met (a run of the whole top on the blocks of 017059c at 2 ps, N = 16, schematic with the logic co-simulated). The dco bench's settle drift misses at ff_m40c, 104.4 ppm against 100, at band 3's estimated 5 GHz code, where the floating band plates return to their bias for about 5 ns after the deck's start from rest. Band search takes band 0 there for N = 16, and three recorded remedies did not hold every corner (doc/notes/shunt-linearity.md, section 8). Band 3's top code at ss_125c clears band search's threshold at N = 16 by only 0.98 counts, where a misreading fails band search (section 4). The TDC's two central bins miss ±10 % of the mean LSB at tt_25c, ss_m40c and ff_125c at the loop deck's 4 ps step, whose fixed time grid moves each threshold by up to 0.4 ps (doc/notes/tdc-time-grid.md). The SSA's replica match misses ±5 % at ff_m40c and ss_125c, because the shunt's base and the DCR's base do not track over corners (doc/notes/ssa-match-corners.md). A slow supply fall of 2 % is not followed at ss_m40c (section 4). The model's SSA start and the logic bench's plant still describe the weak-inversion shunt, whose ring ran 1.08 times faster with the shunt off against 1.28 now (pending list). The `.ci/run` of b72d145 took 62 minutes and about 283 core-minutes on eight cores (doc/loop_cpu.rst, section 16), over the 200 core-minutes of a two-core machine. The mismatch bench, the logic's OpenROAD flow, the wire-load report and the crossing runs are not built yet. `signoff/pending` lists each open item with its reason.
