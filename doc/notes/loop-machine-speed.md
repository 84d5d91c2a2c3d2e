# Machine speed: the landed loop bench at tt_25c

## 1 What was seen

The landed loop bench (commit d901d9b, schematic, logic co-simulated, one ngspice thread) was run whole at tt_25c on a shared eight-core machine, as `python3 bench/loop.py --corner tt_25c`. The one-minute load from `uptime` was 0.7 to 6.6 during its fit and 4.1 to 7.9 (mean 6.2) during its held passes and closed run, with other simulations running beside it.

| Part | CPU (min) | Detail |
|---|---|---|
| Fit | 9.0 | DC estimate and the TDC sweep at 4 ps |
| Held passes | 18.2 | codes 7030 (+6218 ppm), 6917 (+238 ppm) and 6913 (+70 ppm), 58.7 s a held cycle |
| Closed run | 62.5 | the last pass replayed, then 70 closed cycles at 48.6 s each |
| Whole bench | 89.7 | 90.5 minutes of wall time |

Its figures repeat those of the sign-off run of 1f12fdc to the last digit printed: lock in 20 cycles, hold 0.468 LSB, code agreement 0.952 LSB, start error 19.99 ps, model error 8.40 %, 3.133 mW.

## 2 Speed

This machine takes 48.6 s of CPU for a closed reference cycle of the landed deck at tt_25c, at a load near 6. The closed-loop bench document records 24 to 31 s on one machine of this kind and 35 to 45 s on another, so this one is the slowest yet, about 1.1 to 1.4 times the slower one. Every CPU figure of the loop bench measured here should be scaled by that ratio before it is compared with a record from another machine, and the load given beside it.
