# Closed-loop start error: the moved edge changed the time grid

## 1 What was seen

The standalone run at ss_m40c (schematic, band 3, code 2939) locked but was refused because its first compared edge led the divided edge by 18.934 ps, outside the 20 ± 1 ps rule. The closed run replays the last held pass up to one reference edge, which is moved to 20 ps ahead of a divided edge of that pass. The recorded runs compare with their plan as follows.

| Run | Moved edge (ps) | Reference crossing vs plan (ps) | Divided edge vs held pass (ps) | Start error (ps) |
|---|---|---|---|---|
| ss_m40c | −482 | +0.055 | −1.011 | 18.934 |
| tt_25c | −692 | +0.011 | −0.694 | 19.295 |
| tt_25c, earlier run | −688 | +0.031 | −0.593 | 19.376 |
| ss_125c | −673 | −0.005 | −0.019 | 19.986 |
| ss_125c, earlier run | −675 | −0.005 | −0.004 | 19.991 |

The reference lands where it was placed, and the error is in the divided edge. At ss_m40c the divided periods ahead of the moved edge were 3200.03, 3199.45, 3199.48, 3199.75 and 3200.21 ps, and the period that ended on it was 3198.43 ps. The lines and the code were static up to the release in that run, and the closed run's logic holds the same reset levels as the pass.

## 2 Cause

The closed run differs from the pass from the fall of the edge before the moved one (at ss_m40c it fell at 21.06 ns instead of 21.30 ns), and every corner of a PWL source is a breakpoint where ngspice restarts its step at a fraction of a picosecond. The time grid after it differs from the pass's, and the ring's phase under 4 ps trapezoidal steps depends on that grid. The PFD's load on the divided clock plays no part.

Short held decks at ss_m40c (schematic, code 2939, 3.35 ns, one thread) show this. Deck A has the usual first reference edge at 0.5 ns. Deck B adds an edge 21 ps ahead of the first divided edge, with the fall before it moved from 2.10 ns to 1.86 ns as in a closed run. Deck C is deck A with a PWL source on a separate 1 kΩ node, with the same corners as deck B's reference.

| Decks | Reference source | Ring phase after the moved fall (fs) | Divided edge (fs) |
|---|---|---|---|
| B against A | PWL | +240 to +400 | +610 |
| C against A | PWL | +230 to +270 | +467 |
| B against A | B source, pwl of time | +0.1 | +1.9 |

A source that reaches no block moves the divided edge almost as much as the moved reference does. Once the reference sets no breakpoints, the moved edge moves the divided edge by 2 fs.

## 3 Fix

The deck's reference is now a B source whose value is the same piecewise-linear function of time. It sets no breakpoints, so the closed run keeps the pass's time grid up to the moved edge's own ramp. The reset source keeps its PWL, because its corners come after the first compared edge. The release edge is placed as before.

The ff_m40c held deck with this source and the spare loads of the note on bare outputs ran to 3.2 ns (48 s CPU). At tt_25c (band 1, code 7026, 3 ns) the ring's edges moved by up to 155 fs against the PWL source, which is −29 ppm over 1 to 3 ns and −177 and −107 ppm in its two 1.2 ns windows. That is the grid's own scatter, which a moved breakpoint causes as well, and it will move the held windows of a whole run by a few tens of ppm, below the 200 ppm preset tolerance.

Deck A took 37.4 s CPU with the PWL source and 39.9 s with the B source, both at a load of 3.9. The reference's ramp now falls between time points. The buffered crossing came 25.39 ps after the source edge at 0.5 ns and 24.97 ps after the moved edge, where the PWL source gave 24.91 and 24.93 ps. The start error can therefore still move by about 0.4 ps with the grid. This is within the rule, but it is the remaining error of the placement. Whether a closed run at each corner now starts within 20 ± 1 ps needs whole loop runs, which were not made.
