# Settled code search: started from the static lock estimate

## 1 What was seen

The shared settled search (bench/settle.py, lock_code) took 20 to 70 minutes of CPU a corner in the supply and loop benches. It chose the band by settled ceiling codes, searched with up to five runs a band, then searched the code with up to eight runs and read the fine gain with two more. Each settled run of the whole DCO deck costs about 21 s of CPU a simulated nanosecond at the 1 ps step (tt_25c, schematic, machine load 6 to 8), and a run sized for six windows after the 3 ns skip took about 200 s.

## 2 Cause

Every step of the search started from nothing that the DC network already tells. The band, the ceilings and a code within a few tenths of a percent follow from the DCR and shunt network's DC current balanced against the ring's current at held VRING levels (the static lock estimate, bench/estimate.py), which costs about two minutes of CPU. The settled runs also waited for six windows, although the present deck settles by its second window at every corner run so far (index 1 at tt_25c, ss_125c and ss_m40c).

## 3 Fix

lock_code takes the band, the first code and the gain from the estimate. Each run reads one code and is sized for three windows, so a run costs 90 to 105 s. The next code is moved by the estimate's gain, then by the settled slope of the readings, until one lies within 100 ppm of the target, and a best code beyond 1000 ppm is refused after three runs. The gain returned is settled, from the lock code and its nearest other reading at least four codes away. The first run is sized from the target, because the bench's guess for a band without readings sits about 25 % low and made that run 40 % longer.

At ss_m40c (schematic, load near 7) the estimate gave band 3 and code 3016. The search read 3016, 3044 and 3045, and returned 3045 at −27 ppm with a settled gain of 0.540 MHz a code, in 479 s of CPU with the estimate. The third run was needed because a code there moves the frequency by 108 ppm, so 3044 read −130 ppm. At tt_25c a start 1100 ppm off (code 7000, band 1) reached 7063 at −58 ppm in two runs.

The first step later took 95 % of the estimate's gain, because the estimate's gain ran 2 to 13 % above the settled chord at all five corners of the sign-off run of a26e116. With it the search read two codes at tt_25c, ss_m40c, ss_125c and ff_m40c (standalone runs, schematic), where three corners had needed three (see the note on the DCO and supply testbenches' CPU time, section 5).
