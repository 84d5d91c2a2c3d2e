# Ring DCO and DCR

## 1 Design

The oscillator is a four-stage pseudo-differential ring supplied from VRING. Each stage holds two main inverters (nmos_rvt and pmos_rvt at l=40n, 256 and 384 fins) and a cross-coupled pair of latch inverters at a quarter of their fins. The main inverters use twice the minimum length because flicker noise sets a ring's noise, and their width makes one DCR column unit small against the lock conductance. The latch inverters are slvt at l=20n, so their transconductance outweighs the main inverters' at each node and the alternating state of the eight-inverter loop decays. A same-flavour latch at a quarter width held that state with no oscillation, and the dco bench keeps a start from it.

The band switch loads every ring node with a fixed 16 fF and two switched capacitors of 24 fF (band0) and 53 fF (band1), grounded through lvt switches of 32 and 64 fins. Band 3 (both bits high) is the fastest. At a fixed VRING the lower bands are about 1.25, 1.6 and 1.9 times slower than band 3. The bottom plate of every switched capacitor is held through 100 kΩ at 0.55 of its band line, from an 18 kΩ over 22 kΩ divider on that line. While a switch is off, its plate then swings between the rails and no switch conducts, and while it is on, the line is low and the resistors carry no current. A floating plate was pulled 0.25 V below ground by the ring and crept for tens of nanoseconds.

The DCR feeds VRING from VDD through a base resistor (180 Ω, so code 0 still runs the ring) and PMOS switches at l=220n: 31 row cells of exactly 32 column fins, 31 column cells of one fin, and 15 fine cells of one fin at l=2.1u, each 0.11 to 0.12 of a column unit over the corners. The shunt carries one unit beside every column fin, so a row step equals 32 column steps at every drop. The static benches use the code K = 256·row + 8·column + fine with fine 0 to 7, and hold fine_n7 to fine_n14 off.

## 2 Ports

The table lists the ports in subcircuit order.

| Block | Ports |
|---|---|
| ring | vring band0 band1 ph0 ... ph7 vdd vss |
| dcr | vdd vring row_n0 ... row_n30 col_n0 ... col_n30 fine_n0 ... fine_n14 |

The ring has 52 transistors and 20 resistors, and the DCR 77 transistors and one resistor.

## 3 Bench

In sign-off the dco bench reads the band edges from single short runs at code 0 and code 8191 of every band, from three periods after the second rising crossing, and the start from the alternating state (about 4 minutes of CPU at tt_25c). These readings are not settled, and they carry about 0.5 % of start-up drift, against margins of over 10 % on the range rows. The settled rows below run only with `--lock-rows`, because their row-step groups do not settle after a row switch yet (doc/notes/dco-lock-rows.md), so row_step_match and settle_drift have no sign-off figure.

The settled deck (bench/dco.py with `--lock-rows`, and bench/settle.py) runs the ring and the DCR with the shunt and SSA enabled, every phase loaded by two phase_mux inputs and one acbuf, every DCR line driven by its own kit INVx1 as in the product, and the band bits through kit BUFx2 cells. Every frequency is read by bench/settle.py, which the supply, model and loop benches share. A run is started by a 10 fC kick on ph0, and its frequency is taken from the rising differential crossings of ph0 and ph4 in windows of whole periods. It is read once two successive windows agree within 50 ppm. A run that has not settled is repeated with twice the windows, and a point is refused beyond 12 windows.

The windows were chosen from runs at tt_25c. After the kick the deck falls by about 4000 ppm with a time constant of 0.8 ns, and then rises by 300 to 450 ppm over the next 6 ns while the SSA's output recovers from the start, so a single run reads 1 ns windows from 3 ns on. Several codes of one band are read in one run by stepping the code through PWL-driven line inverters. A step of a few percent disturbs the deck far less than a start, so each later code is read in 0.5 ns windows after a guard of 0.3 ns (up to 16 codes), 1 ns (up to 1024 codes) or 3 ns. The transient step is 1 ps, because a 4 ps step scattered 1 ns windows by 200 ppm and a 2 ps step by 60 ppm.

The bench prints the following figures.

| Figure | Meaning |
|---|---|
| f_low_ghz, f_high_ghz | Band 0 at code 0, and band 3 at code 8191 (single runs in sign-off) |
| bandB_ceiling_code | Highest code of band B whose DCR drop is at least 0.15 V (0.152 V at most, or code 8191) |
| overlap_min_pct | Least overlap of adjacent bands, in % of the narrower span (each band to code 8191 in sign-off, to its ceiling with `--lock-rows`) |
| nN_code, nN_f_ghz, nN_error_ppm | Lock code of divider N, found within 1000 ppm of N × 312.5 MHz, and its settled frequency |
| nN_drop_v, nN_fine_step_pct | DCR drop and DCO step a fine code at that lock code |
| nN_row_into_fine, nN_row_out_fine, nN_column_step_fine | Steps from code 256·row − 1 to 256·row and from 256·row + 255 to 256·row + 256 at the lock code's row, and from the last fine code of its column to the next column, in fine codes |
| row_step_error_fine | Worst of \|row step − column step\| over N and both sides |
| settle_drift_ppm | Largest frequency change over the 4 ns after settling, at the code nearest 5 GHz of every band that reaches it |
| startup_swing_min | Differential swing over VRING after a start from the alternating state, band 0, code 8191 |

## 4 Results

The results are given in the datasheet's DCO section.
