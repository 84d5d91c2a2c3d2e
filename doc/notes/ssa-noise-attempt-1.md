# SSA output noise, attempt 1: low-impedance divider and a wide OTA

## 1 What was tried

The noise on vg was split by device with .noise of the model bench's network deck (DCR, shunt and SSA at the 5 GHz code, ring as its small-signal load) at ss_125c on the schematic. The table gives the shares at 1 MHz before the change, when vg carried 124 nV/√Hz and VRING 33 nV/√Hz.

| Source | Share on vg (nV/√Hz) |
|---|---|
| Rf, Rg (201.5 kΩ and 200 kΩ), each | 70 |
| OTA input pair, each device | 37 |
| OTA mirror, each device | 34 to 39 |
| Output pass gate | 8 |

The loop's error transfer weights VRING noise most from 5 to 40 MHz, and 57 % of the jitter from a flat spectrum lies above 10 MHz. A low-pass on vg that keeps the gain within ±3 % up to 10 MHz must have its corner above 40 MHz (first order) or 20 MHz (second order), and it then removes only 6 to 14 % of the jitter. The noise was therefore lowered at its sources:

- Rf and Rg went to 3.06 kΩ and 3 kΩ, which puts 8.5 nV/√Hz each on vg at ss_125c.
- The OTA tail went from 4 to 110 µA (tt_25c), with the input pair at 64 fins and l = 40 nm and the mirror at 24 slvt fins. The output stage went to 140 µA with a 48-fin slvt device, so that it drives the 6 kΩ divider with a second-stage gain near 7.
- The tail and output sources now mirror 50 times the reference current. Their gates take pbias through 2 MΩ and 2 pF to vdd, because the reference's own noise, multiplied by the mirror, otherwise reached 50 nV/√Hz on vg (first trial, same deck).
- Cc went to 300 fF and Rz to 1 kΩ. The output pass gate went to 16 fins.
- Rf was trimmed to 3.06 kΩ so that the gain at 1 MHz lies between 1.98 and 2.01 over the corners.

## 2 Figures

The table gives the model bench (`signoff sim signoff/kavrel.toml model`, schematic) before and after the change.

| Figure | ss_125c before | ss_125c after | tt_25c before | tt_25c after |
|---|---|---|---|---|
| rj_ps | 13.28 | 2.83 | 11.62 | 2.20 |
| rj_vring_ps | 13.24 | 2.65 | 11.60 | 2.11 |
| ripple_jitter_ps | 1.88 | 3.53 | 1.46 | 0.45 |
| ripple_ratio | 0.027 | 0.051 | 0.019 | 0.006 |
| vring_transfer_on at 1 MHz | 0.0131 | 0.0253 | 0.0156 | 0.0084 |

The network deck gave 22.7 nV/√Hz on vg and 6.6 nV/√Hz on VRING at 1 MHz at ss_125c. The SSA then drew 311 µA at tt_25c and 498 µA at ff_125c (SSA alone, operating point).

## 3 Cause of the remaining fault

The VRING transfer at 1 MHz doubled at ss_125c. The SSA alone sat 1.7 mV higher on vg at ss_125c and 1.2 mV higher at ff_125c than before, while hold sat 13 mV lower. The wide input pair draws about 35 pA of gate leakage at ss_125c, which raised p by 7 mV through the 200 MΩ of Rh. The replica loop cancels that with hold, and its comparator's finite gain leaves about a quarter of the offset on vg. The shunt units work in weak inversion, so 1.7 mV raises their g_m by about 4 % and moves the match by the same amount. The supply testbench for this version was stopped before it finished, and attempt 2 lowers Rh.
