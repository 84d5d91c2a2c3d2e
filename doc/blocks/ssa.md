# SSA, supply-sensing amplifier

## 1 Design

The SSA drives the gates of the shunt array with vg = V0 + 2·ΔVDD over the ripple band, 1 kHz to 10 MHz. It is built from an OTA, a resistor divider and a source follower. The supply reaches the OTA's non-inverting input p through C1 (40 pF), and the OTA closes its loop through the divider Rf and Rg, so the ripple gain is the ratio 1 + Rf/Rg. Rf is 3.04 kΩ against 3 kΩ to make up the OTA's own loss. The OTA's second stage drives an NMOS source follower of 1536 fins in deep weak inversion, which leaves the second stage's output 0.11 V under VDD at the cold corners, and the follower drives the divider, the replica's gate step and, through the enable pass gate, the shunt gates. The divider is the follower's only pull-down. Nothing in the ripple path depends on a bias current, so the gain holds over corners.

The OTA's first stage is the low-noise stage of the former SSA: a p-channel pair of 32 fins at 55 µA a side (tt_25c), an slvt mirror, and tail and output sources that mirror 50 times the reference current through a 40 kHz filter on their gate line pbf. The divider uses 3 kΩ resistors, which keeps its noise on vg under 9 nV/√Hz.

The level V0 is set by a trim loop around a replica. It compares the transconductance of twelve shunt units (nmos_slvt, l = 235 nm, each over its own 18.8 kΩ source resistor, as in the shunt) with the supply transconductance of four DCR row fins (l = 138 nm) and a 15.65 kΩ share of the base resistor, by finite differences over a step δ = 2·Iq·Rq (35 mV at tt_25c). Its two cascode currents meet at the node cmp, which has 3 MΩ to the mirror diode dy. The degenerated units leave the replica little slope, so Rc is large enough that the offsets of the fast and slow pairs below move vg by under 0.9 mV between their levels at every corner. A p-channel pair at 0.3 nA compares cmp with dy and charges C1, so p integrates until the two cascode currents are equal. C1 therefore both couples the ripple into p and holds the trim level, and the loop takes the supply term out of vg only far below the ripple band, where the gain at 1 kHz is still within 1 % of 2 (section 4). Below that, slow supply change is the DCO loop's to follow (section 6).

The trim pair is slow for the ripple band and would need milliseconds to reach V0 from power-up. A second pair at 8 µA therefore drives p through the switch Nms1 while the signal fast is high, a loop bandwidth near 2 MHz, and the 40 kHz filter on pbf is bypassed then. fast is high while en is low and for 0.8 to 2.1 µs after it rises, while a copy of the reference current charges 1 pF. While en is low a 1 kΩ divider also holds p at 0.17·VDD, below V0/2 at every corner, which carries the supply ramp's current through C1 and leaves vg below V0, where the replica has its gain. When vg lies far above V0 the replica loses its error signal, because both cascodes cut off, and a detector on dy then steers both pairs' tails as a large error of the right sign would.

When en is low, the enable pass gate opens and a pull-down holds vg at ground, so the shunt carries no current. The OTA and the trim loop keep running on the internal output vgi.

## 2 Ports

The table lists the ports in subcircuit order. They are unchanged from the first SSA.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 0.70 V, the supply that is sensed |
| vg | output | Shunt gate drive, V0 + 2·ΔVDD in the ripple band |
| en | input | Shunt enable from a BUFx2, active high; its rising edge starts the fast trim |
| vss | supply | Ground |

## 3 Start and slow node

The logic holds en low in reset and raises it as it enters its SSA wait, and it starts band search SSA_WAIT_CYCLES = 1024 reference cycles (3.28 µs) later. The table below gives the nodes that set the SSA's state over that wait.

| Node | Time constant in normal running | Held or precharged while fast is high |
|---|---|---|
| p | trim loop, 80 to 220 Hz | 0.17·VDD from a 1 kΩ divider while en is low, then the fast pair |
| pbf | 4 µs (2 MΩ, 2 pF to vdd) | bypassed to pbias |
| ed (timer) | 1 pF charged at about 0.2 µA | discharged while en is low |

p is the one slow node of normal running. A transient that starts from the operating point gets it right. A deck that measures the ripple response presets p with .ic at the level of the SSA's own operating point at nominal VDD, moved by the supply step, because p holds its charge on C1 from vdd. At the hand-over from the fast to the slow pair, vg moves by up to 0.6 mV (start runs, section 5) and then returns to its operating point at the trim loop's rate, in milliseconds.

## 4 Performance

The figures below come from the ssa bench (`signoff sim signoff/kavrel.toml ssa --corner C`, schematic). ff_m40c is not given, because its figures from these runs were not recorded apart from the match, which the note on the match over corners gives. The bench drives vg into the shunt array with every row on below the given row and VRING held 0.2 V below VDD, and holds a DCR at the same code and drop on its own VRING source. The gain is vg over VDD, and the match is the ratio of the shunt's current to the DCR's at 1 MHz, which is A·g_m,sh·R_dcr. The unit match is the same ratio for one shunt unit and one DCR column fin, as the blocks size them.

| Corner | V0 (V) | p (V) | Gain at 1 kHz, 1 MHz, 10 MHz | Worst gain error | Match at rows 11, 19, 27 | Unit match | Supply current (µA) | Power (µW) |
|---|---|---|---|---|---|---|---|---|
| tt_25c | 0.3359 | 0.1672 | 1.993, 2.006, 2.003 | −0.38 % | 0.993, 0.997, 0.999 | 1.005 | 241 | 168 |
| ss_m40c | 0.3597 | 0.1789 | 1.995, 2.002, 1.996 | −0.23 % | 1.029, 1.033, 1.036 | 1.046 | 174 | 116 |
| ss_125c | 0.3124 | 0.1555 | 1.983, 1.991, 1.984 | −0.84 % | 0.970, 1.033, 1.070 | 1.216 | 235 | 156 |
| ff_125c | 0.3015 | 0.1501 | 1.956, 2.002, 2.000 | −2.18 % | 0.928, 0.929, 0.929 | 0.930 | 356 | 262 |

The gain stays within 2.2 % of 2 from 1 kHz to 10 MHz at every corner, and its largest error is the trim loop's at 1 kHz at ff_125c. The block holds 69 transistors.

The match misses ±5 % at ss_125c (row 27, +7.0 %), ff_m40c (row 27, −6.8 %) and ff_125c (every row, −7.2 %), against the specification's requirement of ±5 % at each lock code and corner. The replica is unchanged from the former SSA, which gave 0.970 to 1.036 at the supply bench's lock codes because its finite comparator gain left vg 2 to 7 mV from the replica's balance. The trim integrator now holds the balance itself, so the replica's own tracking shows. A replica fitted to the five corners, and one whose drop follows the supply, came no closer within the bench's reach, as the note on the match over corners records. The match at n rows on is U·(32n + 243)/(32n + b), with U the unit match and b the DCR base's conductance in DCR fins (158 at ff_m40c to 394 at ss_125c, against the shunt base's 243 units), so at ss_125c no level of vg brings rows 11 to 27 within ±4.9 %. A margin needs a DCR base and a shunt base that track each other.

## 5 Start

The start deck ramps VDD from zero in 1 µs with the line inverters on it and raises en through a kit buffer as VDD reaches its level, the earliest the logic can raise it, with every row of the shunt on. The settling time runs from en's mid-point to the last time vg leaves 1 mV of the operating point of section 4, and the row ssa_settle judges it against the logic's wait with a quarter of the wait to spare. The table gives the figures of the same runs, without ff_m40c, whose start figures were not recorded.

| Corner | Settling (µs) | Share of the 3.28 µs wait | vg at the end less V0 (mV) |
|---|---|---|---|
| tt_25c | 0.53 | 0.16 | −0.52 |
| ss_m40c | 1.67 | 0.51 | −0.61 |
| ss_125c | 0.92 | 0.28 | −0.35 |
| ff_125c | 0.03 | 0.01 | +0.04 |

The wait of 1024 cycles holds at every corner. The last column is the fast pair's level against the slow pair's, which the trim loop removes in milliseconds.

## 6 Supply sensitivity

The Kavrel datasheet gives the DCO's sensitivity to supply ripple with this SSA driving the shunt (supply bench, section 5) and the slow supply change that the loop follows with its code (model bench, section 4).

## 7 Noise

The SSA's output noise reaches VRING through the shunt, and the model bench includes it in its random-jitter estimate from .noise of the DCR, shunt and SSA on VRING (Kavrel datasheet, section 5).
