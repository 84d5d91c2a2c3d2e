.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan's design review
.. ---------------------------------------------------------------------------

=====================
Kavrel design review
=====================

1 Findings of the plan review
=============================

The plan was reviewed before design work by reviewers who took no part in it and
were given only the requirements and the plan. Each finding below was fixed in the
plan before the blocks were drawn. The last column names the test or run that
covers it, or the part that will when it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A span of 2.6 to 6.0 GHz at typical, less 20 % at ss, tops out at 4.8 GHz.
     - Blocker
     - Span set from the corners with 5 % headroom and the shunt on: top band at least 5.25 GHz at both ss corners, bottom band at most 2.97 GHz at both ff corners.
     - Rows range_high and range_low (bench dco, every corner).
   * - R2
     - At a 40 mV DCR drop the shunt needs g_m/I_D near 71 S/A, beyond a FinFET.
     - Blocker
     - Every lock code sits at a drop of at least 0.15 V at every corner and N, where about 20 S/A serves.
     - Row supply_sensitivity (bench supply, which prints the drop and the shunt's share).
   * - R3
     - The supply transfer left out the gate drive of the DCR switches, leaving 0.11 to 0.75 %/% uncancelled.
     - Blocker
     - R_dcr defined as 1/(g_ds + g_m,p); shunt biased from a DCR replica; SSA gain set by resistor ratios within 3 %; match within 5 %.
     - Row supply_sensitivity at every corner, with the match printed.
   * - R4
     - Row steps lowered the frequency, because each shunt cell's standing current exceeded a row's extra conductance.
     - Major
     - First a companion unit in each row cell; now, after R18, a row is exactly 32 column units in the DCR and the shunt alike.
     - Supply bench's DC row-step reading; project row row_step_match (pending in sign-off); the logic bench's normalisation case at a row boundary.
   * - R5
     - The DCO step at the lock code reached 0.16 %/code, so dither broke hold at ff.
     - Major
     - At most 0.03 %/code at each lock code, with band search placing the target high in its band.
     - Bench dco prints the fine step at each N's lock code; row hold.
   * - R6
     - Continuous-time gains give 43.8 MHz and 21.9 degrees with one cycle of latency.
     - Major
     - z-domain design, alpha = 0.197 and beta = 0.0095, giving 19.4 MHz and 57.5 degrees.
     - pytest cases on the z-domain analysis for both gain sets; rows bandwidth_low, bandwidth_high and phase_margin are not built yet (bench model).
   * - R7
     - The ripple budget was three to six times optimistic.
     - Major
     - Budget restated; design target 0.08 %/% for the supply sensitivity.
     - Rows ripple_jitter and ripple_ratio (bench model, edge-by-edge model), met at ss_m40c and ss_125c (R30).
   * - R8
     - A 20 ps start at ff saturates the TDC for ten cycles and winds up the integrator.
     - Major
     - Replaced by R16's rule: a saturated error reaches the integrator only after 8 saturated cycles of one sign; loss of lock counts saturated cycles only before that persistence or at a clamp, 16 of them, and is armed only after lock.
     - Model and RTL pytest cases with a 20 ps start at a 2 ps LSB; the logic bench's case of the same start; rows lock and hold at every corner (bench loop).
   * - R9
     - Open-loop gain normalisation runs out of the TDC's range within a few cycles.
     - Major
     - Normalisation in closed loop at a safe gain, after band and code search.
     - Logic bench cases with the DCO gain at 0.25 and 4 times nominal and LSB of 2 and 4.5 ps; row cold_start (model bench, pending at tt_25c and ss_125c).
   * - R10
     - Mode changes left states with no exit, and an unclamped modulator wrapped code 1023 to 0.
     - Major
     - Codes clamped with the integrator held; writes of N, band, preset or shunt enable restart calibration.
     - pytest case driving the filter and modulator into both code clamps; logic bench cases for N written both ways while locked, the shunt enable toggled, an unreachable target (cal_fail) and out-of-range writes.
   * - R11
     - The closed-loop deck was 1300 to 1570 transistors and over 40 minutes a corner.
     - Major
     - One kit cell a logic line, shunt rows taken from the DCR's row drivers, faults aimed at short benches.
     - Transistor count and CPU time per reference cycle recorded by the loop bench (section 2 of the loop CPU record).

2 Cases from a second review
============================

A second review of the plan, by reading alone, raised five cases. Each was run on
the shortest bench that shows it, where the part exists. The table gives the
outcome and the row or part that now carries it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Case
     - Failing case
     - Outcome
     - Fix or reason
     - Covered by
   * - 1
     - The eight-inverter loop rests with its nodes alternating, and weak latch inverters keep it there.
     - Fixed
     - Seen at first: same-flavour latch inverters at a quarter width held the state with under 1 uV of swing. The latch inverters are now slvt at l=20n over rvt main inverters at l=40n, so the latch outweighs the main inverter at each node and the state decays. No start port was needed.
     - Project row startup_latched (bench dco, every corner, start from the alternating state).
   * - 2
     - A replica bias and an SSA gain of 2 from DC ask opposite things of the shunt gate.
     - Fixed
     - Seen at first: a fixed gate level gave 1.09 %/% at ss_125c and -7.5 %/% at ff_125c. The SSA now holds a slow replica loop that sets the gate level below about 20 kHz from a replica DCR row with its base share against five shunt fins, and the gain of 2 is set by resistor ratios above it. The supply bench holds the slow node at its nominal level during the 1 % steps, so it measures the ripple response.
     - Row supply_sensitivity (bench supply, every corner): met at four corners; ss_m40c misses for case 3.
   * - 3
     - The shunt switches only in whole rows, so the match drifts within a row and the frequency jumps at a row edge.
     - Fixed
     - Column cells now carry shunt units of their own (R18), and the supply row at ss_m40c reads 0.031 %/% at the worst of the code and its row's ends. Seen before: at ss_m40c the 5 GHz code fell on the last column of a row, where the match is 0.92, and the sensitivity reads 0.216 %/% against 0.15; at tt_25c it reads 0.139 %/% at column 12. The row companion was raised from 4 to 6 column units after the least row step read -0.048 % at tt_25c, and a step into the top row still reads -0.046 % at ss_125c. Column cells need shunt cells of their own, or the companion must follow the shunt's current.
     - Row supply_sensitivity (met at every corner) and project row row_step_match (pending in sign-off).
   * - 4
     - Band search prefers the band with the smallest DCR drop, where the shunt cannot work.
     - Partly fixed (listed)
     - Band search is built with a code ceiling per band, but the four ceilings share one default value not yet set from each band's drop, and at ss_125c it leaves band 3 short of the margin at N = 16. The settled search of the supply and loop benches chooses the band by a ceiling code that keeps a 0.15 V drop (0.181 to 0.239 V at the N = 16 codes over the corners), but the benches do not yet take the band and code that band search selects.
     - Row cold_start; pending entries rtl.band_ceilings and bench.calibrated_codes.
   * - 5
     - A preset start can assert lock without band search or gain normalisation.
     - Fixed
     - Lock detection is built. With calibration selected, the lock flag stays low until band search and normalisation have ended; only an explicit preset start skips them, and its lock still needs 32 cycles within +/-1 LSB. The transistor rows judge settling from the TDC code and the edges, not from the flag.
     - Logic bench case of a preset start with calibration selected.

3 Findings of the first landing's review
========================================

The first landing was reviewed by reading its netlists, logic, benches and
sign-off logs, by a whole sign-off run and by short runs of the review's own.
The table gives each finding, its fix and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A held integrator let a frequency step beyond the proportional reach run away (tt_25c deck 1200 ppm off its preset).
     - Blocker
     - The loop filter takes a saturated error only from the 8th saturated cycle of one sign, integrates every unsaturated error and holds at the code clamps (K 1 to 8198); there is no acquired state.
     - Model and RTL pytest cases (starts of +/-20 ps at 2, 3 and 4.75 ps LSB within 40 cycles, 1500 ppm presets and 1 % supply steps at the ff_m40c and ss_125c gains); logic bench cases; rows lock and hold.
   * - R17
     - The DCO drifted after its start, and each bench read it at another time.
     - Major
     - Off band-capacitor plates held at 0.55 of their band line through 100 kohm; frequencies read once two windows agree within 50 ppm (bench/settle.py). The settled 5 GHz search starts from a DC estimate of the lock point (bench/estimate.py) and needs two or three settled runs; the dco and supply benches run it for themselves, the model bench checks its own code, and the loop bench's held passes are its settled search on the whole deck, correcting the preset within 200 ppm.
     - Loop bench prints preset_error_ppm; project row settle_drift at every corner in the dco bench (worst 84.9 ppm against 100).
   * - R18
     - The DCR's row step at the typical lock code was about 11 fine codes, and the modulator toggled a row every cycle near a boundary.
     - Blocker
     - No companion: a DCR row is exactly 32 column fins and a shunt row exactly 32 column shunt units, every column carrying its own unit; the fine bank is 15 cells and the modulator dithers it alone, moving the coarse count with hysteresis.
     - Project row row_step_match in the dco bench at every corner, a DC reading of the network at the settled operating point of each N's lock code (worst 0.039 fine codes against 2), checked once against a settled transient pair at tt_25c; dsm2 bench and the closed-loop RTL case with no row or column toggle in lock; loop bench prints dcr_toggles_per_cycle (1.0 to 1.6).
   * - R19
     - The supply row was judged at another code than the loop's.
     - Major
     - supply.sensitivity is the worst of the settled 5 GHz code and the first and last columns of its row.
     - Row supply_sensitivity at every corner, each side now read against nominal supply (0.048 to 0.140 %/%, R30), and the planted fault ssa_replica_length on the match row.
   * - R20
     - The dco bench's lock-code figures were not at the lock frequency.
     - Major
     - lock_code iterates to within 1000 ppm and refuses a point outside.
     - tests/test_settle.py for the settled search, which the supply, model and loop benches use. The dco bench's row-step and drift figures are still taken at the DC estimate's lock codes: it prints N = 16's settled error beside them (655 to 3157 ppm in the standalone runs of the bench's CPU note), and the other N's codes get no transient check, so R20 stays open for the dco bench (pending list, bench.lock_point_codes).
   * - R21
     - The loop bench set its gains from a nominal 3 ps LSB at every corner.
     - Major
     - Gains from the corner's measured TDC LSB and DCO gain, as normalisation gives them; --nominal-tdc is out of the sign-off command.
     - Rows lock and hold at every corner; model rows bandwidth and phase_margin (met at five corners).
   * - R22
     - Hold was 0.5 LSB by construction, and lock never read the edges.
     - Major
     - Lock is the first cycle after which the TDC stays within +/-1 LSB for 32 cycles; hold is the worst edge error in LSB over the next 16; the TDC code must agree with the edge error within 1 LSB; the start is placed by edge times at 20 +/- 1 ps.
     - Known-answer pytest cases on model/measure.py; rows lock and hold.
   * - R23
     - The CPU record was three times too high, and CI had no core budget.
     - Major
     - CPU records state the machine's load; the loop bench records its CPU a closed cycle.
     - The loop CPU record (sections 5 to 9 of the closed-loop bench's document), with the whole sign-off run's core-minutes and the time points and iterations of a closed cycle. In the sign-off run of 483383d a closed cycle cost 24 to 31 s at the 4 ps step, about 830 points at 4.2 Newton iterations over 1074 transistors, and the run took 319 core-minutes in 84 minutes, so neither the 20 s cycle nor the 200 core-minute budget is met (pending list). The loop at ff_m40c, about 80 to 90 core-minutes at its 2 ps step, kept CI past its 120 minutes and runs outside sign-off as `make loop CORNER=ff_m40c`, its rows pending (note on CI's wall time).

4 Findings of the corners landing's review
==========================================

The landing that built the calibration logic, the model and the loop at four
corners was reviewed by reading it, by a whole CI run of it on a clean clone and
by short runs at tt_25c and the fast corners. The table lists its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The supply row read the ripple band only. Below about 1 kHz the shunt cancelled nothing, and nothing stated or checked it; the SSA had no source follower.
     - Major
     - The SSA rebuilt from an OTA, a resistor divider (gain 1 + Rf/Rg) and a source follower, with V0 trimmed by the replica loop through an integrator on its slow node. The supply row's figure is the DCO's sensitivity with the SSA's slow node held and its fast nodes settled; the supply bench prints the static figure beside it, and the model bench gives the slow supply change that the calibrated loop follows.
     - Rows ssa_gain_error (within 1 % of 2 from 1 kHz to 10 MHz, worst −0.95 % at ff_125c) and supply_sensitivity (0.048 to 0.140 %/% with each side read against nominal supply, R30) with the static figure beside it (2.00 to 2.92 %/%, against 1.67 to 2.44 %/% with the shunt off), and the model's slow-supply figures at every corner (a slow fall of 1.80 % followed at ss_m40c, under the plan's 2 %, and 3.11 to 4.95 % at the others; pending list), all in the ``.ci/run`` of b72d145. The replica match row ssa_match_error misses ±5 % at two corners after three recorded attempts (−6.5 % at ff_m40c, +5.3 % at ss_125c; note on the SSA match over corners).
   * - R25
     - After power-up the SSA held vg high for about 1 ms, and calibration failed for good inside that time.
     - Major
     - The SSA starts with its slow node held at 0.17·VDD and a fast trim pair for the first 0.8 to 2.1 µs after enable. The sequencer holds enable low 32 cycles, then waits 1024 reference cycles (3.28 µs), checks that band 0's count is steady, retries once through START and then raises cal_fail with its own step code; loss of lock re-enters calibration through the same wait.
     - Row ssa_settle (settling time over the logic's wait, 0.03 to 1.67 µs against the 3.28 µs wait, a ratio of at most 0.51 at ss_m40c) from the ssa bench's start from a supply ramp at every corner; logic-bench cases for the SSA ready late, never ready and loss of lock while the SSA is disturbed (37 cases, 0 failures, the ``.ci/run`` of 7520856).
   * - R26
     - The TDC's centre was the small difference of unlike delays, and the loop's fit measured it with another driver.
     - Major
     - pfd_tdc rebuilt with identical input latches, lines running both ways from a centre pair of two identical paths, every stage one-fin l=20n inverters with the step set by gate load, a symmetric NOR arbiter per pair and static retiming flops (356 transistors). The reference enters through a copy of the divider's output stage. The tdc bench bisects the three central thresholds to 0.05 ps at the deck's step with the deck's drivers, and the loop and model benches take their thresholds from it.
     - Rows tdc_centre (−0.032 to +0.081 LSB), tdc_lsb (2.36 to 3.80 ps) and tdc_central_bins (missed at three corners, +13.3 % at tt_25c, −11.7 % at ss_m40c and −11.6 % at ff_125c at the 4 ps step, after three recorded attempts), and the loop's lock, hold and model_agreement at four corners (lock in 9 to 18 cycles, hold 0.28 to 0.32 LSB, code agreement 0.49 to 0.71 LSB, model agreement 2.4 to 4.4 %; ff_m40c by ``make loop`` only, where it locked in 23 cycles and held 0.34 LSB at 2 ps), all in the ``.ci/run`` of 7520856.
   * - R27
     - At tt_25c the N = 16 figures were taken in band 1, 1150 to 1300 codes above its top probe code (K = 5764), a band that band search never selects there; the range targets were not the logic's acceptance rule.
     - Major
     - One band rule, band search's own, read from the logic (model/band_rule.py); every bench that picks a band applies it to its own curve and fails where its band is not legal, a count within 1.5 of its threshold allowing both outcomes; the range targets restated as 2 counts over the thresholds.
     - RTL under Icarus against the rule on synthetic curves (tests/test_rtl_band_search.py); the check in the dco, supply, model (with the logic's own band search in the cold starts) and loop benches; the tt_25c rows rerun in band 2 (datasheet, sections 4 and 5). Band 3's top code is K = 7404. With the linear shunt it clears 68 by 0.98 counts at ss_125c, N = 16, and band 3's floor there lies 1.38 counts under 60 at N = 12, both where a misreading fails band search (``.ci/run`` of b72d145); they are on the pending list with three recorded attempts.
   * - R28
     - The loop deck's rshunt of 1 GΩ on every node moved vg by 6 mV and the DCO by about 1 %.
     - Minor
     - No rshunt in the loop deck. The TDC carries 1 GΩ on its floating stack nodes and the divider 1 GΩ from each TSPC stack node to its own rail, with which the operating point converges at every corner (note on the divider's DC paths).
     - Project row loop_ssa_levels: the deck's vg and SSA slow node against the ssa bench's operating point at the corner, 0.001 to 0.018 mV at four corners in the ``.ci/run`` of 7520856, against 0.5 mV.
   * - R29
     - CI could not hold the fifth loop corner, and its budget did not close.
     - Major
     - Each preset code is one ngspice run that the bench pauses, judges and releases from its settled pause, so the closed run continues from the held state; the TDC thresholds come from bisection; the replica-length fault is aimed at the ssa bench's match row, where it cannot be shown caught while that row is missed without it (pending list), and the input-capacitor fault at the ssa bench's gain row, where it reads a gain error of −99.98 % at tt_25c (``signoff sim`` of the ssa bench on a patched copy, schematic). The ff_m40c deck runs at 2 ps, where every 4 ps run stopped. The first held pass starts from the DCO deck loaded as the loop deck, so one pass serves at every corner; the supply bench folds the DCR and shunt cells that carry one waveform, so the loop jobs start about 4 minutes into the spec stage; every bench's time-out is its own (patience 1).
     - Not met. The ``.ci/run`` of 7520856 took 42 minutes and about 217 core-minutes on eight cores with the loop at four corners (loop CPU record, section 13). A ``make loop CORNER=ff_m40c`` run beside it took 60.2 core-minutes at 2 ps, so with five loop corners CI would take about 70 minutes on this machine, but about twice that on a machine as slow as the landing machine of e743d3c; ff_m40c runs as ``make loop CORNER=ff_m40c`` and its rows stay pending (note on CI's wall time).
   * - R30
     - Weak-inversion shunt units left an even supply term of −0.32 to −0.42 %/%.
     - Major
     - Units of nmos_slvt at l=235n over 18.8 kΩ each, the SSA replica alike, its Rc 3 MΩ: 0.048 to 0.140 %/%, ripple jitter 1.82 ps. Band 3's settle drift at ff_m40c reads 104.4 ppm, unmet.
     - Rows supply_sensitivity and ripple_jitter in the ``.ci/run`` of b72d145; pending list; note on shunt linearity.
   * - R31
     - From a settled preset of band 0, code 4062, and a 20 ps error, ff_m40c does not lock within 55 cycles.
     - Major
     - Not found yet.
     - Rows lock and hold, pending list.
