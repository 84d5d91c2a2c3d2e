# Model bench: ring levels for the band curves

The lock estimate (bench/estimate.py), which the model bench now starts from, holds every band at its ceiling (VRING at VDD less 0.15 V) and 60 mV below, picks the lock band from the frequency at each band's ceiling code, and runs the lock band once more at its first estimate, 5 mV above it, with VDD raised 1 %, and just under the VRING that code 0 settles to. The curve of the lock band passes through each of its points, monotone and cubic in log, and the other bands take its shape with a correction fitted in log to their own two points. Two failures were met on the way there.

## 1 Cold start at ff_125c

With three levels from the ceiling down to 60 mV below it for every band, and the lock band's points at 5 GHz added, the cold start at N = 10 failed at ff_125c (`signoff sim`, schematic, model) with cal_fail in band search. At that corner code 8191 settles 0.05 V under the ceiling and code 0 at 0.403 V, so all band levels (0.525 to 0.585 V) lay above every code's VRING and the curves were extrapolated over the whole range. Band 0 read 2.918 GHz at code 0, against 2.814 GHz from the dco bench's settled reading (sign-off run, former SSA). The band search takes band 0 only if its floor code (128) runs at most 60/64 of the target, 2.93 GHz at N = 10, and the plant put it near 2.98 GHz.

The lock band is now also held 5 mV under code 0's VRING, which its first curve and the network give. Band 0 then reads 2.786 GHz at code 0 at ff_125c, and every cold start locks. Holding every band at three levels from code 0's VRING to the ceiling gave the same result, but the slow bands' bottom levels raised the bench to 300 s of CPU at ss_m40c, where band 0 runs at 1.3 GHz there.

## 2 ISF kicks at tt_25c

A least-squares quadratic in log over the lock band's five levels missed its own point at 5 GHz by about 1 % at tt_25c. The ISF run places its 20 kicks from the curve's period, and over its 60 cycles the error moved them until 0.33 of a cycle had no kick, which the bench refuses. The curve now passes through every point, so the frequency at the lock VRING is the one measured there.
