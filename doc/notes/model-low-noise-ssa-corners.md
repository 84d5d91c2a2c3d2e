# Model bench: the low-noise SSA at the five corners

The model bench was run on the low-noise SSA (3 kΩ divider, 110 µA OTA) at every corner with `signoff sim signoff/kavrel.toml model --corner C` (schematic blocks, model), two corners at a time on an eight-core machine at a load of 6 to 8. Before the lock estimate the bench took 268 s of CPU at tt_25c (load 1 to 7). Each run started from the lock estimate of bench/estimate.py. The table gives the figures of its rows.

| Figure | tt_25c | ss_m40c | ss_125c | ff_m40c | ff_125c |
|---|---|---|---|---|---|
| Lock band, 5 GHz code | 1, 7030 | 3, 3016 | 3, 5036 | 0, 2830 | 0, 5093 |
| Bandwidth, least and most (MHz) | 18.59, 19.14 | 18.09, 19.17 | 18.56, 19.11 | 18.41, 19.34 | 18.27, 19.41 |
| Phase margin, least (deg) | 57.3 | 57.5 | 57.6 | 57.2 | 57.4 |
| Failed cold starts | 0 | 0 | 0 | 0 | 0 |
| Random jitter (ps) | 2.28 | 2.72 | 2.92 | 1.89 | 1.97 |
| of it VRING (ps) | 2.20 | 2.58 | 2.75 | 1.82 | 1.87 |
| of it ring (ps) | 0.52 | 0.76 | 0.82 | 0.48 | 0.54 |
| of it TDC quantization (ps) | 0.35 | 0.42 | 0.56 | 0.21 | 0.29 |
| of it DSM quantization (ps) | 0.016 | 0.032 | 0.016 | 0.041 | 0.019 |
| Ripple jitter (ps) | 0.49 | 1.27 | 2.40 | 2.90 | 1.18 |
| Ripple ratio | 0.0062 | 0.013 | 0.034 | 0.038 | 0.019 |
| CPU (s) | 182 | 237 | 208 | 187 | 167 |

Every row is met at every corner. The two cold starts that attempt 3 of the SSA noise notes saw at ss_125c ran on the logic before its calibration fixes, and no cold start fails with the present logic. The VRING path still gives most of the random jitter, as the SSA noise notes describe.

The planted fault ssa_input_cap_to_vss applies to the new SSA. On a patched copy at ss_125c the bench gave a ripple ratio of 1.01 (its row allows 0.333) and 70.9 ps of ripple jitter, against 0.034 and 2.40 ps unpatched, so the row catches it.
