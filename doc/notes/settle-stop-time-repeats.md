# Settled readings: the stop time written three times

## 1 What was seen

The dco bench at ss_m40c (`signoff sim`, schematic, commit daedaac) failed after 470 s of CPU with "time in steps_ss_m40c_b1_c5764_n1_w2_s2.trimmed.txt is not strictly increasing". The settled probe of band 1's top code had written its stop time, 6.655 ns, in three rows, with equal voltages and an i(vdd) of −2.98, +2.36 and +2.23 mA. A settled run of band 3's code 4 at ss_125c (2 ps step) ended the same way at 6.871 ns.

## 2 Cause

The record reader dropped one repeat of the stop time, the case seen until then, and left any further repeat for the time check to refuse. ngspice may solve the stop point more than once, and each solution writes a row.

## 3 Fix

bench/settle.py now drops trailing rows while each repeats the row before it in time and every voltage, branch currents excepted as before. A repeat with another voltage, or one inside the record, is still refused (tests/test_settle.py). Both records above now read to their stop time.
