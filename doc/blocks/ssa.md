# SSA, supply-sensing amplifier

## 1 Design

The SSA drives the gates of the shunt array with vg = V0 + 2·ΔVDD. The supply reaches the non-inverting input p of a two-stage Miller OTA through a 2 pF capacitor, and the OTA closes its loop through Rf and Rg, so the ripple gain is the resistor ratio 1 + Rf/Rg. Rf is 201.5 kΩ against 200 kΩ to make up the OTA's own loss at 1 MHz. Nothing in the ripple path depends on a bias current, so the gain holds over corners.

The DC level V0 is set by a replica loop below a few kilohertz. The loop drives the node hold, which sets p through two 400 MΩ resistors, and vg then settles at V0 = hold. The replica compares the transconductance of fifteen shunt units (nmos_rvt, l = 80 nm, the shunt array's own unit) with the supply transconductance of four DCR row fins (pmos_rvt, l = 220 nm, gate at ground, source at VDD) in parallel with a 13.3 kΩ resistor. It works by finite differences over a step δ = 2·Iq·Rq, 35 mV at tt_25c, taken from copies of the bias current:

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

Two nodes hold the loop's state. From 85 mV below its level, vg settles within 2 mV in 0.23 ms at tt_25c. A transient must start them where the loop holds them. A deck that starts from its operating point gets them there, also with .ic on ring nodes, since the replica does not depend on the ring. A deck that skips the operating point (uic) must preset both with .ic, using the levels of section 5.

| Node | Capacitor | Preset |
|---|---|---|
| xssa.hold | 2 pF to ground | The level from an operating point of the SSA at the same VDD |
| xssa.p | 2 pF to vdd | hold/2, plus the supply change if VDD differs from that operating point |

The supply testbench runs an operating point of the SSA alone at nominal VDD and presets both nodes in its ±1 % runs, so it measures the ripple response and not the loop's DC correction. Note that at a few codes the operating point with both nodes forced does not converge. The testbench then presets p alone, because through 400 MΩ hold moves p by less than 1 µV in a run.

## 4 Performance

The figures below come from the schematic at tt_25c, with the shunt array and DCR at the 5 GHz code as load and VRING held at 0.52 V. The gain is the small-signal gain from VDD to vg.

| Quantity | Value |
|---|---|
| V0 at VDD 0.70 V | 0.336 V |
| Gain at 10 kHz, 100 kHz | 1.86, 2.009 |
| Gain at 1 MHz, 10 MHz | 2.002, 1.984 |
| Supply current | 76 µA (54 µW) |
| Transistors | 29 |

## 5 Corners

The table gives the same testbench at each corner, at the corner's own VDD and lock code. The hold column is the operating point of the SSA alone at the corner's VDD, as the supply testbench takes it, and is the value to preset.

| Corner | V0 (V) | hold (V) | Gain at 1 MHz | Gain at 10 MHz | Supply current (µA) |
|---|---|---|---|---|---|
| tt_25c | 0.336 | 0.334 | 2.002 | 1.984 | 76 |
| ss_m40c | 0.359 | 0.357 | 2.004 | 1.978 | 52 |
| ss_125c | 0.313 | 0.311 | 1.985 | 1.953 | 67 |
| ff_m40c | 0.352 | 0.351 | 2.005 | 1.992 | 103 |
| ff_125c | 0.305 | 0.304 | 1.991 | 1.979 | 117 |

The gain stays within 2.4 % of 2 from 100 kHz to 10 MHz at every corner. Below about 10 kHz the replica loop takes over and the gain falls to under 0.12 at 100 Hz.
