# SSA, supply-sensing amplifier

## 1 Design

The SSA drives the gates of the shunt array with vg = V0 + 2·ΔVDD. The supply reaches the non-inverting input p of a two-stage Miller OTA through a 2 pF capacitor, and the OTA closes its loop through Rf and Rg, so the ripple gain is the resistor ratio 1 + Rf/Rg. Rf is 3.1 kΩ against 3 kΩ to make up the OTA's own loss at 1 MHz. Nothing in the ripple path depends on a bias current, so the gain holds over corners.

The shunt passes about 0.28 of the noise on vg to VRING, and the ring turns VRING into frequency at about 29 GHz/V, so the SSA's output noise sets most of the random jitter. The divider therefore uses 3 kΩ resistors, and the OTA runs its input pair at 110 µA (tt_25c) with 32 fins a side. The output stage carries 140 µA, of which the divider takes about 55 µA. The tail and output current sources mirror 50 times the reference current, so their gates take pbias through a 2 MΩ, 2 pF low-pass to vdd, which keeps the reference's own noise off vg.

The DC level V0 is set by a replica loop below a few kilohertz. The loop drives the node hold, which sets p through two 400 MΩ resistors (Rh1, Rh2), and vg then settles at V0, 2 to 7 mV above hold. The gate leakage of the input pair flows through these resistors and raises p, and the replica loop leaves about a quarter of that offset on vg. The pair is therefore kept to 32 fins at l = 20 nm, where the offset it leaves on vg stays under 1 mV at every corner. The replica compares the transconductance of fifteen shunt units (nmos_rvt, l = 80 nm, the shunt array's own unit) with the supply transconductance of four DCR row fins (pmos_rvt, l = 220 nm, gate at ground, source at VDD) in parallel with a 13.3 kΩ resistor. It works by finite differences over a step δ = 2·Iq·Rq, 35 mV at tt_25c, taken from copies of the bias current:

- Side x holds the DCR fins with their drain δ lower than on side y and their gate at 0 V, while the fins on side y have their gate at δ. The difference of the two currents is δ·(g_ds + g_m + 1/R), the current that a supply step of δ adds to the DCR.
- The shunt fins on side x have their gate at vg + δ/2 and those on side y at vg − δ/2, so the difference of their currents is δ·g_m at vg.
- Two PMOS cascodes with gates δ apart hold the drains, and an NMOS mirror compares the two cascode currents on hold. hold rises while the DCR side wins.

At balance the fifteen units carry the supply transconductance of about 7.5 DCR fins, four fins and the resistor, so each unit has half the g_m of a DCR fin. The array places one unit beside every DCR fin, and the SSA's gain of 2 completes the match. The resistor gives the replica the DCR's base resistor in the proportion of a DCR with 8 rows on, because the base resistor does not follow the PMOS rows over corners. The cascode gates sit at 0.3·VDD, which puts the replica drop at 0.14 to 0.24 V over corners, close to the drop of the lock codes.

When en is low, an NMOS pass gate opens and a pull-down holds vg at ground, so the shunt carries no current. The replica loop runs on the internal output vgi and keeps V0, so the enable can be toggled without a new settling of the loop.

## 2 Ports

The table lists the ports in subcircuit order. They are unchanged from the first SSA.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 0.70 V, the supply that is sensed |
| vg | output | Shunt gate drive, V0 + 2·ΔVDD |
| en | input | Shunt enable from a BUFx2, active high |
| vss | supply | Ground |

## 3 Slow nodes and start

Three nodes are slow. From 85 mV below its level, vg settles within 2 mV in about 0.23 ms at tt_25c, set by the replica loop through hold and p. The gate line pbf of the large current sources follows pbias with a time constant near 4 µs. A transient must start these nodes where the circuit holds them. A deck that starts from its operating point gets them there, also with .ic on ring nodes, since the replica does not depend on the ring. A deck that skips the operating point (uic) must preset all three with .ic, using the levels of section 5.

| Node | Capacitor | Preset |
|---|---|---|
| xssa.hold | 2 pF to ground | The level from an operating point of the SSA at the same VDD |
| xssa.p | 2 pF to vdd | The level from the same operating point, plus the supply change if VDD differs from it |
| xssa.pbf | 2 pF to vdd | The level from the same operating point |

The supply testbench runs an operating point of the SSA alone at nominal VDD and presets hold and p in its ±1 % runs, so it measures the ripple response and not the loop's DC correction. pbf then comes from the run's own operating point. Note that at a few codes the operating point with both nodes forced does not converge. The testbench then presets p alone, because through 400 MΩ hold moves p by under 1 µV in a run.

## 4 Performance

The figures below come from the schematic at tt_25c, in the model bench's network deck: DCR, shunt and SSA at the 5 GHz code (7015) with the ring as its small-signal load at a VRING of 0.519 V. The gain is the small-signal gain from VDD to vg, and the supply current is that of the SSA alone.

| Quantity | Value |
|---|---|
| V0 at VDD 0.70 V | 0.336 V |
| Gain at 10 kHz, 100 kHz | 1.81, 2.017 |
| Gain at 1 MHz, 10 MHz | 2.009, 2.002 |
| −3 dB frequency of vg/VDD | 190 MHz |
| Output noise on vg at 1 MHz, 10 MHz | 18.1, 16.9 nV/√Hz |
| Supply current | 311 µA (218 µW) |
| Transistors | 29 |

## 5 Corners

The table gives the same deck at each corner. tt_25c and ss_125c use that corner's own code and ring load from the model bench. The other three corners use the ss_125c deck's code (5009) and ring load with their own models, VDD, temperature and passives, which changes the SSA's gain by under 0.1 %. The hold column is the operating point of the SSA alone at the corner's VDD, as the supply testbench takes it, and is the value to preset.

| Corner | V0 (V) | hold (V) | Gain at 100 kHz | Gain at 1 MHz | Gain at 10 MHz | Supply current (µA) |
|---|---|---|---|---|---|---|
| tt_25c | 0.336 | 0.331 | 2.017 | 2.009 | 2.002 | 311 |
| ss_m40c | 0.359 | 0.354 | 2.032 | 2.012 | 2.005 | 209 |
| ss_125c | 0.313 | 0.304 | 1.982 | 1.976 | 1.968 | 333 |
| ff_m40c | 0.352 | 0.347 | 2.015 | 2.013 | 2.005 | 320 |
| ff_125c | 0.304 | 0.297 | 1.987 | 1.986 | 1.981 | 498 |

The gain stays within 1.6 % of 2 from 100 kHz to 10 MHz at every corner, and vg/VDD shows no peaking up to its −3 dB frequency of 120 MHz (ss_125c) to 270 MHz (ff_m40c). Below about 10 kHz the replica loop takes over and the gain falls.

## 6 Noise

The table gives the output noise from .noise of the same decks. The VRING column is the noise of the whole network with the shunt on, of which the SSA is most.

| Corner | vg at 1 MHz (nV/√Hz) | vg at 10 MHz (nV/√Hz) | VRING at 1 MHz (nV/√Hz) |
|---|---|---|---|
| tt_25c | 18.1 | 16.9 | 5.4 |
| ss_m40c | 17.3 | 15.9 | 6.1 |
| ss_125c | 24.9 | 22.6 | 7.1 |
| ff_m40c | 14.1 | 13.3 | 5.9 |
| ff_125c | 19.8 | 18.7 | 7.3 |

At ss_125c the shares on vg at 1 MHz are 10 to 11 nV/√Hz for each mirror device and each input device, 8.5 to 8.7 nV/√Hz for each of Rf and Rg and 4.2 nV/√Hz for the output pass gate. The model bench gives the random jitter that follows in the table below (`signoff sim signoff/kavrel.toml model`, schematic).

| Corner | rj_ps | rj_vring_ps | ripple_jitter_ps | ripple_ratio |
|---|---|---|---|---|
| tt_25c | 2.28 | 2.20 | 0.51 | 0.006 |
| ss_125c | 2.91 | 2.73 | 2.39 | 0.035 |

The model bench was not run at ss_m40c, ff_m40c or ff_125c with this SSA.

## 7 Supply sensitivity

The supply testbench measures the DCO's frequency change per supply change with this SSA driving the shunt, at the 5 GHz code and at the first and last codes of its row (`signoff sim signoff/kavrel.toml supply`, schematic). The table gives the worst of the three against the specification's 0.15 %/%, with the match A·g_m,sh·R_dcr and the SSA's gain from VDD to vg at the 5 GHz code. The shunt datasheet (section 4) gives the full figures.

| Corner | Band, code | Worst sensitivity (%/%) | Match at code | SSA gain |
|---|---|---|---|---|
| tt_25c | 1, 7063 | 0.013 | 0.986 | 2.007 |
| ss_m40c | 3, 3045 | 0.054 | 1.003 | 2.011 |
| ss_125c | 3, 5060 | 0.083 | 1.036 | 1.980 |
| ff_m40c | 0, 2848 | 0.107 | 1.028 | 2.009 |
| ff_125c | 0, 5103 | 0.034 | 0.970 | 1.985 |

With the SSA's replica units left at l = 20 nm instead of the array's 80 nm, the match falls to 0.29 and the testbench reads 1.590 %/% at tt_25c, so the row catches a replica that no longer follows the array.
