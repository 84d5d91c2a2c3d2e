# Supply bench: stopped at its time limit at ss_m40c in the sign-off run

## 1 What was seen

In the sign-off run of the whole configuration, with eight benches side by side on eight cores and two other design runs on the same machine (load 9 to 10), the supply bench at ss_m40c was still in its settled code search in band 3 after 45 minutes and was stopped at its limit, so supply_sensitivity had no figure there. The same bench under `signoff sim` at ss_m40c finished in 22 minutes of CPU at a load near 7 and gave 0.031 %/%.

## 2 Cause

The settled search reads each candidate code until two 1 ns windows agree within 50 ppm and repeats a run with 12 windows when 6 are not enough. At ss_m40c it read several codes in band 3 at 12 windows, and under the heavier load of the whole run the bench took twice its standalone time.

## 3 Fix

The bench's limit was raised to 90 minutes, so a run that ends is not cut off. The cost itself stands on the pending list (bench.loop_cpu and ci.core_budget): the settled search must be made cheaper, for example by reading row steps and lock codes from DC sweeps at a settled VRING, as the model bench does.
