# SSA bench: a start that has not settled by the end of its record

## 1 What was seen

With the planted input-capacitor fault the ssa bench stopped at ss_125c with "still −2.20 mV from the target at the end", so it printed no figure there, and sign-off could not show the fault caught on the gain row (`.ci/run` of fa03135).

## 2 Cause

The settling measurement raised when vg was still outside its band at the end of the start record, which turned a start that is too slow into a bench that cannot run.

## 3 Fix

A start that has not settled by the end of the record now gives the record's length after the enable as its settling time, a lower bound, with `settled = 0`. The record runs 0.5 µs past the logic's wait, so that bound always exceeds the wait and fails the row ssa_settle. Under the fault at ss_125c the bench now reads a gain error of −99.7 %, a match error of −100.3 % and a settling ratio of at least 1.15, and without it a gain error of −0.84 % and a settling ratio of 0.28, as before (`signoff sim` of the ssa bench, schematic).
