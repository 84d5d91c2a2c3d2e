# Shunt linearity: source-degenerated units

## 1 What was seen

With the shunt on, a 1 % supply change of either sign lowers the frequency at the 5 GHz code, against the specification's limit of 0.15 % per 1 %. A trio of DCO runs (the supply bench's deck at VDD ×0.99, ×1.00 and ×1.01 from one start, SSA slow node p preset, kick start, 1 ps step, each side read against the nominal run in the same 0.5 ns window from 1 ns, the sixth window taken, schematic, commit cb806d6) gave the figures below. The supply bench reads only the centred difference, which cancels the even part.

| Corner | Band, code | −1 % | +1 % | Even part | Odd part |
|---|---|---|---|---|---|
| tt_25c | 2, 3476 | −0.289 % | −0.346 % | −0.317 %/% | −0.029 %/% |
| ss_m40c | 3, 3061 | −0.339 % | −0.508 % | −0.423 %/% | −0.085 %/% |

Each trio took about 1 CPU-minute at a load of 1.3.

## 2 Cause

The shunt units (nmos_rvt, l=80n, one fin) run in weak inversion at g_m/I_D near 26 S/A, and the SSA moves vg by 2·ΔVDD, so the shunt current follows vg exponentially. Written per DCR fin, the even residual into VRING is a·ΔV²·(g′/g − a′/(2a)), with a the fin's supply transconductance and g the unit's g_m. Per-device DC sweeps put g′/g at 16 to 24 /V over the corners and a′/a at −0.1 to 1.2 /V, while a figure within 0.15 %/% needs g′/g − a′/(2a) near 4 /V or less.

A unit with its own source resistor Rs has g = g_m/(1 + g_m·Rs) and g′/g = (g_m′/g_m)/(1 + g_m·Rs)², at a standing current that rises by the same factor 1 + g_m·Rs.

## 3 Estimates

Two cheap estimates were used before any transient. The first is a per-device sweep: one DCR column fin at the corner's drop, and one shunt unit whose vg is found where g equals half the fin's a, both at ±1 % of supply with vg = V0 ± 2·ΔVDD. The second is a static proxy: the DCR and shunt blocks at the 5 GHz code with VRING held, vg taken from the SSA's own operating point, and the even and odd parts of the net current scaled by the shunt-off sensitivity. On the shipped design the proxy gave −0.300 %/% (tt_25c) and −0.389 %/% (ss_m40c) for the even part, against −0.317 and −0.423 from the trios.

## 4 Attempts

The even and odd parts are the half sum and half difference of the two sides, and the worse side is the sum of their magnitudes. Attempt 1 kept the unit (rvt, lvt or slvt at l=80n) and added an ideal resistor of fixed value. It was judged on the per-device sweeps only. The fin's a spans 12.2 µS (ss_125c) to 39.5 µS (ff_m40c), 3.2 times, while rscale spans 1.35 times, so one resistor cannot hold g·Rs alike at every corner. With 30 kΩ the estimated even part was −0.048 to −0.124 %/%. With 40 kΩ it was −0.086 %/% at ss_125c, while ff_m40c needed vg = 0.61 V and a shunt current of 60 % of the fin's. With 45 kΩ no vg gave the needed g at ff_m40c. The attempt was abandoned.

Attempt 2 took a longer unit in moderate inversion and degenerated it: nmos_slvt at l=200n over 20 kΩ, with the DCR fins shortened to l=155n and the base to 145 Ω so that the ring keeps its current, and the SSA replica at 14 units against 4 fins and 13 kΩ. A trio of DCO runs (the supply bench's deck at VDD ×0.99, ×1.00 and ×1.01 from one start, p preset, 1 ps step, each side read against the nominal run in the same 0.5 ns window, schematic) at ss_m40c, band 3, code 2885, read an even part of −0.080 and an odd part of −0.067 %/%, so −0.147 %/% on the high side in the eighth window (0.9 CPU-minutes at a load of 2.6).

Attempt 3 used nmos_slvt at l=250n over 20 kΩ, DCR fins at l=147n and a 150 Ω base. The trios read 0.146 (tt_25c), 0.146 (ss_m40c), 0.120 (ss_125c), 0.063 (ff_m40c) and 0.141 %/% (ff_125c) on the worse side. The even part was −0.035 to −0.058 %/% at every corner, and the odd part reached +0.106 %/% at ff_125c, set by the replica match, which the proxy read at 0.949 (ff_125c) to 1.032 (ss_125c). The ssa bench at tt_25c then missed ssa_settle (ratio 1.15, the fast trim level 6.3 mV from the slow one).

The replica's error signal is the difference of the shunt replicas' currents at vgi ± δ/2, so its slope against vg is n·g′·δ. Linear units remove most of it: with Rc at 55 kΩ, cmp − dy moved 0.19 to 0.27 mV a mV of vg against 1.4 to 1.9 before. The fast and slow trim pairs balance at slightly different cmp − dy, and that difference reaches vg divided by the slope.

Attempt 4 is the design of commit 4973cce: nmos_slvt at l=235n over 18.8 kΩ, DCR fins at l=138n (1.45 times the current of the l=220n fin), a 141 Ω base, the shunt base cell cut from 243 to 205 units, the replica at 12 units against 4 fins and 15.65 kΩ, Rc at 1 MΩ and the follower at 1536 fins. The base cell and the replica's resistor share were fitted together to the five corners' 5 GHz codes, because the DCR base is 145 to 333 column fins in supply transconductance over the corners, which 243 units cannot follow. The table gives the trios at the proxy's 5 GHz codes, on that design with l=1.88u fine cells and a 768-fin follower, which leave the SSA's levels unchanged (0.7 to 0.8 CPU-minutes a trio at a load of 0.8 to 1.6).

| Corner | Band, code | Even (%/%) | Odd (%/%) | Worse side (%/%) | Shunt share of DCR current |
|---|---|---|---|---|---|
| tt_25c | 1, 7732 | −0.044 | +0.044 | 0.088 | 0.43 |
| ss_m40c | 3, 3344 | −0.051 | −0.029 | 0.079 | 0.39 |
| ss_125c | 3, 4870 | −0.044 | −0.028 | 0.071 | 0.38 |
| ff_m40c | 0, 3930 | −0.024 | −0.002 | 0.027 | 0.48 |
| ff_125c | 0, 5439 | −0.030 | +0.036 | 0.066 | 0.41 |

On 4973cce itself the supply bench's settled search chose band 2, code 3521 at tt_25c, where a trio read −0.043 even and −0.012 odd, 0.056 %/% on the worse side, and band 3, code 4872 at ss_125c, where a trio read −0.044 and −0.031, 0.075 %/%. The ssa bench (`signoff sim signoff/kavrel.toml ssa --corner C`, 4973cce) met its three rows at tt_25c and ss_m40c (match −1.1 % and +2.3 %) and ff_125c (−4.2 %, missed at −7.2 % before), read −5.02 % at ss_125c, and failed at ff_m40c, where the AC deck's operating point did not converge. In a run before, the same design read a fast trim level 1.7 mV from the slow one at ff_m40c, so ssa_settle missed there. The supply bench (`signoff sim`, 4973cce, 3.8 to 4.4 minutes a corner at a load of 0.6 to 2.2) read 0.013 (tt_25c), 0.040 (ss_125c) and 0.029 %/% (ff_125c) in its centred figure, with shunt shares of 0.36 to 0.38, and failed at ss_m40c and ff_m40c in the static estimate's DC deck. The dco bench failed at ss_125c, ff_125c and ff_m40c. At ff_m40c the latched start's operating point did not converge, and the logs of the other two corners were overwritten. The model bench at ss_125c stopped because band search found no band for N = 12, after the static proxy's net current at the low codes of ss_125c rose by 5 to 7 %.

Several SSA changes were tried on the start offset with the ssa bench at the five corners. The fast mirror moved it 2 to 5 mV a fin, and a longer mirror made it worse (+3 to +10 mV). A replica of four times the devices with Rc at 300 kΩ left −1.5 mV at ff_m40c. Doubling δ as well put every corner within 0.65 mV, but the match fell 2 to 3 % and the SSA's operating point failed at ss_m40c. With 47 units and Rc at 400 kΩ the offset returned (−1.95 mV at ff_m40c) and the gain error at 1 kHz reached −2.97 %. Whether the operating point converges changed from run to run with Rc (55 kΩ, 150 kΩ, 300 kΩ and 1 MΩ each failed in one or two of the three AC decks at ss_m40c).

## 5 Status

The degenerated unit brings the even part to −0.024 to −0.051 %/% and the worse side to 0.027 to 0.088 %/% at the 5 GHz codes. The unit's linearity takes the slope out of the replica's error signal, and neither the fast and slow trim levels nor the SSA's operating point hold at every corner with the changes tried, so the design does not land. It needs a gain stage ahead of both trim pairs, so that their offsets are divided alike, and a trim loop retuned for it, and a DCR base that keeps band search's floor counts at ss_125c. The circuit stays as it was, and the row supply_sensitivity is on the pending list.
