# Model bench: DCO curve from the ring at a held VRING

The model bench needs the band, code, VRING and gain of the DCO at the lock code of every N, and all four band curves for the cold starts. The shared settled search (lock_code in bench/settle.py) found the 5 GHz code at tt_25c in 730 s of CPU, on an eight-core machine at a load of 5 to 7 (band 1, code 7057, 4.99994 GHz, 0.276 MHz a fine code, VRING 0.5197 V). That one call is twice the model bench's budget of 6 CPU-minutes a corner, and the bench needs seven such points.

The bench therefore builds the curves from two kinds of short runs. The ring with its product load (two phase_mux inputs and one acbuf a phase) runs with VRING held by a source, which removes the DCR and SSA settling, so a level is read after 0.15 ns and two periods. Every band is run at its ceiling (VRING at VDD less 0.15 V) and 60 mV below, which picks the lock band as the slowest band whose ceiling clears 5 GHz by the band margin, and the lock band is run again at five levels about 5 GHz, one of them with VDD raised 1 %. DC sweeps of the DCR, shunt and SSA at every row's first code give the current they deliver into VRING, and VRING settles where that equals the ring's current. With `--settled-check` the curve's code is checked by the settled reading of bench/settle.py (settled_frequency) and moved by the curve's gain until it is within 300 ppm, and the point is refused beyond 1000 ppm. Each reading takes 75 to 120 s of CPU, so the sign-off run leaves the check out and works at the curve's code, whose VRING and gain the noise and ripple decks use consistently.

The table compares the two at tt_25c (schematic, fine bank of 15 with column shunt units).

| Figure | Held VRING and network | lock_code |
|---|---|---|
| Band | 1 | 1 |
| Code | 6992, settled 7054 (−154 ppm) | 7057 (−13 ppm) |
| VRING (V) | 0.5194 | 0.5197 |
| k_dco (MHz a fine code) | 0.277 | 0.276 |
| CPU (s) | 125 for the curves, 169 for two settled readings (`--settled-check`) | 730 |

The curve's first code is about 35 to 60 codes (0.2 to 0.3 % of frequency) low at tt_25c and ss_125c. At tt_25c about 0.2 % of it is the ring, which runs faster with VRING held than in the whole DCO deck at the same mean VRING, where VRING carries the ring's ripple, and the rest is the DC network, which puts VRING 0.3 mV above the deck's mean at the same code. One correction by the curve's gain removes it. The gain agrees with lock_code within 0.5 %, and the dco bench's unsettled pair of runs (0.559 MHz a fine code at tt_25c, before the fine bank of 15) was twice too high.
