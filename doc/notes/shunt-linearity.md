# Shunt linearity

## 1 What was seen

With the shunt on, a 1 % supply change of either sign lowers the frequency at the 5 GHz code. Each side was read against a run at nominal supply from the same start: the supply bench's DCO deck (`dco_deck` of bench/supply.py through `record_run`, PAIR_TIMING with four 0.5 ns windows from 1 ns, SSA slow node p preset as the bench presets it) at VDD ×0.99, ×1.00 and ×1.01, each side read in the first window that agrees with the one before it. The blocks are those of commit cb806d6 (schematic, one ngspice thread a run, 34 to 41 CPU-seconds a trio at a machine load of 1.4 to 4.8 on eight cores). The even part is the mean of the two sides and the odd part half their difference.

| Corner | Band, code | −1 % (%/%) | +1 % (%/%) | Even | Odd | Worst |
|---|---|---|---|---|---|---|
| tt_25c | 2, 3476 | −0.289 | −0.346 | −0.318 | −0.029 | 0.346 |
| ss_m40c | 3, 3061 | −0.338 | −0.509 | −0.424 | −0.086 | 0.509 |
| ss_125c | 3, 5054 | −0.134 | −0.310 | −0.222 | −0.088 | 0.310 |
| ff_m40c | 0, 2846 | −0.320 | −0.492 | −0.406 | −0.086 | 0.492 |
| ff_125c | 1, 3140 | −0.276 | −0.133 | −0.204 | +0.071 | 0.276 |

The specification allows 0.15 %/% at every corner.

## 2 Cause

Write the DCR's supply current at a held VRING as I = a·ΔV + (a′/2)·ΔV² and a shunt unit's as g·(2ΔV) + (g′/2)·(2ΔV)², with g = a/2. The even current left in the ring is then a·ΔV²·((a′/a)/2 − g′/g). The units run in weak inversion (g_m/I_D near 26 S/A at tt_25c), so g′/g is 16 to 24 /V against (a′/a)/2 of −0.1 to 0.6 /V. The odd part comes from the cubic term of the exponential (about 0.07 %/% at ss_m40c) and from the match, whose error multiplies the shunt-off figure of 1.7 to 2.5 %/%.

DC sweeps of one unit beside one DCR fin at each corner's lock drop show that g′/g falls with g_m/I_D along one curve for every flavour, length and series stack, roughly g′/g ≈ g_m/I_D − 5 /V between 7 and 12 S/A. The unit's standing current is a share of the fin's current of about (a/2I)/(g_m/I_D), with a/I near 1/drop, so a linear unit takes 30 to 45 % of the DCR current where the present one takes 8 to 14 %. A series stack of short fins behaved as one long fin.

## 3 Estimates

Two cheap estimates were used before any transient. The first is a per-device sweep: one DCR column fin at the corner's drop, and one shunt unit whose vg is found where g equals half the fin's a, both at ±1 % of supply with vg = V0 ± 2·ΔVDD. The second is a static proxy: the DCR and shunt blocks at the 5 GHz code with VRING held, vg taken from the SSA's own operating point, and the even and odd parts of the net current scaled by the shunt-off sensitivity. On the shipped design the proxy gave −0.300 %/% (tt_25c) and −0.389 %/% (ss_m40c) for the even part, against −0.317 and −0.423 from the trios.

## 4 Strong-inversion units

Attempts S1 to S3 use nmos_slvt units of one fin at a length of several hundred nanometres, in strong inversion. Every DCR row and column fin was shortened from l=220n to l=150n (1.37 to 1.41 times the current over the corners) to give back the range that the larger shunt current takes. The SSA needed three changes to drive the higher vg (up to 0.45 V):

- The NMOS follower became a p-channel follower (pmos_slvt) under a pmos_rvt pull-up on pbf, because o had to sit 0.2 V above vgi and left under 0.1 V at ss_m40c. Attempt S1 used 48 follower fins and 110 pull-up fins. With 48 fins o sat 0.17 V above ground at ss_125c and the gain fell 3.5 %, so attempts S2 and S3 use 192 and 120 fins, which leave o 0.20 to 0.32 V above ground.
- The enable pass gate became a CMOS pair (pmos_slvt, 16 fins, gate enb), because the NMOS alone has only 0.2 V of gate drive at ss_m40c.
- Rc went from 55 kΩ to 440 kΩ. The replica's error per millivolt of vg falls with g′, and with 55 kΩ the fast trim left vg 11 mV short when fast fell.

The figures below come from the DCO trio of section 1 and the ssa bench (`python3 bench/ssa.py --corner C`, schematic, 19 to 31 CPU-seconds a corner at a load of 1.8 to 3.6), on the blocks of cb806d6 with each attempt's changes, none of which is committed. Attempt S1's codes come from the static proxy below, and those of attempts S2 and S3 from short runs of the same deck (SEARCH_TIMING). Each table gives the frequency that the trio read at nominal supply.

**Attempt S1, resistor base.** Units nmos_slvt l=480n, base cell of 243 units, DCR base 128 Ω, replica of four DCR fins at l=150n, 9.5 kΩ and fifteen units. A static DC proxy (DCR and shunt at the lock code with VRING held, vg moved by 2ΔV, scaled to the present figures) gave even terms of 0.04 to 0.09 %/% over the corners. The ssa bench read the match as 0.999 to 1.007 at tt_25c, 1.011 to 1.116 at ss_125c (rows 11 to 27), 0.999 to 0.933 at ff_m40c and 0.956 to 0.959 at ff_125c. At ss_m40c the row-19 deck found no operating point.

| Corner | Band, code, frequency | −1 % | +1 % | Even | Odd | Worst |
|---|---|---|---|---|---|---|
| tt_25c | 2, 3063, 4.982 GHz | −0.033 | −0.092 | −0.062 | −0.030 | 0.092 |
| ss_125c | 3, 5084, 4.724 GHz | +0.195 | −0.288 | −0.047 | −0.241 | 0.288 |

The even term fell about five times, as the proxy gave. The odd term at ss_125c is the match: the shunt's 243-unit base follows a resistor that stands for 394 fins there, so the match rises with the rows, and the replica's level was 1.27 for one unit.

**Attempt S2, DCR base of fins.** The 128 Ω base became 200 fins of the DCR's own device (pmos_rvt l=150n) with the gate on a new vss port, and the shunt's base cell became 200 units, so the base and the rows track at every corner. The units went to l=420n to keep a margin to their g_m peak at ff_m40c. The replica became eight DCR fins against eight units with the shunt's gate step twice the DCR's (Rq1 and Rq2 at 15 kΩ), so it carries a unit's share of current and no resistor, and the cascode gates went to 0.2·VDD. The ssa bench then read the same match at rows 11, 19 and 27 within 0.0001 at every corner, but its level read 0.980 (tt_25c), 1.024 (ss_m40c), 0.917 (ss_125c) and 0.919 (ff_125c), and at ff_m40c the AC deck found no operating point. With the cascode gates at 0.3·VDD it read 0.968 to 1.088 at all five corners. Its gain error at ss_125c was −2.3 % with either divider, against −0.84 % before. The level follows the replica's drop (about 1.3 % per 10 mV) and temperature.

| Corner | Band, code, frequency | −1 % | +1 % | Even | Odd | Worst |
|---|---|---|---|---|---|---|
| tt_25c | 2, 3749, 5.000 GHz | −0.107 | −0.098 | −0.102 | +0.004 | 0.107 |
| ss_125c | 3, 5995, 5.019 GHz | −0.299 | +0.126 | −0.086 | +0.212 | 0.299 |

The base of fins moved the band ends. Short unsettled runs of the same deck gave band 3 at K = 7404 at 5.414 GHz and at K = 132 at 1.832 GHz at ss_125c, and band 0 at K = 132 at 2.057 GHz and at K = 5764 at 5.201 GHz at ff_125c, against 5.525, 3.436, 2.893 and 5.201 GHz settled before.

**Attempt S3, attempt S2 at the ideal level.** To find what the unit gives with a perfect replica, p was preset so that vg gives a match of exactly 1 at each corner's lock code (static deck of the supply bench, 2·g_m,sh·R_dcr at the lock VRING), and the trio was run from there.

| Corner | Band, code, frequency | vg shift (mV) | −1 % | +1 % | Even | Odd | Worst |
|---|---|---|---|---|---|---|---|
| tt_25c | 2, 3749, 4.989 GHz | +1.0 | −0.090 | −0.114 | −0.102 | −0.012 | 0.114 |
| ss_m40c | 3, 3566, 5.026 GHz | −2.0 | −0.101 | −0.154 | −0.127 | −0.027 | 0.154 |
| ss_125c | 3, 5995, 4.901 GHz | +12.0 | −0.119 | −0.057 | −0.088 | +0.031 | 0.119 |
| ff_m40c | 0, 2582, 5.115 GHz | −11.1 | −0.080 | −0.110 | −0.095 | −0.015 | 0.110 |
| ff_125c | 1, 3529, 4.940 GHz | +8.6 | −0.066 | −0.070 | −0.068 | −0.002 | 0.070 |

With units at l=480n and the same base and replica, ss_m40c at its ideal level (code 3984, 5.055 GHz) read −0.087 and −0.114, even −0.101. At ff_m40c, however, the array's match at the lock drop peaks at 1.08 near vg = 0.50 V, so the replica, whose smaller drop asks for 3 to 4 % more g_m, has little left, and the supply bench's SSA operating-point deck found no operating point there (the ssa bench's found vg = 0.455 V).

**Result.**

No strong-inversion attempt meets the row, and none is kept. The unit's length sets a trade that no replica can remove. The table gives the projection of the device sweeps for three lengths (one unit, one DCR fin at l=150n, each corner's lock drop).

| Unit | g_m/I_D at ss_m40c | Share at ss_m40c | Even at ss_m40c, projected (%/%) | g_m peak over the need at ff_m40c, lock drop and 0.15 V |
|---|---|---|---|---|
| nmos_slvt l=480n | 9.7 | 35 % | 0.091 | 1.08 and none |
| nmos_slvt l=420n | 11.3 | 30 % | 0.113 | 1.22 and 1.10 |
| nmos_slvt l=380n | 12.4 | 27 % | 0.128 | 1.33 and 1.20 |

The DCR fin's supply transconductance spans 3.2 times over the corners (12 µS at ss_125c to 40 µS at ff_m40c for the l=220n fin), more than a long unit's g_m can follow, so a unit linear enough at ss_m40c has almost no margin to its g_m peak at ff_m40c, and one that keeps a margin leaves ss_m40c at 0.154 %/% even at the ideal level. The replica's level must also hold within about 1 % of the ideal at every corner, where it spread by ±6 % with its drop and temperature.

Two parts of the attempts work and may serve another fix. A DCR base of fins beside a shunt base of the same count makes the match flat over the rows at every corner, which removes the base limit on the SSA's match row. The p-channel follower with its pull-up and the CMOS enable gate let vg reach 0.416 V at ss_m40c with the gain within 0.4 % of 2 there, though the gain at the hot corners needs the second stage's headroom looked at again.

## 5 Source-degenerated units

Attempt D1 kept the unit (rvt, lvt or slvt at l=80n) and added an ideal resistor of fixed value. It was judged on the per-device sweeps only. The fin's a spans 12.2 µS (ss_125c) to 39.5 µS (ff_m40c), 3.2 times, while rscale spans 1.35 times, so one resistor cannot hold g·Rs alike at every corner. With 30 kΩ the estimated even part was −0.048 to −0.124 %/%. With 40 kΩ it was −0.086 %/% at ss_125c, while ff_m40c needed vg = 0.61 V and a shunt current of 60 % of the fin's. With 45 kΩ no vg gave the needed g at ff_m40c. The attempt was abandoned.

Attempt D2 took a longer unit in moderate inversion and degenerated it: nmos_slvt at l=200n over 20 kΩ, with the DCR fins shortened to l=155n and the base to 145 Ω so that the ring keeps its current, and the SSA replica at 14 units against 4 fins and 13 kΩ. A trio of DCO runs (the supply bench's deck at VDD ×0.99, ×1.00 and ×1.01 from one start, p preset, 1 ps step, each side read against the nominal run in the same 0.5 ns window, schematic) at ss_m40c, band 3, code 2885, read an even part of −0.080 and an odd part of −0.067 %/%, so −0.147 %/% on the high side in the eighth window (0.9 CPU-minutes at a load of 2.6).

Attempt D3 used nmos_slvt at l=250n over 20 kΩ, DCR fins at l=147n and a 150 Ω base. The trios read 0.146 (tt_25c), 0.146 (ss_m40c), 0.120 (ss_125c), 0.063 (ff_m40c) and 0.141 %/% (ff_125c) on the worse side. The even part was −0.035 to −0.058 %/% at every corner, and the odd part reached +0.106 %/% at ff_125c, set by the replica match, which the proxy read at 0.949 (ff_125c) to 1.032 (ss_125c). The ssa bench at tt_25c then missed ssa_settle (ratio 1.15, the fast trim level 6.3 mV from the slow one).

The replica's error signal is the difference of the shunt replicas' currents at vgi ± δ/2, so its slope against vg is n·g′·δ. Linear units remove most of it: with Rc at 55 kΩ, cmp − dy moved 0.19 to 0.27 mV a mV of vg against 1.4 to 1.9 before. The fast and slow trim pairs balance at slightly different cmp − dy, and that difference reaches vg divided by the slope.

Attempt D4 is the design of commit 4973cce: nmos_slvt at l=235n over 18.8 kΩ, DCR fins at l=138n (1.45 times the current of the l=220n fin), a 141 Ω base, the shunt base cell cut from 243 to 205 units, the replica at 12 units against 4 fins and 15.65 kΩ, Rc at 1 MΩ and the follower at 1536 fins. The base cell and the replica's resistor share were fitted together to the five corners' 5 GHz codes, because the DCR base is 145 to 333 column fins in supply transconductance over the corners, which 243 units cannot follow. The table gives the trios at the proxy's 5 GHz codes, on that design with l=1.88u fine cells and a 768-fin follower, which leave the SSA's levels unchanged (0.7 to 0.8 CPU-minutes a trio at a load of 0.8 to 1.6).

| Corner | Band, code | Even (%/%) | Odd (%/%) | Worse side (%/%) | Shunt share of DCR current |
|---|---|---|---|---|---|
| tt_25c | 1, 7732 | −0.044 | +0.044 | 0.088 | 0.43 |
| ss_m40c | 3, 3344 | −0.051 | −0.029 | 0.079 | 0.39 |
| ss_125c | 3, 4870 | −0.044 | −0.028 | 0.071 | 0.38 |
| ff_m40c | 0, 3930 | −0.024 | −0.002 | 0.027 | 0.48 |
| ff_125c | 0, 5439 | −0.030 | +0.036 | 0.066 | 0.41 |

On 4973cce itself the supply bench's settled search chose band 2, code 3521 at tt_25c, where a trio read −0.043 even and −0.012 odd, 0.056 %/% on the worse side, and band 3, code 4872 at ss_125c, where a trio read −0.044 and −0.031, 0.075 %/%. The ssa bench (`signoff sim signoff/kavrel.toml ssa --corner C`, 4973cce) met its three rows at tt_25c and ss_m40c (match −1.1 % and +2.3 %) and ff_125c (−4.2 %, missed at −7.2 % before), read −5.02 % at ss_125c, and failed at ff_m40c, where the AC deck's operating point did not converge. In a run before, the same design read a fast trim level 1.7 mV from the slow one at ff_m40c, so ssa_settle missed there. The supply bench (`signoff sim`, 4973cce, 3.8 to 4.4 minutes a corner at a load of 0.6 to 2.2) read 0.013 (tt_25c), 0.040 (ss_125c) and 0.029 %/% (ff_125c) in its centred figure, with shunt shares of 0.36 to 0.38, and failed at ss_m40c and ff_m40c in the static estimate's DC deck. The dco bench failed at ss_125c, ff_125c and ff_m40c. At ff_m40c the latched start's operating point did not converge, and the logs of the other two corners were overwritten. The model bench at ss_125c stopped because band search found no band for N = 12, after the static proxy's net current at the low codes of ss_125c rose by 5 to 7 %.

Several SSA changes were tried on the start offset with the ssa bench at the five corners. The fast mirror moved it 2 to 5 mV a fin, and a longer mirror made it worse (+3 to +10 mV). A replica of four times the devices with Rc at 300 kΩ left −1.5 mV at ff_m40c. Doubling δ as well put every corner within 0.65 mV, but the match fell 2 to 3 % and the SSA's operating point failed at ss_m40c. With 47 units and Rc at 400 kΩ the offset returned (−1.95 mV at ff_m40c) and the gain error at 1 kHz reached −2.97 %. Whether the operating point converges changed from run to run with Rc (55 kΩ, 150 kΩ, 300 kΩ and 1 MΩ each failed in one or two of the three AC decks at ss_m40c).

## 6 Attempt D5

Attempt D5 is the design of D4 with its failures taken one at a time. It is kept as commit 716aef6 and reverted in the commit after it. Its figures come from the bench scripts (`python3 bench/X.py --corner C`, schematic, one ngspice thread, eight cores at a load of 1 to 8) on three states of it: state A is D4 with numerical fallbacks in the ssa bench (the 141 Ω DCR base and 205-unit shunt base of D4), state B adds the 158 Ω base and 183-unit shunt base (its later runs also with a pivot threshold of 1e-2), and state C, commit 716aef6, adds Rc at 3 MΩ and the pivot threshold of 0.1.

Most of D4's failures were operating points. The decks that hold the SSA with the shunt and DCR failed at ss_m40c and ff_m40c after Newton's 100 iterations, with trouble reported at a kit cell's output, and the same decks converged with `.option pivrel=0.1`, with a start guess of p, fb and vgi, or from gmin stepping (`.option noopiter`). The SSA subcircuit therefore carries `.option itl1=1000 pivrel=0.1` and the start guess, and the ssa bench, the supply bench's SSA state deck and the dco bench's decks rerun with noopiter after a solver failure. A pivot threshold of 1e-2 also broke the SSA-alone deck at ss_m40c, and the network DC sweep scattered its one-fine-cell step (−6.3e-7 to +9.5e-7 A where the step is near 3e-7 A), so the sweep reruns with vg held at the SSA-alone level at a reltol of 1e-5 once both solvers fail. The supply bench's static pair carries the other side's initial solution as a nodeset to a side that fails from every start. None of these moves a converged answer.

The band floors at K = 132 read 62.3 counts at ss_125c (band 3, N = 12) and 60.4 at ff_125c (band 0, N = 10), over band search's 60, so no band held those N. The DCR base went from 141 to 158 Ω and the shunt base cell from 205 to 183 units, which keeps its share of the base current.

The fast trim level landed 1.72 mV under vg's operating point at ff_m40c with Rc at 1 MΩ, so ssa_settle missed (ratio 1.15). The fast pair balanced cmp − dy at +1.14 mV and the slow pair at −0.30 mV there, and the replica moves cmp − dy only 0.83 mV a mV of vg. Rc at 2 MΩ left 1.08 mV, and 3 MΩ left 0.86 mV. A preamplifier of gain 8 ahead of both pairs was tried and dropped, because the fast tail that kept the fast loop's bandwidth slewed C1 too slowly (start offsets of up to 59 mV) and the full tail made the operating points fail.

The table gives the figures of each bench at each corner, with the state it ran on.

| Bench and figure | tt_25c | ss_m40c | ss_125c | ff_m40c | ff_125c |
|---|---|---|---|---|---|
| ssa, state C: settle ratio | 0.18 | 0.40 | 0.20 | 0.26 | 0.17 |
| ssa, state C: gain error (%) | −0.75 | −0.62 | −0.88 | −0.42 | −0.95 |
| ssa, state C: match error (%) | −0.96 | +2.35 | +5.34 | −6.46 | −3.99 |
| supply: worst side (%/%) | 0.0665 (B) | did not finish | 0.0842 (A) | 0.0568 (B) | 0.0578 (A) |
| supply: shunt share of DCR current | 0.37 | | 0.38 | 0.47 | 0.36 |
| model: ripple jitter (ps) | | 1.76 (A) | 2.92 (B) | | |
| dco: settle drift (ppm) | 75.3 (B) | did not finish | 28.3 (B) | 104.6 (B) | 13.2 (B) |

At ss_m40c the supply trio at the lock code alone read −0.019 and −0.083 %/% (state A), which is not a bench figure because the row ends were not run. The model bench at ss_m40c (state A, with a per-code solver retry in the network sweep) read a = −0.0330 per % and b = −0.0509 per %², the TDC saturated in none of the 5000 cycles, the ripple ratio 0.00067, random jitter 3.30 ps, bandwidth 20.5 to 21.5 MHz and phase margin 56.6 degrees. At ss_125c (state B) it read random jitter 3.50 ps, bandwidth 19.2 to 20.2 MHz and phase margin 57.1 degrees. The dco bench passed at tt_25c, ss_125c and ff_125c on state B (range 1.54 to 9.52 GHz there, overlap at least 45.4 %, start-up swing at least 2.05). At ff_m40c it read 1.98 to 11.69 GHz and 86.1 % overlap, but band 3's 5 GHz code (877) drifted 104.6 ppm after two agreeing windows, against settle_drift's 100. At ss_m40c the supply and dco benches stopped in the static estimate, where the held-vg table's fine step was not settled. A loop bench run at tt_25c was started on state B with Rc at 1 MΩ and a pivot threshold of 1e-2, and the loop bench has not run on state C.

Band search's margins at ss_125c fell to 0.98 counts at N = 16 and 1.38 at N = 12 on state B, which the band rule reads as two legal bands.

## 7 Landing of D5

D5 lands with its circuit as in section 6, state C, and four changes to the benches (commits e8573a0, 4f43e28 and 83f7858):

- The solver options `.option itl1=1000 pivrel=0.1` left the SSA subcircuit. Inside it, ngspice applied them to every deck whose netlist held the subcircuit, also decks that do not instance it. They now stand at the top level of each deck that instances the SSA, and the ssa bench's figures at tt_25c did not move.
- The network sweep read the one-fine-cell step (about 3e-7 A) as the difference of two codes' sweeps of the whole network, at a reltol of 1e-3 on currents of milliamperes. Against a clean reading that scattered by −30 to +32 % (rms 10 to 13 %) at every corner. The step now comes from its own deck of two DCR copies at codes 4096 and 4097 on one held VRING, at a reltol of 1e-6, which is exact because the fine lines reach only the DCR.
- The network sweep that holds the SSA found no operating point from rest at several codes at ss_m40c, on either solver. Each code now starts from a `.nodeset` of every node, taken from the SSA alone and from a deck with vg held at that level. The estimate at ss_m40c took 57.9 CPU-s against 782.7, the held-vg fallback sweep is gone, and at tt_25c the tables moved by at most 1.6 µA, within Newton's own scatter at that reltol.
- The gmin-stepping rerun after a solver failure is one helper, and a log with "Transient solution failed" fails its run.

The figures below come from the bench scripts (`python3 bench/X.py --corner C`, schematic, one ngspice thread, eight cores at a load of 2 to 9) on e8573a0 or on a later commit before 83f7858. The loop bench ran from preset codes with the logic co-simulated.

| Bench and figure | tt_25c | ss_m40c | ss_125c | ff_m40c | ff_125c |
|---|---|---|---|---|---|
| loop: band, code | 2, 3798 | 3, 3630 | 3, 5446 | | 1, 3516 |
| loop: lock (cycles), hold (LSB) | 11, 0.34 | 21, 0.28 | 11, 0.20 | | 13, 0.29 |
| loop: code agreement (LSB), model error | 0.53, 3.2 % | 0.52, 4.3 % | 0.53, 4.2 % | | 0.49, 3.7 % |
| loop: SSA level error (mV), power (mW) | 0.002, 3.18 | 0.004, 2.20 | 0.013, 2.38 | | 0.043, 4.49 |
| loop: CPU-s a closed cycle, CPU-min | 22.7, 31.5 | 22.8, 49.7 | 21.0, 28.7 | | 22.8, 29.8 |
| supply: worst side (%/%) | 0.0652 | 0.0931 | | | |
| dco: settle drift (ppm) | | 71.8 | | 104.4 | |

The ssa bench gave the figures of section 6, state C, at every corner again. At ss_125c the model bench gave a ripple jitter of 2.93 ps (a = −0.084 per %, b = −0.047 per %², the TDC never saturated), random jitter 3.47 ps, bandwidth 19.4 to 20.2 MHz and phase margin 56.9 degrees. With the shunt off the ring at tt_25c, band 2, code 3787 runs at 6.390 GHz against 5.003 GHz with it on (supply bench deck), a factor of 1.28 against the 1.08 of the weak-inversion shunt that the logic bench's plant assumes.

The `.ci/run` of b72d145 (fresh clone, eight cores, load 8 to 9) ended SIGNOFF OPEN in 62 minutes. The supply bench's worst side read 0.065 (tt_25c), 0.093 (ss_m40c), 0.140 (ss_125c), 0.057 (ff_m40c) and 0.048 %/% (ff_125c), the model bench's ripple jitter 1.82 ps at ss_m40c and 2.93 ps at ss_125c, and the loop locked in 12, 21, 10 and 13 cycles at tt_25c, ss_m40c, ss_125c and ff_125c with model errors of 2.9 to 4.8 %. At ss_125c the lock code moved to row 21 (code 5376) with the 158 Ω base, where the match of 1.033 over-cancels, so that corner holds the least margin. The dco bench missed settle_drift at ff_m40c only (section 8). Random jitter reads 2.40 to 3.43 ps (3.43 at ss_125c, against 2.88 ps in the .ci/run of 5861d5d), and at ss_125c the DCR, shunt and SSA on VRING give 3.31 ps of it; the split of that term between the three was not read. A loop bench script run at ff_m40c beside it (commit 06f1204, the same blocks) locked in 13 cycles and held 0.26 LSB.

## 8 Settle drift at ff_m40c

With the linear shunt band 3's floor reaches under 5 GHz at ff_m40c (estimate 3.67 GHz), so the dco bench reads band 3's drift there, at code 876 with a DCR drop of 0.292 V. That code settled at 5.407 GHz and drifted −104.4 ppm after two agreeing windows, against 100. The SSA's nodes stay within about 1 µV from 3 ns on, and with VRING from an ideal source the run drifts −7 ppm, so the drift is the ring's. A ring started from rest drops its nodes' mean by about 24 mV (0.243 to 0.219 V), and the floating band plates follow it to about 24 mV below their bias and return through 100 kΩ each and the shared 18 kΩ and 22 kΩ divider over about 5 ns. Their current moves VRING by 19 µV, and at this cold, low-VRING point the frequency moves five times as much as VRING in relative terms. The same deck with every plate started 24 mV above its bias (`.ic`) drifted −2.4 ppm.

Three remedies were tried, and none is kept:

1. Lower plate and divider resistors. 50 kΩ plates with a 4.5 kΩ and 5.5 kΩ divider read −59 ppm at ff_m40c in the drift deck (30 kΩ and 1.8 kΩ/2.2 kΩ read −53 ppm, at 0.95 % lower frequency). In the dco bench the first read −117.8 ppm at tt_25c band 3, and its ff_m40c run stopped on band 3's top code without an operating point, so it was reverted.
2. The operating point solved with the ring nodes held at half of VRING's running level (0.2215 V, `.ic`) was not found at ff_m40c, with or without gmin stepping from the outset.
3. The operating point solved with VRING held at its running level (0.4432 V, `.ic`), started by the kick or by a split of ph0 and ph4, was not found either.

A bench start that puts the plates at their running level needs that level before the run, and is not built. Band search takes band 0 for N = 16 at ff_m40c, so the loop never presets band 3 there, but the row reads every band whose probe codes hold 5 GHz, and it stays on the pending list.

## 9 Status

Of the eight recorded attempts, the eighth (D5) lands. The rows supply_sensitivity and ripple_jitter are met at every corner where they are read, and settle_drift misses at ff_m40c (section 8).
