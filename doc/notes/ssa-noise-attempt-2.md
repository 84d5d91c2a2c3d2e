# SSA output noise, attempt 2: Rh lowered against the input gate leakage

## 1 What was tried

Attempt 1 lowered the noise on vg about five times but moved vg by up to 1.7 mV at the hot corners, because the wide input pair's gate leakage raised p through the 200 MΩ of Rh. Rh1 and Rh2 went from 400 MΩ to 100 MΩ each, and C1 from 2 pF to 8 pF, which keeps the replica loop's corner at 400 Hz. The rest of attempt 1 is unchanged.

The SSA alone (operating point, schematic) then sits within 0.6 mV of the former SSA's vg at every corner, against 1.7 mV in attempt 1. The table gives the shift of vg from the former SSA.

| Corner | Attempt 1 (mV) | Attempt 2 (mV) |
|---|---|---|
| tt_25c | +0.47 | +0.18 |
| ss_m40c | +0.25 | +0.11 |
| ss_125c | +1.74 | +0.53 |
| ff_m40c | +0.23 | +0.13 |
| ff_125c | +1.17 | +0.39 |

## 2 Figures

The model bench (`signoff sim signoff/kavrel.toml model`, schematic) gave the figures below, against the specification's 5 ps (stretch 4 ps) of random jitter and 8 ps (stretch 5 ps) of ripple jitter.

| Figure | ss_125c | tt_25c |
|---|---|---|
| rj_ps | 2.77 | 2.19 |
| rj_vring_ps | 2.59 | 2.10 |
| rj_ring_ps | 0.82 | 0.51 |
| ripple_jitter_ps | 2.07 | 0.81 |
| ripple_ratio | 0.030 | 0.010 |
| vring_transfer_on at 1 MHz | 0.0142 | 0.0113 |

The supply testbench (`signoff sim signoff/kavrel.toml supply`, schematic) met its row at ss_125c with 0.071 %/% (band 3, code 5047, worst of the code and its row's ends), against 0.044 %/% with the former SSA. The match A·g_m,sh·R_dcr was 1.025 against 1.012, and the SSA's gain in the ±1 % runs 1.982. At ff_m40c the testbench stopped in its settled code search, because the transient of band 0, code 4095 wrote its last time point twice (9.7765 ns) and the reader refused the record as not strictly increasing. This comes from the simulator's output and its reader, not from a failing circuit, but the row was not measured at ff_m40c.

## 3 Result

Random jitter meets the specification's 5 ps and its 4 ps stretch at both corners run, and the supply row is met at ss_125c. This version was not committed. C1 and Rh are the lines that the planted fault ssa_input_cap_to_vss patches, and with their new values the patch no longer applies, so the fault could not run. Attempt 3 keeps C1 and Rh as they were and lowers the leakage at its source instead.
