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

p is the one slow node of normal running. A transient that starts from the operating point gets it right. A deck that measures the ripple response presets p with .ic at the level of the SSA's own operating point at nominal VDD, moved by the supply step, because p holds its charge on C1 from vdd. At the hand-over from the fast to the slow pair, vg moves by up to 0.9 mV (start runs, section 5) and then returns to its operating point at the trim loop's rate, in milliseconds.

## 4 Performance

The figures below come from the ssa bench in the `.ci/run` of b72d145 (schematic). The bench drives vg into the shunt array with every row on below the given row and VRING held 0.2 V below VDD, and holds a DCR at the same code and drop on its own VRING source. The gain is vg over VDD, and the match is the ratio of the shunt's current to the DCR's at 1 MHz, which is A·g_m,sh·R_dcr. The unit match is the same ratio for one shunt unit and one DCR column fin, as the blocks size them.

| Corner | V0 (V) | p (V) | Gain at 1 kHz, 1 MHz, 10 MHz | Worst gain error | Match at rows 11, 19, 27 | Unit match | Supply current (µA) | Power (µW) |
|---|---|---|---|---|---|---|---|---|
| tt_25c | 0.4033 | 0.2005 | 1.985, 2.006, 2.003 | −0.75 % | 0.990, 0.996, 0.998 | 1.006 | 269 | 188 |
| ss_m40c | 0.4060 | 0.2018 | 1.988, 2.005, 1.999 | −0.62 % | 1.013, 1.020, 1.024 | 1.034 | 195 | 130 |
| ss_125c | 0.3676 | 0.1823 | 1.982, 1.995, 1.988 | −0.88 % | 0.963, 1.021, 1.053 | 1.168 | 250 | 166 |
| ff_m40c | 0.4871 | 0.2423 | 1.992, 2.005, 2.003 | −0.42 % | 0.992, 0.954, 0.935 | 0.883 | 343 | 252 |
| ff_125c | 0.4148 | 0.2061 | 1.981, 2.007, 2.005 | −0.95 % | 0.960, 0.963, 0.964 | 0.968 | 400 | 294 |

The gain stays within 1 % of 2 from 1 kHz to 10 MHz at every corner, and its largest error is the trim loop's at 1 kHz. The block holds 69 transistors.

The match misses ±5 % at ff_m40c (row 27, −6.5 %) and ss_125c (row 27, +5.3 %), against the specification's requirement of ±5 % at each lock code and corner. At the supply bench's 5 GHz codes it reads 0.990 to 1.033 (Kavrel datasheet, section 5). The match at n rows on is U·(32n + 183)/(32n + b), with U the unit match and b the DCR base's conductance in DCR fins, against the shunt base's 183 units. So the match moves across the rows where the bases differ, and a margin needs a DCR base and a shunt base that track each other (note on the SSA match over corners).

## 5 Start

The start deck ramps VDD from zero in 1 µs with the line inverters on it and raises en through a kit buffer as VDD reaches its level, the earliest the logic can raise it, with every row of the shunt on. The settling time runs from en's mid-point to the last time vg leaves 1 mV of the operating point of section 4, and the row ssa_settle judges it against the logic's wait with a quarter of the wait to spare. The table gives the figures of the same runs.

| Corner | Settling (µs) | Share of the 3.28 µs wait | vg at the end less V0 (mV) |
|---|---|---|---|
| tt_25c | 0.59 | 0.18 | −0.49 |
| ss_m40c | 1.32 | 0.40 | −0.37 |
| ss_125c | 0.65 | 0.20 | −0.23 |
| ff_m40c | 0.87 | 0.26 | −0.86 |
| ff_125c | 0.54 | 0.17 | +0.61 |

The wait of 1024 cycles holds at every corner. The last column is the fast pair's level against the slow pair's, which the trim loop removes in milliseconds.

## 6 Supply sensitivity

The Kavrel datasheet gives the DCO's sensitivity to supply ripple with this SSA driving the shunt (supply bench, section 5) and the slow supply change that the loop follows with its code (model bench, section 4).

## 7 Noise

The SSA's output noise reaches VRING through the shunt, and the model bench includes it in its random-jitter estimate from .noise of the DCR, shunt and SSA on VRING (Kavrel datasheet, section 5).
