# Supply testbench time with the settled code search

## 1 What was seen

With the 5 GHz code taken from the shared settled search (bench/settle.py, lock_code), the supply testbench took 16 minutes of CPU at tt_25c and 20 minutes at ss_125c (python3 bench/supply.py and `signoff sim`, schematic, on an eight-core machine at a load near 7), against about 3.5 minutes before. At ss_m40c `signoff sim` stopped it at the bench's 30-minute limit, still in the band choice.

## 2 Cause

The settled search chooses the band by its ceiling code, the highest code that keeps a 0.15 V drop, and finds each band's ceiling with several settled runs at a 1 ps step, some repeated with 6 and 12 windows before they agree. At ss_m40c the 5 GHz code lies in band 3, so the ceilings of bands 0, 1 and 2 were all searched first, although bands 0 and 1 top out at 3.3 and 4.0 GHz. The supply runs themselves take about 3.5 minutes.

## 3 Fix

The testbench first reads each band's top code in one short run and starts the settled band choice at the slowest band whose top comes within 2 % of 1.05 times the target. A band below that can't clear the target under its ceiling, so the choice is the same as the shared search's. With it `signoff sim` finished at ss_m40c in 22 minutes of CPU and at ff_125c in 22 minutes, and ff_m40c took 13 minutes, at a load near 7. The supply runs are still about 3.5 minutes of that, and the rest is the settled search, which every bench that needs the 5 GHz code shares, so the bench stays well over its plan of 4 minutes a corner.

The shared settled search now starts from a static lock estimate, which also gives it the band, so the testbench's own top-code runs were removed. With it the search took 5.4 to 7.5 minutes of CPU a corner and the supply runs after it 2.8 to 3.5 minutes (`signoff sim`, schematic, load of 5 to 8), as the note on the scatter and time of the ±1 % runs gives them. The five corners took 48 minutes of CPU in all.
