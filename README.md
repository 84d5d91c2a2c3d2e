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

The table gives each row of the specification that has a bench, with its figure at the worst corner and the run that made it. Figures marked schematic come from hand-written SPICE blocks with wire loads and kit interface cells from the kit's CDL, with the logic co-simulated where the loop is closed. Figures marked model come from the edge-by-edge loop model and the z-domain analysis, fed by block runs at the same corner. Nothing is drawn, so no figure is from an extracted layout. The sign-off run named in the table is `.ci/run` of 5861d5d on a fresh clone, which ended SIGNOFF OPEN in 59 minutes on eight cores. Rows not met or not built yet are listed in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| range_low | at most 3.125 GHz | 2.818 GHz (ff_125c) | bench dco, five corners, `.ci/run` of 5861d5d, schematic |
| range_high | at least 5.0 GHz | 5.670 GHz (ss_125c) | bench dco, five corners, `.ci/run` of 5861d5d, schematic |
| band_overlap | at least 10 % | 49.0 % (ss_125c) | bench dco, five corners, `.ci/run` of 5861d5d, schematic |
| supply_sensitivity | at most 0.15 %/% | 0.512 %/% (ss_m40c, band 3, first code 2816 of the lock row, +1 %), 0.498 at ff_m40c, 0.348 at tt_25c, 0.313 at ss_125c, 0.277 at ff_125c, each side read against nominal supply, SSA slow node held; unmet, the frequency falls for a change of either sign (even part −0.20 to −0.42 %/%, centred figure 0.029 to 0.088); shunt off 1.67 to 2.48; static figure, every node at its own operating point, 1.78 to 2.66 %/% | bench supply, five corners, `.ci/run` of 5861d5d, schematic |
| lock_typical | at most 40 cycles | 13 cycles (tt_25c), counted to the first of 32 cycles in a row with the TDC in its two central bins, which it must not leave again before the run ends 48 cycles later (the lock flag rises with the 32nd, 31 cycles after the counted cycle) | bench loop, tt_25c, `.ci/run` of 5861d5d, schematic with the logic co-simulated |
| hold_typical | at most 1 LSB | 0.28 LSB (tt_25c) | bench loop, tt_25c, `.ci/run` of 5861d5d, schematic with the logic co-simulated |
| power | at most 30 mW | 2.30 mW (tt_25c, every analog block, the interface cells and the reference input stage) | bench loop, tt_25c, `.ci/run` of 5861d5d, schematic |
| lock, hold | every corner | 13, 18, 9 and 12 cycles and 0.28, 0.32, 0.32 and 0.29 LSB at tt_25c, ss_m40c, ss_125c and ff_125c, code agreement at most 0.71 LSB; ff_m40c not run in sign-off (a `make loop CORNER=ff_m40c` run of 7520856 at 2 ps beside the sign-off run locked in 23 cycles and held 0.34 LSB, code agreement 0.57 LSB, 60.2 core-minutes, but a transistor run of the whole top with the logic co-simulated at a 2 ps step, from a settled preset of band 0, code 2853, and a 20 ps error, did not lock within 55 cycles); not met at ff_m40c | bench loop, four corners, `.ci/run` of 5861d5d; ff_m40c by `make loop CORNER=ff_m40c`, schematic with the logic co-simulated |
| model_agreement | at most 20 % | 4.4 % (tt_25c); 2.4 to 3.6 % at the other three; 1.3 % at ff_m40c by `make loop` | bench loop against model/loop.py from the same start, `.ci/run` of 5861d5d |
| bandwidth_low, bandwidth_high | 16 to 24 MHz | 18.52 (tt_25c) to 22.89 MHz (ff_125c) | bench model, five corners, `.ci/run` of 5861d5d, model fed by schematic block runs |
| phase_margin | at least 50 degrees | 56.6 degrees (ff_125c) | bench model, five corners, `.ci/run` of 5861d5d, model |
| cold_start | 0 failed runs | 0 at every corner | bench model, five corners, `.ci/run` of 5861d5d, logic under Icarus around the model |
| random_jitter | at most 5 ps | 2.88 ps (ss_125c) | bench model, five corners, `.ci/run` of 5861d5d, estimate from .noise and the ISF |
| ripple_jitter | at most 8 ps | 128.8 ps (ss_m40c; the TDC saturated in 4714 of 5000 cycles), 6.12 ps at ss_125c; unmet at ss_m40c | bench model, ss_m40c and ss_125c, `.ci/run` of 5861d5d, edge-by-edge model fed the DCO's schematic response at the ripple's ±5 mV peaks (datasheet, section 5) |
| ripple_ratio | at most 0.333 | 0.048 (ss_m40c), 0.002 at ss_125c; the shunt-off loop slips whole periods (2711 and 3087 ps rms) | bench model, ss_m40c and ss_125c, `.ci/run` of 5861d5d, edge-by-edge model |
| logic_failures, logic_cases, logic_reset | 0, at least 6, 0 | 0 of 37 cases, 0 unknown bits | bench logic, `.ci/run` of 5861d5d, RTL under Icarus |
| (project) startup_latched | at least 1.0 | 2.05 (ss_125c) | bench dco, five corners, `.ci/run` of 5861d5d, schematic |
| (project) row_step_match | at most 2 fine codes | 0.038 (ss_125c) | bench dco, five corners, `.ci/run` of 5861d5d, schematic, DC reading at the settled operating point |
| (project) settle_drift | at most 100 ppm | 94.6 ppm (ss_m40c) | bench dco, five corners, `.ci/run` of 5861d5d, schematic |
| (project) tdc_centre | within 0.25 LSB | +0.081 LSB (ff_125c) | bench tdc, five corners, `.ci/run` of 5861d5d, schematic, 4 ps step (2 ps at ff_m40c) |
| (project) tdc_lsb | 2 to 4.5 ps | 2.36 (ff_m40c) to 3.80 ps (ss_125c) | bench tdc, five corners, `.ci/run` of 5861d5d, schematic |
| (project) tdc_central_bins | within 10 % of the mean LSB | +13.3 % (tt_25c), −11.7 % (ss_m40c), −11.6 % (ff_125c); unmet | bench tdc, five corners, `.ci/run` of 5861d5d, schematic, 4 ps step |
| (project) ssa_gain_error | within 3 % over 1 kHz to 10 MHz | −2.18 % (ff_125c) | bench ssa, five corners, `.ci/run` of 5861d5d, schematic |
| (project) ssa_match_error | within 5 % | −7.2 % (ff_125c), +7.0 % (ss_125c), −6.8 % (ff_m40c); unmet | bench ssa, five corners, `.ci/run` of 5861d5d, schematic |
| (project) ssa_settle | at most 0.75 of the logic's 1024-cycle wait | 0.51 (ss_m40c, 1.67 µs of 3.28) | bench ssa, five corners, `.ci/run` of 5861d5d, schematic |
| (project) loop_ssa_levels | at most 0.5 mV | 0.018 mV (ss_125c) | bench loop, four corners, `.ci/run` of 5861d5d, schematic |
| (project) model_slow_supply_sweep | 0 stopped sweeps | 0 at every corner | bench model, five corners, `.ci/run` of 5861d5d |
| (model) slow supply followed, each way | plan: about 2 % | fall 1.90 % at tt_25c and 1.63 % at ss_m40c, under the plan; 2.16 % at ff_125c, 4.70 % at ss_125c, 10.57 % at ff_m40c; rise 5.55 % (ff_125c) to at least 20 % (tt_25c) | bench model, five corners, `.ci/run` of 5861d5d, model fed by schematic DC sweeps |
| (plan) bandwidth, margin | 16 to 24 MHz, at least 50 degrees | 19.4 MHz, 57.5 degrees at the design gains | model, z-domain analysis (pytest), no corner |

The random-jitter figures are estimates from .noise at the ring's bias points weighted by its impulse sensitivity function and from .noise of the DCR, shunt and SSA on VRING, because ngspice has no periodic noise analysis and its devices are silent in transient. The reference is taken as noiseless. The mismatch bench, the logic's OpenROAD flow, the wire-load report and the crossing runs are not built yet.

## 2 Use

Two commands cover normal use. The first runs the closed loop on transistors at the typical corner and prints its figures; the second runs the tests. Both first install the Python packages at the versions in requirements.txt and build the logic and the kit cells, so they work on a fresh machine with the tools below.

```
make loop          # closed transistor loop at tt_25c, about 70 minutes of CPU: lock_cycles, tdc_hold_lsb, power_mw
make test          # pytest: measurements, z-domain analysis, loop model, logic under Icarus
```

`make loop` prints a line at each held run and every eight closed cycles.

Other targets: `make dco`, `make supply`, `make ssa`, `make model`, `make tdc` (block benches at `CORNER=tt_25c` or another corner), `make logic` (the logic bench under Icarus), `make rtl` (Yosys elaboration and latch check), `make signoff`.

The project needs these tools on the machine: ngspice 45 with OSDI and d_cosim, Icarus Verilog, Yosys with read_slang, Python 3.11 with cocotb, and `signoff`, the sign-off command, which judges the design against the locked limits. Only a run of `signoff run signoff/kavrel.toml` whose last line is SIGNOFF PASS is signed off. Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages (requirements.txt) and Debian packages it uses, builds, runs `make test` and runs `signoff run` on each configuration in `signoff/`.

## 3 Status

Every analog block is transistors, and the logic, with band search, gain normalisation, the sequencer with its SSA wait and lock detection, passes its bench under Icarus and co-simulates with ngspice. The TDC is rebuilt with lines running both ways from a centre pair of identical paths, and its centre sits within 0.09 LSB at every corner. The SSA is rebuilt from an OTA, a resistor divider and a source follower, starts within 1.7 µs of its enable and holds a gain within 2.2 % of 2 over the ripple band. In the `.ci/run` of 5861d5d the whole transistor loop locks and holds at tt_25c, ss_m40c, ss_125c and ff_125c, with no rshunt on the deck, and every model row but ripple jitter at ss_m40c is met at all five corners. ff_m40c runs only as `make loop CORNER=ff_m40c`, where a run of 7520856 locked in 23 cycles. A transistor run of the whole top there with the logic co-simulated at a 2 ps step, from a settled preset of band 0, code 2853, and a 20 ps error, did not lock within 55 cycles, and lock and hold at ff_m40c are not met (datasheet, section 6). The deck needs a 2 ps step at ff_m40c, twice the cost of a corner at 4 ps, and on a machine as slow as an earlier landing machine it would take CI past its 120 minutes (doc/notes/ci-wall-time.md). The run ended SIGNOFF OPEN in 59 minutes on eight cores and about 330 core-minutes, on a machine that ran a closed loop cycle 1.4 times slower than an hour before (doc/loop_cpu.rst, section 14). The shunt cancels only the linear supply term, because its units run in weak inversion: read against nominal supply, a 1 % change of either sign lowers the 5 GHz code's frequency by 0.28 to 0.51 %, against the specification's 0.15 %/%, and a 10 mVpp ripple at 1 MHz gives 128.8 ps at ss_m40c in the edge-by-edge model. Seven attempts at a linear shunt are recorded, and none kept the SSA's replica trim working, so both rows stand unmet (doc/notes/shunt-linearity.md). The TDC's central bins and the SSA's replica match miss their project rows after three recorded attempts each. Of the three planted faults the logic's and the input-capacitor fault were caught; the replica-length fault cannot be shown caught while the match row it aims at is missed without it. The datasheet (doc/datasheet.md) gives the figures, doc/design_review.rst the review findings and where each is covered, doc/loop_cpu.rst the closed-loop bench and its CPU record, and doc/notes the design failures met, each with its cause and fix.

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
