# Kavrel datasheet

## 1 Design

Kavrel is an integer-N all-digital ring PLL on ASAP7 that multiplies a 312.5 MHz reference by N = 10 to 16, giving 3.125 to 5.0 GHz with eight phases 45 degrees apart, from a 0.70 V supply. The oscillator is a four-stage pseudo-differential ring fed from VDD through a PMOS digitally controlled resistor (DCR). An NMOS shunt array from the ring supply (VRING) to ground carries one unit beside every DCR column fin and is switched by the DCR's own row and column lines. Its gates are driven by a supply-sensing amplifier (SSA) that makes vg = V0 + 2·ΔVDD. A slow replica loop inside the SSA sets V0 so that each shunt unit's transconductance is half the supply transconductance of the DCR fin it follows, and supply ripple then leaves VRING still. The technique follows "Design of All-Digital Phase-Locked Loop with Supply Noise-Insensitive Ring Oscillator", sections 3.3.2 to 3.3.5.

A bang-bang PFD and a seven-pair Vernier TDC compare the reference with the divided clock. The logic, clocked by the reference, filters the TDC code with a PI filter and splits the result into a coarse count (row and column thermometers) and a fine part, which a second-order delta-sigma modulator dithers over a bank of 15 fine cells, so a locked loop toggles fine lines only. The DCO's conductance index is K = 8·(32·row + column) + fine. At start-up the logic searches the band by counting outq (the divided clock ÷16), finds the code by count, closes the loop at half the design gains, normalises the loop gain in closed loop and only then can assert lock. A preset start, as the transistor benches use, loads band, code, integrator and gains and closes the loop at once.

## 2 Blocks

The table lists the analog blocks, each one hand-written SPICE subcircuit, with its transistor count and its datasheet section.

| Block | File | Transistors | Datasheet |
|---|---|---|---|
| Ring DCO with band switch | spice/ring.sp | 52 | doc/blocks/dco.md |
| DCR | spice/dcr.sp | 77 | doc/blocks/dco.md |
| Shunt array | spice/shunt.sp | 191 | doc/blocks/shunt.md |
| SSA with replica bias | spice/ssa.sp | 29 | doc/blocks/ssa.md |
| PFD and Vernier TDC | spice/pfd_tdc.sp | 234 | doc/blocks/tdc.md |
| TSPC divider | spice/divider.sp | 133 | doc/blocks/divider.md |
| AC-coupled buffer | spice/acbuf.sp | 4 | doc/blocks/acbuf.md |
| Phase mux | spice/phase_mux.sp | 52 | doc/blocks/phase_mux.md |

spice/kavrel_top.sp joins them with 77 INVx1 and 15 BUFx2 kit cells, ten acbufs (one for the divider clock, two after the muxes, seven as dummies so that every phase carries the same load) and two muxes, 1074 transistors in all. The DCR's switches use gate lengths of 220 nm and 2.1 µm and the shunt's units 80 nm, outside the kit's fixed 20 nm, so their figures are extrapolations of the kit's models. The logic is described in doc/logic.rst.

## 3 Loop

The loop is type II with one reference cycle of latency. Its gains are set in the z-domain: with alpha = 0.197 and beta = 0.0095 (TDC LSB normalised) the model gives a crossover of 10.3 MHz, a closed-loop bandwidth of 19.4 MHz and a phase margin of 57.5 degrees, with a 300 MHz VRING pole (model/zdomain.py, pytest). The transistor benches set their register gains from the TDC LSB and DCO gain measured at their own corner, as gain normalisation would. A saturated TDC reaches the integrator only from the eighth saturated cycle of one sign, so a 20 ps start does not wind it up while a frequency error is never left standing, and the integrator holds at the code clamps.

The transistor loop starts held in reset at a preset code that its own held passes correct to within 200 ppm of 5 GHz once two one-period windows agree within 50 ppm, and is released with a 20 ps error placed by edge times. In the sign-off run at tt_25c (bench loop, schematic, logic co-simulated) the preset sat 3 ppm from 5 GHz after two passes, the loop locked in 9 cycles, held the edge error within 0.54 LSB over the next 16 cycles, and toggled 1.7 DCR lines a cycle in lock. The lock transient of a standalone run of the same bench at tt_25c, which locked in 9 cycles as well, is doc/plots/lock_tt_25c.png. The edge-by-edge model, started from the same code, gains and error, followed the transistor run within 7.3 % of the 20 ps step over 40 cycles.

## 4 Results

The table gives the figures of the sign-off run, at tt_25c and at the worst corner. Transistor figures are from the schematic with wire loads; model figures are from the edge-by-edge model and the z-domain analysis fed by block runs at the same corner.

| Quantity | tt_25c | Worst corner | Run |
|---|---|---|---|
| Lowest frequency, band 0 at code 0 (GHz) | 1.936 | 2.814 (ff_125c), limit 3.125 | bench dco, five corners, sign-off run |
| Highest frequency, band 3 at code 8191 (GHz) | 8.664 | 5.683 (ss_125c), limit 5.0 | bench dco, five corners, sign-off run |
| Least band overlap | 72.8 % | 49.2 % (ss_125c), limit 10 % | bench dco, five corners, sign-off run |
| Ring swing after a latched start (V/V) | 2.08 | 2.05 (ss_125c) | bench dco, five corners, sign-off run |
| Supply sensitivity, shunt on, worst of the 5 GHz code and its row's ends (%/%) | 0.042 | 0.094 (ff_m40c), limit 0.15 | bench supply, sign-off run at four corners; ss_m40c (0.031) from `signoff sim` |
| Supply sensitivity, shunt off (%/%) | 2.23 | 1.75 to 2.48 | bench supply |
| TDC LSB (ps) | 2.92 | 1.75 (ff_m40c) to 4.79 (ss_125c) | the TDC transfer inside the loop bench's fits, sign-off run |
| Lock from a 20 ps error (cycles) | 9 | see section 5 | bench loop, sign-off run |
| Hold after lock (LSB) | 0.54 | see section 5 | bench loop, sign-off run |
| Power in lock, every analog block with the interface cells (mW) | 2.95 | | bench loop, sign-off run |
| Model against transistors, phase step (%) | 7.3 | | bench loop, sign-off run |
| Bandwidth after normalisation, N = 10 to 16 (MHz) | 18.3 to 19.2 | 18.25 to 19.52 | bench model, five corners (model) |
| Phase margin (degrees) | 57.3 | 57.25 (ss_m40c) | bench model, five corners (model) |
| Cold starts failed, N = 10 to 16 | 0 | 0 | bench model, five corners (logic under Icarus around the model) |
| Random jitter, 10 kHz to 40 MHz (ps, estimate) | 11.6 | 13.3 (ss_125c), limit 5 | bench model, five corners (estimate from .noise and the ISF) |
| Ripple jitter, 10 mVpp at 1 MHz (ps) | 1.46 | 1.88 (ss_125c), limit 8 | bench model (model) |
| Ripple ratio, shunt on over off | 0.019 | 0.027 (ss_125c), limit 0.333 | bench model (model) |
| Logic bench | 0 of 31 failed, 0 unknown bits | | bench logic (RTL under Icarus) |

Every transistor figure is from the schematic with wire loads, and the sign-off run is `signoff run signoff/kavrel.toml` on a fresh clone. The random-jitter figures are estimates from .noise at the ring's bias points weighted by its impulse sensitivity function and from .noise of the DCR, shunt and SSA on VRING; the reference is taken as noiseless.

## 5 Known limits

The loop does not lock at every corner yet. At ss_125c the held deck's one-period windows wander by 30 to 90 ppm, so its 50 ppm settling rule failed in the sign-off run, although a standalone run of the same bench locked in 6 cycles with a hold of 0.60 LSB (doc/notes/loop-held-settle-ss125c.md). At ss_m40c the second held pass finds no operating point, and at ff_m40c the first held pass stops at 0.29 ns on its 4 ps time step (doc/notes/loop-cold-corner-runs.md). At ff_125c the loop locked in 20 cycles and held 0.96 LSB, but the TDC code and the edge error differed by 1.25 LSB, over the 1 LSB the bench allows, so the run was refused. In the deck the TDC's central threshold sits about 2 ps from where the TDC bench puts it, which uses up the agreement margin at the fast hot corner.

Random jitter misses its limit by about 2.7 times at every corner. Almost all of it is the SSA's output noise reaching VRING. An SSA with a 3 kΩ divider and a 110 µA OTA brought it to 2.9 ps at ss_125c and 2.3 ps at tt_25c, but it has not been run at the other corners and is not in the product yet (doc/notes/ssa-noise-attempt-3.md).

The dco bench's settled rows (lock codes of every N, two-sided row steps, drift after settling) do not complete yet, so the project rows row_step_match and settle_drift have no sign-off figure. The DC reading of the supply bench gives row steps within 0.037 fine codes of a column step at every corner.

The loop bench takes 60 to 75 core-minutes a corner and the whole sign-off run about 540 core-minutes, far over the 200 that a two-core machine allows (doc/loop_cpu.rst). The mismatch bench, the logic's OpenROAD flow, the wire-load report and the crossing runs are not built yet. `signoff/pending` lists each open item with its reason.
