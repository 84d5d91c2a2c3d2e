# Kavrel

Kavrel is an all-digital ring PLL for the clock and strobe path of a DRAM interface PHY, on the ASAP7 predictive 7 nm FinFET kit. It multiplies a 312.5 MHz reference by N = 10 to 16 to give 3.125 to 5.0 GHz, with eight output phases 45 degrees apart, from a 0.70 V supply. Its oscillator is a four-stage pseudo-differential ring fed through a PMOS digitally controlled resistor (DCR). An NMOS shunt array, switched by the DCR's row code and driven by a supply-sensing amplifier (SSA) with a gain of 2, carries the extra current that supply ripple drives through the DCR, so the ring's supply node stays still. The technique follows "Design of All-Digital Phase-Locked Loop with Supply Noise-Insensitive Ring Oscillator" (master's thesis, Seoul National University), sections 3.3.2 to 3.3.5.

The design is pre-layout: every block is a hand-written SPICE subcircuit on the kit's BSIM-CMG models, the logic is synthesisable SystemVerilog co-simulated with the transistors through ngspice's d_cosim and Icarus Verilog, and the loop model is Python.

```
 ref 312.5 MHz --> PFD + Vernier TDC --early, tdc[6:0]--> logic (ref clock) --row, col, fine--> DCR --+
                        ^                                  PI filter, DSM,    band ------+         | VRING
                        | div                              decode, registers             |         v
                 TSPC divider /N <-- acbuf <-- ph0                          shunt <-- SSA <-- VDD   |
                        | outq                                                 ^ row_n             |
                        +--------------------> logic        ring DCO <--------------------------+
                                  ph[7:0] --+--> phase mux x2 --> acbuf x2 --> clk, strobe
```

## 1 Results

The table gives each row of the specification that has a bench, with its figure at the worst corner and the run that made it. Figures marked schematic come from hand-written SPICE blocks with wire loads and kit interface cells from the kit's CDL, with the logic co-simulated where the loop is closed. Figures marked model come from the edge-by-edge loop model and the z-domain analysis, fed by block runs at the same corner. Nothing is drawn, so no figure is from an extracted layout. The sign-off run named in the table is `.ci/run` on a fresh clone of commit 483383d. Rows not met or not built yet are listed in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| range_low | at most 3.125 GHz | 2.812 GHz (ff_125c) | bench dco, five corners, sign-off run, schematic |
| range_high | at least 5.0 GHz | 5.668 GHz (ss_125c) | bench dco, five corners, sign-off run, schematic |
| band_overlap | at least 10 % | 49.0 % (ss_125c) | bench dco, five corners, sign-off run, schematic |
| supply_sensitivity | at most 0.15 %/% | 0.107 %/% (ff_m40c), 0.013 at tt_25c | bench supply, five corners, sign-off run, schematic |
| lock_typical | at most 40 cycles | 20 cycles (tt_25c) | bench loop, tt_25c, sign-off run, schematic with the logic co-simulated |
| hold_typical | at most 1 LSB | 0.47 LSB (tt_25c) | bench loop, tt_25c, sign-off run, schematic with the logic co-simulated |
| power | at most 30 mW | 3.13 mW (tt_25c, every analog block, the interface cells and the reference buffer) | bench loop, tt_25c, sign-off run, schematic |
| lock, hold | every corner | 20 cycles and 0.47 LSB at tt_25c, 5 cycles and 0.51 LSB at ss_125c; at ss_m40c 8 cycles and 0.52 LSB and at ff_125c 34 cycles and 1.01 LSB, in runs refused because the TDC code and the edge error differed by 1.13 and 1.43 LSB; ff_m40c is not run in sign-off (its last whole run, in the sign-off run of a26e116 at a 2 ps step: 32 cycles and 1.22 LSB, refused at 1.55 LSB); unmet | bench loop, four corners in the sign-off run, ff_m40c by `make loop CORNER=ff_m40c`, schematic with the logic co-simulated |
| model_agreement | at most 20 % | 8.4 % at tt_25c, 14.7 % at ss_125c (9.4 % at ss_m40c and 3.4 % at ff_125c in the refused runs, 2.2 % at ff_m40c in the run of a26e116); unmet | bench loop against model/loop.py from the same start, sign-off run |
| bandwidth_low | at least 16 MHz | 18.09 MHz (ss_m40c) | bench model, five corners, sign-off run, model fed by schematic block runs |
| bandwidth_high | at most 24 MHz | 19.41 MHz (ff_125c) | bench model, five corners, sign-off run, model |
| phase_margin | at least 50 degrees | 57.22 degrees (ff_m40c) | bench model, five corners, sign-off run, model |
| cold_start | 0 failed runs | 0 at every corner, N = 10 to 16 | bench model, five corners, sign-off run, logic under Icarus around the model |
| random_jitter | at most 5 ps | 2.92 ps (ss_125c) | bench model, five corners, sign-off run, estimate from .noise and the ISF |
| ripple_jitter | at most 8 ps | 2.40 ps (ss_125c) | bench model, ss_m40c and ss_125c, sign-off run, model |
| ripple_ratio | at most 0.333 | 0.034 (ss_125c) | bench model, ss_m40c and ss_125c, sign-off run, model |
| logic_failures, logic_cases, logic_reset | 0, at least 6, 0 | 0 of 31 cases, 0 unknown bits | bench logic, sign-off run, RTL under Icarus |
| (project) startup_latched | at least 1.0 | 2.05 (ss_125c) | bench dco, five corners, sign-off run, schematic |
| (project) row_step_match | at most 2 fine codes | 0.039 (ss_125c) | bench dco, five corners, sign-off run, schematic, DC reading at the settled operating point |
| (project) settle_drift | at most 100 ppm | 84.9 ppm (tt_25c) | bench dco, five corners, sign-off run, schematic |
| (plan) bandwidth, margin | 16 to 24 MHz, at least 50 degrees | 19.4 MHz, 57.5 degrees at the design gains | model, z-domain analysis (pytest), no corner |

The random-jitter figures are estimates from .noise at the ring's bias points weighted by its impulse sensitivity function and from .noise of the DCR, shunt and SSA on VRING, because ngspice has no periodic noise analysis and its devices are silent in transient. The reference is taken as noiseless. The mismatch bench, the logic's OpenROAD flow and the wire-load report are not built yet.

## 2 Use

Two commands cover normal use. The first runs the closed loop on transistors at the typical corner and prints its figures; the second runs the tests. Both first install the Python packages at the versions in requirements.txt and build the logic and the kit cells, so they work on a fresh machine with the tools below.

```
make loop          # closed transistor loop at tt_25c, about 55 minutes of CPU: lock_cycles, tdc_hold_lsb, power_mw
make test          # pytest: measurements, z-domain analysis, loop model, logic under Icarus
```

`make loop` prints a line at each held run and every eight closed cycles.

Other targets: `make dco`, `make supply`, `make ssa`, `make model`, `make tdc` (block benches at `CORNER=tt_25c` or another corner), `make logic` (the logic bench under Icarus), `make rtl` (Yosys elaboration and latch check), `make signoff`.

The project needs these tools on the machine: ngspice 45 with OSDI and d_cosim, Icarus Verilog, Yosys with read_slang, Python 3.11 with cocotb, and `signoff`, the sign-off command, which judges the design against the locked limits. Only a run of `signoff run signoff/kavrel.toml` whose last line is SIGNOFF PASS is signed off. Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages (requirements.txt) and Debian packages it uses, builds, runs `make test` and runs `signoff run` on each configuration in `signoff/`.

## 3 Status

Every analog block is transistors, and the logic, with band search, gain normalisation, the sequencer and lock detection, passes its bench under Icarus and co-simulates with ngspice. In the sign-off run of commit 483383d (fresh clone, `.ci/run`, SIGNOFF OPEN) the whole transistor loop locks at tt_25c (20 cycles from a 20 ps error, held within 0.47 LSB, 3.13 mW) and at ss_125c (5 cycles, 0.51 LSB). At ss_m40c (8 cycles) and ff_125c (34 cycles) it reaches lock, but the bench refuses both runs because the TDC code and the edge error differ by more than 1 LSB, and at ff_125c the hold is over 1 LSB: there the TDC's central threshold sits 0.6 to 1 LSB below zero and the loop holds on it. A TDC block with a centred threshold narrowed that to 0.25 LSB at three corners, but its wider central bins took the loop bandwidth under 16 MHz, so it stays out of the product (doc/notes/tdc-central-threshold-corners.md). The loop at ff_m40c needs a tighter chgtol or a 2 ps step and about 90 core-minutes on one thread, which kept CI past its 120 minutes in the sign-off run of a26e116; sign-off now runs it with the other four corners, and its rows stay pending (doc/notes/ci-wall-time.md, doc/loop_cpu.rst section 7). Every model row is met at all five corners, including random jitter (2.92 ps at ss_125c), and so are the supply, range and project rows. The run caught all three planted faults. It took 84 minutes and 319 core-minutes (doc/loop_cpu.rst, section 6), most of it in the loop bench's closed cycles at 24 to 31 s each, over the 200 that a two-core machine allows. The datasheet (doc/datasheet.md) gives the figures, doc/design_review.rst the review findings and where each is covered, doc/loop_cpu.rst the closed-loop bench and its CPU record, and doc/notes the design failures met, each with its cause and fix.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One analog block a file, and kavrel_top.sp joining them |
| rtl/ | Logic, one module a file |
| bench/ | Benches (ngspice decks built by Python), behavioural stand-ins under behav/, the co-simulation wrapper under cosim/ |
| model/ | Loop analysis in the z-domain, edge-by-edge loop model, measurement functions |
| design/ | Sizing tables generated with ngspice |
| signoff/ | Sign-off configuration, locked limits, pending list |
| doc/ | Datasheet, design review, design notes |
| tests/ | pytest cases; tests/cases holds inputs written here |
