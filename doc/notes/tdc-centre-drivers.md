# TDC centre offset from the drivers of ref and div

## 1 What was seen

The block's centre pair compares two identical paths, yet the tdc bench puts the centre 0.07 to 0.21 LSB below zero (−0.34 ps at tt_25c, −0.80 ps at ss_125c). Edge-pair runs at a 1 ps step gave the same: at tt_25c the div pin rose from 10 to 90 % in 5.86 ps and the ref pin in 4.13 ps, and the input inverter's output followed 4.85 ps after the div pin's 50 % point against 4.26 ps after ref's. At ss_125c the latch outputs came 0.78 ps apart.

## 2 Cause

ref comes from the kit BUFx2 (a 6-fin output), and div from the divider's 4-fin output inverter with the first outq flop's clock gates on the same net. The slower div edge reaches the input inverter's switching point later than its 50 % crossing, by about a quarter of the difference in edge time.

## 3 Attempts

Skewing both input inverters towards their nmos (1+2 and 1+3 fins, switching point 10 to 20 mV lower, on a variant with the clock tap on the pin) moved the difference at tt_25c by 0.03 and 0.11 ps. Two fins in place of one on both pins changed it by 0.05 ps at ss_125c. Loading both pins harder made it larger (see the note on the TDC bins at the 4 ps step).

## 4 Status

The centre meets ±0.25 LSB at every corner, with 0.04 LSB of margin at ss_125c. Matched drivers in the top level, such as the reference driven through a copy of the divider's output stage with a copy of the outq flop's clock load, would take this offset away; the block itself keeps identical input stages.
