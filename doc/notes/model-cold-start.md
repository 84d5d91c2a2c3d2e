# Model bench: cold starts

The model bench runs a cold start at every N from 10 to 16 with the logic under Icarus, closed around the edge-by-edge plant of the logic bench. The plant takes the corner's own band curves (the ring at a held VRING and the DC network of DCR, shunt and SSA, at every row's first code), the TDC's mean LSB and its thresholds from the Vernier line. At ss_m40c, ff_m40c and ff_125c every cold start locks. At ss_125c three of the seven fail (schematic blocks, model), as the table below shows.

| N | Band holding the target | What was seen |
|---|---|---|
| 16 | none | cal_fail in band search (step 1) |
| 15 | 3 | cal_fail in normalisation (step 4), target near code 3840 |
| 14 | 3 | cal_fail in normalisation (step 4), target near code 2780 |
| 10 to 13 | 2, 3 | lock, with normalisation gain errors of +5.1 to +7.5 % against the harness's 8 % |

For N = 16 the cause is the band search's code ceiling of 720 coarse codes (code 5764). At ss_125c band 3 runs at 5.19 GHz there, 1.038 times the target, and the band search needs 68/64 (1.0625). The 5 GHz code sits at about 5000 in band 3 (VRING 0.465 V), so a ceiling about 450 codes higher (near code 6220), or a band 3 about 2.5 % faster at code 5764, would let the search take band 3. The DCO design's own ceiling, the highest code that keeps a 0.15 V drop, is code 8191 in band 3 at ss_125c (a drop of about 0.17 V there), so the logic's fixed ceiling is the tighter limit.

The cause of the two normalisation failures was not found in this run. An earlier run, whose ring levels were read over one period less, failed at N = 10 and 15 instead of 14 and 15, so normalisation is marginal at this corner rather than wrong at one code. The loop gains there are the lowest of the five corners (0.04 to 0.06 LSB a fine code, with the TDC's 4.9 ps LSB), and the passing cases already sit near the harness's 8 % limit on the gain error, so the gain measurement may see too few crossings of the TDC's centre in its window. The logic's cases log in the bench's cold_start folder holds the failing runs.

At tt_25c the final run failed one cold start, N = 13, with cal_fail while closing the loop at its safe gain (step 3), although two earlier runs at tt_25c, whose band edges differed from it by up to 0.5 %, locked at every N with gain errors under 4 %. The closing step is therefore also marginal, and a fixed-seed run can pass or fail on a plant that moves by less than a bench's own repeatability.

## Fix

The band ceiling of band 3 was raised to coarse 1023 from the dco bench's drop at ss_125c, the closing step now waits 256 cycles before normalisation, the gain measurement runs 4096 cycles, and the code-search nudge repeats every 512 cycles within two columns of the code found (doc/notes/logic-band-ceiling.md, logic-norm-held-integrator.md and logic-close-align-nudge.md). With that logic the model bench's cold starts lock at every N at all five corners (`signoff sim`, schematic blocks, model), with normalisation gain errors of -1.1 to +4.5 %.
