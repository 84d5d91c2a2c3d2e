# Loop filter: a held integrator runs away from a frequency step

The loop filter held its integrator whenever the TDC was saturated once the loop had acquired, and a preset start loaded it as acquired. A frequency error larger than the proportional path's saturated reach then could not be removed. In the edge-by-edge model (linear DCO at the tt_25c gain of 0.536 MHz a fine code, 300 MHz VRING pole, gains on the register grid, modulator on) a preset 1500 ppm fast saturated the TDC within 2 to 4 cycles and the edge ran off at 3.39, 2.64 and 1.22 ps a cycle at LSB of 2, 3 and 4.75 ps, with the code frozen. A 1 % supply step in lock at 0.15 %/% did the same at the loop gains of ff_m40c (1.83 ps, 1.64 times the design's) and ss_125c (4.75 ps, 0.63 times): the edge reached 690 ps after 260 cycles and kept going.

The cause is the hold rule itself. At 3 ps, kp times 3.5 LSB is 6.1 fine codes, about 660 ppm, so any step beyond that leaves a standing frequency error that only the integrator can take out.

The fix is a persistence rule. A saturated error reaches the integrator from the eighth consecutive saturated cycle of one sign, and an unsaturated error always does. There is no acquired state. The persistence of 8 was chosen from model runs of 1 to 12 cycles, which the logic datasheet tabulates in section 2. With it, ±20 ps starts lock in 28, 10 and 7 cycles at LSB of 2, 3 and 4.75 ps, and in at most 37 cycles at 2 ps with the preset up to 300 ppm off. A preset 1500 ppm off returns within ±1 LSB after 211, 101 and 40 cycles, and the 1 % supply step after 97 to 102 cycles at the ff_m40c gains (65.9 ps peak) and 110 cycles at the ss_125c gains (74.8 ps peak). In the logic testbench under Icarus the RTL gave the model's codes bit for bit in the ±20 ps starts and in the 1500 ppm and supply-step cases at both corners' gains. A large frequency error still takes 40 to 210 cycles at these gains, so the 40-cycle lock rows need a preset within about 300 ppm of the settled deck.
