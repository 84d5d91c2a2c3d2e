# Lock detection: a supply step lost lock

With loss of lock counting every saturated cycle after lock, the closed-loop case of test_rtl_kavrel_logic with a 1 % supply step in lock (0.15 %/%, loop gains of ff_m40c and ss_125c) left the model's codes: the TDC saturated for more than 16 cycles, lock was lost and the logic went to band search. In the edge-by-edge model such a step saturates the TDC for 61 to 70 cycles in a row while the integrator removes it, at every corner's loop gain, so a count of 16 saturated cycles always fires. Loss of lock now counts only the saturated cycles that the integrator can't act on, those before the filter's persistence is reached and those with the filter output at a code clamp. The step returns within ±1 LSB with lock held (logic bench, 87 and 90 cycles), and a 4 % frequency jump, which slips cycles, still loses lock after 16 such cycles and calibrates again.
