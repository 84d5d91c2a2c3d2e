# Ring DCO and DCR

## 1 Design

The oscillator is a four-stage pseudo-differential ring supplied from VRING. Each stage holds two main inverters (nmos_rvt and pmos_rvt at l=40n, 256 and 384 fins) and a cross-coupled pair of latch inverters at a quarter of their fins. The main inverters use twice the minimum length because flicker noise sets a ring's noise, and their width makes one DCR column unit small against the lock conductance. The latch inverters are slvt at l=20n, so their transconductance outweighs the main inverters' at each node and the alternating state of the eight-inverter loop decays. A same-flavour latch at a quarter width held that state with no oscillation, and the dco bench keeps a start from it.

The band switch loads every ring node with a fixed 16 fF and two switched capacitors of 24 fF (band0) and 53 fF (band1), grounded through lvt switches of 32 and 64 fins. Band 3 (both bits high) is the fastest. At a fixed VRING the lower bands are about 1.25, 1.6 and 1.9 times slower than band 3. The bottom plate of every switched capacitor is held through 100 kΩ at 0.55 of its band line, from an 18 kΩ over 22 kΩ divider on that line. While a switch is off, its plate then swings between the rails and no switch conducts, and while it is on, the line is low and the resistors carry no current. A floating plate was pulled 0.25 V below ground by the ring and crept for tens of nanoseconds.

The DCR feeds VRING from VDD through a base resistor (158 Ω, so code 0 still runs the ring) and PMOS switches at l=138n: 31 row cells of exactly 32 column fins, 31 column cells of one fin, and 15 fine cells of one fin at l=2.1u, each 0.074 to 0.081 of a column fin over the corners, about an eighth of a column less its shunt unit. The shunt carries one unit beside every column fin, so a row step equals 32 column steps at every drop. The static benches use the code K = 256·row + 8·column + fine with fine 0 to 7, and hold fine_n7 to fine_n14 off.

## 2 Ports

The table lists the ports in subcircuit order.

| Block | Ports |
|---|---|
| ring | vring band0 band1 ph0 ... ph7 vdd vss |
| dcr | vdd vring row_n0 ... row_n30 col_n0 ... col_n30 fine_n0 ... fine_n14 |

The ring has 52 transistors and 20 resistors, and the DCR 77 transistors and one resistor.

## 3 Bench

The dco bench first reads the band edges from single short runs at code 0 and code 8191 of every band, from three periods after the second rising crossing, and the start from the alternating state. These readings are not settled and carry about 0.5 % of start-up drift, against margins of over 10 % on the range rows, so they take a 4 ps step. At tt_25c band 0 code 0 that read 1.93640 GHz against 1.93561 GHz at 1 ps, in a quarter of the CPU time.

The settled deck (bench/settle.py, shared by the supply, model and loop benches) runs the ring and the DCR with the shunt and SSA enabled, every phase loaded by two phase_mux inputs and one acbuf, every DCR line driven by its own kit INVx1 as in the product, and the band bits through kit BUFx2 cells. A run is started by a 10 fC kick on ph0, and its frequency is taken from the rising differential crossings of ph0 and ph4 in 1 ns windows of whole periods from 3 ns on. It is read once two successive windows agree within 50 ppm. A run that has not settled is repeated with twice the windows, and a point is refused beyond 12 windows. After the kick the deck falls by about 4000 ppm with a time constant of 0.8 ns while the SSA's output recovers from the start. The transient step is 1 ps, because a 4 ps step scattered 1 ns windows by 200 ppm and a 2 ps step by 60 ppm.

In the dco bench's own runs, lines whose cells in the DCR and the shunt are identical and whose levels agree over the run share one net and one INVx1 with the summed fins of the inverters it replaces. Such lines carry the same waveform, so the deck is the same circuit with 509 transistors in place of 651, and every figure of the bench read the same at all five corners. The supply, model and loop benches keep one inverter a line.

Several codes of one band can be read in one run by stepping the code through PWL-driven line inverters. Each later code is read in 0.5 ns windows after a guard of 0.3 ns when only fine lines switch, 2 ns when a column line switches and 4 ns when a row line switches, because the switched gate charge of the DCR and shunt cells disturbs VRING and the SSA's output.

The settled rows start from the static lock estimate of the corner (bench/estimate.py), which balances the DCR and shunt network's DC current against the ring's current at held VRING levels. It gives every band's drop ceiling, the highest code whose DCR drop is at least 0.15 V, and the code and VRING at each divider's target in any band.

Each divider works in the band that band search selects. Band search runs a band only at its two probe codes, the floor K = 132 and the top K = 5764 (bands 0 to 2) or 7404 (band 3), and the band rule (model/band_rule.py) takes its window, thresholds and probe codes from the logic itself. The bench reads each probe's frequency from the estimate, and settled at a 2 ps step where the estimated count lies within 5 counts of its threshold, or the frequency within 5/68 of a target it is compared with, because the estimate's floors of bands other than its lock band are extrapolated. A count within 1.5 of its threshold may read either side with outq's phase, so both bands are legal there and the bench prints both. The bench fails when the estimate's band for N = 16, where the other benches' settled search starts, is not one that band search may select on these readings, or when a divider's code lies outside its band's probe codes.

The drift after settling is read in every band whose probe codes hold 5 GHz, from one settled run at the estimate's 5 GHz code that runs on for four windows after the two that agree. The run in the band of N = 16 also gives the settled VRING and vg of that lock code.

The row steps are read at DC at the settled operating point, not in transient. The ring sees the DCR and the shunt only through VRING, so the net current that the DCR and shunt copies deliver into a held VRING at one operating point gives each step. For every lock code the bench holds the codes 256r − 9, 256r − 8, 256r − 1 and 256r about the step into its row r, and the same about the step out of it, at the code's VRING, with vg at its settled value. N = 16 takes the settled VRING of its run, and the other dividers the estimate's. The column step and the row step each turn seven fine cells off, so both are taken in fine codes from the current of those seven cells. A transient check at tt_25c agreed within its resolution of half a fine code (doc/notes/dco-row-step-dc.md).

The 5 GHz code that other benches need comes from bench/settle.py's settled search. It reads the estimate's code in one settled run sized for three windows, moves by the estimate's gain and then by the settled slope of its readings, one code a run, until the settled frequency lies within 100 ppm of the target, and refuses a best code beyond 1000 ppm after three runs. The gain it returns is the settled slope between the lock code and its nearest other reading at least four codes away, and a lock code without one gets a reading at the far end of its column.

The bench prints the following figures.

| Figure | Meaning |
|---|---|
| f_low_ghz, f_high_ghz | Band 0 at code 0, and band 3 at code 8191 (single runs) |
| overlap_min_pct | Least overlap of adjacent bands, in % of the narrower span, each band from code 0 to code 8191 |
| startup_swing_min | Differential swing over VRING after a start from the alternating state, band 0, code 8191 |
| bandB_ceiling_code, bandB_ceiling_ghz | Highest code of band B whose DCR drop is at least 0.15 V, and its frequency, from the estimate |
| bandB_probe_top_ghz, bandB_probe_floor_ghz | Band B at band search's top and floor codes; bandB_probe_top_settled and bandB_probe_floor_settled are 1 for a settled reading, 0 for the estimate's |
| nN_rule_band, nN_rule_margin_counts | Band that band search selects for divider N (−1 for none), and the least distance of a count on its path from its threshold |
| nN_rule_ambiguous, nN_rule_other0_band | 1 where a count lies within 1.5 of its threshold, and the other legal outcome there |
| n16_estimate_band | Band of the estimate's N = 16 point, which must be legal under the rule |
| top_margin_counts, bottom_margin_counts | Counts by which band 3's top code clears 68 at N = 16, and band 0's floor code stays under 60 at N = 10 |
| drift_bB_code, drift_bB_f_ghz, drift_bB_drop_v | The estimate's 5 GHz code of band B, its settled frequency and its DCR drop |
| settle_drift_ppm | Largest frequency change over the 4 ns after settling, over drift_bB_ppm of every band whose probe codes hold 5 GHz |
| n16_settled_error_ppm, n16_vring_estimate_error_mv | Settled frequency error of the N = 16 code, and the estimate's VRING less the settled VRING there |
| nN_band, nN_code, nN_vring_v | Band, code and VRING of divider N |
| nN_row_into_fine, nN_column_into_fine, nN_row_out_fine, nN_column_out_fine | Row step and column step into the lock code's row and out of it, in fine codes, at DC |
| row_step_error_fine | Worst of \|row step − column step\| over N and both sides |
| dco_cpu_s, dco_settled_cpu_s | CPU seconds of all the bench's ngspice runs, and of its settled runs |
| dco_cpu_edges_s, dco_cpu_start_s, dco_cpu_estimate_s, dco_cpu_probes_s, dco_cpu_drift_s, dco_cpu_row_steps_s | CPU seconds of the edge runs, the start run, the static estimate, the settled probes, the drift runs and the row-step DC decks |

## 4 Results

The figures below come from the dco bench in the `.ci/run` of b72d145 (schematic, one ngspice thread a corner, eight cores at a load of 5 to 9). The settled runs and the static estimate take most of the CPU.

| Corner | Lowest (GHz) | Highest (GHz) | Least overlap | Start swing | N = 16 band, settled error | Settle drift (ppm) | Row step error (fine codes) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_25c | 1.838 | 8.266 | 72.7 % | 2.07 | 2, −2431 ppm | 77.0 (band 3) | 0.002 | 419 |
| ss_125c | 1.539 | 5.512 | 45.4 % | 2.05 | 3, −1089 ppm | 29.3 (band 3) | 0.040 | 274 |
| ss_m40c | 1.215 | 6.598 | 71.5 % | 2.06 | 3, −2990 ppm | 68.9 (band 3) | 0.003 | 377 |
| ff_125c | 2.689 | 9.516 | 73.1 % | 2.08 | 1, +802 ppm | 16.8 (band 2) | 0.034 | 474 |
| ff_m40c | 1.980 | 11.693 | 86.1 % | 2.09 | 0, −2247 ppm | 104.4 (band 3), over the limit of 100 | 0.002 | 755 |

Band search's choice at every N, the probe readings and the margins of the frequency plan from the same runs are in the datasheet (section 4).

The drift is read at the estimate's 5 GHz code of each band whose probe codes hold 5 GHz, which is not a searched code. The following table gives each band's code, its settled frequency and its drift.

| Corner | Band 0 | Band 1 | Band 2 | Band 3 |
|---|---|---|---|---|
| tt_25c | top code under 5 GHz | top code under 5 GHz | 3755, 4.988 GHz, −27.6 ppm | 1415, 5.035 GHz, −77.0 ppm |
| ss_125c | top code under 5 GHz | top code under 5 GHz | top code under 5 GHz | 5352, 4.995 GHz, −29.3 ppm |
| ss_m40c | top code under 5 GHz | top code under 5 GHz | top code under 5 GHz | 3589, 4.985 GHz, −68.9 ppm |
| ff_125c | 5692, 5.003 GHz, +6.5 ppm | 3500, 5.004 GHz, −12.1 ppm | 1445, 5.024 GHz, −16.8 ppm | floor code over 5 GHz |
| ff_m40c | 4030, 4.989 GHz, −9.2 ppm | 2876, 5.038 GHz, −27.1 ppm | 1720, 5.196 GHz, −35.1 ppm | 876, 5.407 GHz, −104.4 ppm |

The drift is the largest change from the settled window to any later window of the run, so a longer run can read more. It is largest in band 3, where the floating band plates start about 24 mV under their bias in a ring started from rest and return through their resistors over about 5 ns. At ff_m40c band 3's estimated 5 GHz code lies near its floor at a DCR drop of 0.292 V, and it misses the limit (note on shunt linearity, section 8).

No band's DCR drop falls under 0.15 V at code 8191 at any corner in the estimate of the same runs, because the shunt's standing current keeps the drop up, so every band's estimated ceiling is code 8191. The logic's own ceilings (coarse codes 720 in bands 0 to 2 and 925 in band 3, rtl/band_search.sv) lie under code 8191 in every band.
