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

The table gives each row of the specification that has a bench, with its figure at the worst corner and the run that made it. Figures marked schematic come from hand-written SPICE blocks with wire loads and kit interface cells from the kit's CDL, with the logic co-simulated where the loop is closed. Figures marked model come from the edge-by-edge loop model and the z-domain analysis, fed by block runs at the same corner. Nothing is drawn, so no figure is from an extracted layout. The sign-off run named in the table is `.ci/run` of b72d145 on a fresh clone, which ended SIGNOFF OPEN in 62 minutes on eight cores. Rows not met or not built yet are listed in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| range_low | at most 3.125 GHz | 2.689 GHz (ff_125c) | bench dco, five corners, `.ci/run` of b72d145, schematic |
| range_high | at least 5.0 GHz | 5.512 GHz (ss_125c) | bench dco, five corners, `.ci/run` of b72d145, schematic |
| band_overlap | at least 10 % | 45.4 % (ss_125c) | bench dco, five corners, `.ci/run` of b72d145, schematic |
| supply_sensitivity | at most 0.15 %/% | 0.140 %/% (ss_125c, band 3, last code 5631 of the lock row, +1 %), 0.093 at ss_m40c, 0.065 at tt_25c, 0.057 at ff_m40c, 0.048 at ff_125c, each side read against nominal supply, SSA slow node held; centred figure −0.085 to +0.028; shunt off 1.67 to 2.44; static figure, every node at its own operating point, 2.00 to 2.92 %/% | bench supply, five corners, `.ci/run` of b72d145, schematic |
| lock_typical | at most 40 cycles | 12 cycles (tt_25c), counted to the first of 32 cycles in a row with the TDC in its two central bins, which it must not leave again before the run ends 48 cycles later (the lock flag rises with the 32nd, 31 cycles after the counted cycle) | bench loop, tt_25c, `.ci/run` of b72d145, schematic with the logic co-simulated |
| hold_typical | at most 1 LSB | 0.27 LSB (tt_25c) | bench loop, tt_25c, `.ci/run` of b72d145, schematic with the logic co-simulated |
| power | at most 30 mW | 3.18 mW (tt_25c, every analog block, the interface cells and the reference input stage) | bench loop, tt_25c, `.ci/run` of b72d145, schematic |
| lock, hold | every corner | 12, 21, 10 and 13 cycles and 0.27, 0.28, 0.36 and 0.24 LSB at tt_25c, ss_m40c, ss_125c and ff_125c, code agreement at most 0.67 LSB; ff_m40c not run in sign-off: a run from a settled preset of band 0, code 4062, and a 20 ps error did not lock within 55 cycles, so lock and hold at ff_m40c are not met | bench loop, four corners, `.ci/run` of b72d145; ff_m40c by a run of the whole top on the blocks of 017059c at 2 ps, N = 16; schematic with the logic co-simulated |
| model_agreement | at most 20 % | 4.8 % (tt_25c); 2.9 to 4.3 % at the other three; 2.3 % at ff_m40c by the bench script | bench loop against model/loop.py from the same start, `.ci/run` of b72d145 |
| bandwidth_low, bandwidth_high | 16 to 24 MHz | 18.40 (ff_m40c) to 22.92 MHz (ff_125c) | bench model, five corners, `.ci/run` of b72d145, model fed by schematic block runs |
| phase_margin | at least 50 degrees | 56.5 degrees (ff_125c) | bench model, five corners, `.ci/run` of b72d145, model |
| cold_start | 0 failed runs | 0 at every corner | bench model, five corners, `.ci/run` of b72d145, logic under Icarus around the model |
| random_jitter | at most 5 ps | 3.43 ps (ss_125c) | bench model, five corners, `.ci/run` of b72d145, estimate from .noise and the ISF |
| ripple_jitter | at most 8 ps | 2.93 ps (ss_125c), 1.82 ps at ss_m40c; the TDC never saturated | bench model, ss_m40c and ss_125c, `.ci/run` of b72d145, edge-by-edge model fed the DCO's schematic response at the ripple's ±5 mV peaks (datasheet, section 5) |
| ripple_ratio | at most 0.333 | 0.00094 (ss_125c), 0.00070 at ss_m40c; the shunt-off loop slips whole periods (2620 and 3130 ps rms) | bench model, ss_m40c and ss_125c, `.ci/run` of b72d145, edge-by-edge model |
| logic_failures, logic_cases, logic_reset | 0, at least 6, 0 | 0 of 37 cases, 0 unknown bits | bench logic, `.ci/run` of b72d145, RTL under Icarus |
| (project) startup_latched | at least 1.0 | 2.05 (ss_125c) | bench dco, five corners, `.ci/run` of b72d145, schematic |
| (project) row_step_match | at most 2 fine codes | 0.040 (ss_125c) | bench dco, five corners, `.ci/run` of b72d145, schematic, DC reading at the settled operating point |
| (project) settle_drift | at most 100 ppm | 104.4 ppm (ff_m40c, band 3, code 876 at 5.407 GHz); unmet; 77.0 ppm at tt_25c | bench dco, five corners, `.ci/run` of b72d145, schematic |
| (project) tdc_centre | within 0.25 LSB | +0.081 LSB (ff_125c) | bench tdc, five corners, `.ci/run` of b72d145, schematic, 4 ps step (2 ps at ff_m40c) |
| (project) tdc_lsb | 2 to 4.5 ps | 2.36 (ff_m40c) to 3.80 ps (ss_125c) | bench tdc, five corners, `.ci/run` of b72d145, schematic |
| (project) tdc_central_bins | within 10 % of the mean LSB | +13.3 % (tt_25c), −11.7 % (ss_m40c), −11.6 % (ff_125c); unmet | bench tdc, five corners, `.ci/run` of b72d145, schematic, 4 ps step |
| (project) ssa_gain_error | within 3 % over 1 kHz to 10 MHz | −0.95 % (ff_125c) | bench ssa, five corners, `.ci/run` of b72d145, schematic |
| (project) ssa_match_error | within 5 % | −6.5 % (ff_m40c), +5.3 % (ss_125c); unmet | bench ssa, five corners, `.ci/run` of b72d145, schematic |
| (project) ssa_settle | at most 0.75 of the logic's 1024-cycle wait | 0.40 (ss_m40c, 1.32 µs of 3.28) | bench ssa, five corners, `.ci/run` of b72d145, schematic |
| (project) loop_ssa_levels | at most 0.5 mV | 0.043 mV (ff_125c) | bench loop, four corners, `.ci/run` of b72d145, schematic |
| (project) model_slow_supply_sweep | 0 stopped sweeps | 0 at every corner | bench model, five corners, `.ci/run` of b72d145 |
| (model) slow supply followed, each way | plan: about 2 % | fall 1.80 % at ss_m40c, under the plan; 3.11 % (ff_125c) to 4.95 % (ff_m40c) at the others; rise 5.72 % (ss_125c) to at least 20 % (tt_25c) | bench model, five corners, `.ci/run` of b72d145, model fed by schematic DC sweeps |
| (plan) bandwidth, margin | 16 to 24 MHz, at least 50 degrees | 19.4 MHz, 57.5 degrees at the design gains | model, z-domain analysis (pytest), no corner |

The random-jitter figures are estimates from .noise at the ring's bias points weighted by its impulse sensitivity function and from .noise of the DCR, shunt and SSA on VRING, because ngspice has no periodic noise analysis and its devices are silent in transient. The reference is taken as noiseless. The mismatch bench, the logic's OpenROAD flow, the wire-load report and the crossing runs are not built yet.

## 2 Use

Two commands cover normal use. The first runs the closed loop on transistors at the typical corner and prints its figures; the second runs the tests. Both first install the Python packages at the versions in requirements.txt and build the logic and the kit cells, so they work on a fresh machine with the tools below.

```
make loop          # closed transistor loop at tt_25c, about 40 minutes of CPU: lock_cycles, tdc_hold_lsb, power_mw
make test          # pytest: measurements, z-domain analysis, loop model, logic under Icarus
```

`make loop` prints a line at each held run and every eight closed cycles.

Other targets: `make dco`, `make supply`, `make ssa`, `make model`, `make tdc` (block benches at `CORNER=tt_25c` or another corner), `make logic` (the logic bench under Icarus), `make rtl` (Yosys elaboration and latch check), `make signoff`.

The project needs these tools on the machine: ngspice 45 with OSDI and d_cosim, Icarus Verilog, Yosys with read_slang, Python 3.11 with cocotb, and `signoff`, the sign-off command, which judges the design against the locked limits. Only a run of `signoff run signoff/kavrel.toml` whose last line is SIGNOFF PASS is signed off. Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages (requirements.txt) and Debian packages it uses, builds, runs `make test` and runs `signoff run` on each configuration in `signoff/`.

## 3 Status

Every analog block is transistors, and the logic, with band search, gain normalisation, the sequencer with its SSA wait and lock detection, passes its bench under Icarus and co-simulates with ngspice. The TDC is rebuilt with lines running both ways from a centre pair of identical paths, and its centre sits within 0.09 LSB at every corner. The SSA is built from an OTA, a resistor divider and a source follower, starts within 1.4 µs of its enable and holds a gain within 1 % of 2 over the ripple band. The shunt's units are source-degenerated, so the shunt current follows vg almost linearly: read against nominal supply, a 1 % change of either sign moves the 5 GHz code's frequency by at most 0.140 % (ss_125c), and a 10 mVpp ripple at 1 MHz gives 1.82 ps at ss_m40c and 2.93 ps at ss_125c in the edge-by-edge model. The shunt then carries 37 to 47 % of the DCR's current, and the loop takes 3.18 mW at tt_25c. In the `.ci/run` of b72d145 the whole transistor loop locks and holds at tt_25c, ss_m40c, ss_125c and ff_125c, and every model row is met at all five corners. ff_m40c runs only as `make loop CORNER=ff_m40c`, because its deck needs a 2 ps step, twice the cost of a corner at 4 ps, and on a machine 1.5 times slower it would take CI past its 120 minutes (doc/notes/ci-wall-time.md). There a run from a settled preset of band 0, code 4062, and a 20 ps error did not lock within 55 cycles, so lock and hold at ff_m40c are not met. The run ended SIGNOFF OPEN in 62 minutes on eight cores and about 283 core-minutes, with a loop run beside it (doc/loop_cpu.rst, section 16). A `.ci/run` of 73da624, with the same blocks and benches, ended SIGNOFF FAIL, because the ssa bench at ss_m40c, which took 240 to 253 CPU-s in other runs, passed its own 5-minute time-out at a load of 8 to 10. That time-out is now 10 minutes (doc/notes/ssa-bench-time-out.md). A `.ci/run` of 2b3b63b, with the same blocks and that time-out, ended SIGNOFF OPEN, exit 0, in 57 minutes on eight cores with no other job beside it and about 283 core-minutes in the spec stage (doc/loop_cpu.rst, section 18); every figure it gave repeats that of the run of b72d145, and its ssa bench at ss_m40c took 203 CPU-s. A `.ci/run` of 4426c57, which differs only in documents, gave the same figures in 52 minutes and about 264 core-minutes. The dco bench's settle drift misses at ff_m40c (104.4 ppm against 100), in band 3, which the linear shunt brings under 5 GHz there, because the band plates return to their bias for about 5 ns after a start from rest (doc/notes/shunt-linearity.md, section 8). Band 3's top code at ss_125c clears band search's threshold at N = 16 by only 0.98 counts (datasheet, section 4). The TDC's central bins and the SSA's replica match miss their project rows after three recorded attempts each. Of the three planted faults the logic's and the input-capacitor fault were caught; the replica-length fault cannot be shown caught while the match row it aims at is missed without it. The datasheet (doc/datasheet.md) gives the figures, doc/design_review.rst the review findings and where each is covered, doc/loop_cpu.rst the closed-loop bench and its CPU record, and doc/notes the design failures met, each with its cause and fix.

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
