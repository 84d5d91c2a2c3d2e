.. ---------------------------------------------------------------------------
.. loop_cpu.rst    closed-loop bench, its start, judgement and CPU time
.. ---------------------------------------------------------------------------

=========================
Kavrel closed-loop bench
=========================

1 Deck
======

The closed-loop deck is written by ``bench/loop.py``. It instantiates
``kavrel_top`` once, with the reference on the top's kit BUFx2 and the logic
co-simulated in ngspice through d_cosim and Icarus Verilog. The logic's 105
outputs leave through dac_bridge devices (10 ps edges), each followed by a
behavioural source that drives the line into the top's interface cell, and the
buffered reference, the reset, early and tdc[6:0] reach the logic through
adc_bridge devices at VDD/2. Every XSPICE delay is set explicitly. The supplies
are split into four sources (oscillator, clock path, TDC, interface) so that
each group's power is measured on its own.

The deck runs with trapezoidal integration, a maximum step of 4 ps (50 steps a
5 GHz cycle), an abstol of 100 pA and the KLU solver. It carries no
``rshunt``, because 1 GΩ on every node pulled the SSA's 200 MΩ node by 6 mV,
so every dynamic node needs a DC path in its own block (see the note on the
deck without rshunt). The ring is started on an edge, the divider's flops from
0 V and the self-biased stages of the buffers and muxes from VDD/2. Each line's
source holds the level that the logic has in reset for the first 40 ps and
then fades to its bridge over 10 ps, because the bridges drive 0 V at the
operating point, and every interface cell's output starts from the same level
by an ``.ic``.

The reference and the reset are B sources, which set no breakpoints, so a
moved edge does not change the time grid before it. Three DC sources steer
them, and the bench changes them with ``alter`` while the run is paused.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Source
     - At start
     - Set at the release
   * - ``Vselect``
     - 1
     - 0: the reference leaves the held train of edges for the closed train
   * - ``Vmove``
     - 0
     - Time in ns by which the closed train is moved, placing its first edge
   * - ``Vrelease``
     - 1e6
     - Time in ns at which reset is released

The seven phase buffers whose outputs reach no block carry the load of one
logic input (0.6 fF). Where a run stops at the 4 ps step, it is run again at
4 ps with a chgtol of 5e-15 C and then at 2 ps, and every later run keeps that
setting. Each deck saves only the vectors that the bench reads (about 110),
and the log of a run that stops is kept as ``loop.stopN.log``.

Every block can be replaced by its behavioural stand-in from ``bench/behav``
with ``--behavioural``, one group at a time: ``dco`` (ring, DCR, shunt and SSA
together), ``divider``, ``pfd_tdc``, ``acbuf`` and ``phase_mux``.

2 Start and release
===================

The loop starts from a preset band, code and gains, with the logic held in
reset while the deck settles. The first guess of the band, the code, VRING and
the DCO gain k_dco is the model bench's DC estimate at the corner. The TDC
thresholds come from the TDC bench at the same corner and the deck's options.
The loop gain in TDC LSB a fine code a reference cycle is
K = N·k_dco / (f²·LSB), and the register gains are kp = 0.197/K and
ki = 0.0095/K rounded to their mantissas, as gain normalisation sets them.

Each preset code is one ngspice run in pipe mode, which the bench pauses,
reads and resumes. The run pauses 0.6 of a reference period after each held
edge from the fourth on, after that edge's fall and before any moved edge.
There the ring frequency is read from the ph0 − ph4 crossings in windows of two
reference periods that start every period, and the deck counts as settled at
the first window that the one starting at its end repeats within 50 ppm.

A deck settled within 200 ppm of 5 GHz is released from that same pause. The
next reference edge is moved so that its buffered crossing leads a divided
edge by 20 ps, at least three quarters of a period after the last held edge,
with the divided edge extrapolated from the run's last one by the settled
period, and every later edge follows at 3.2 ns. The logic leaves reset a
quarter period before the edge after the moved one, where it takes the moved
edge's comparison as cycle 0. The run fails unless the edge error of cycle 0
reads 20 ± 1 ps. The integrator starts on the held code itself, because the
logic is compiled before the held state is read.

Otherwise the run ends at the pause and the next code gets a run of its own:
once the deck has settled, after 6 cycles when it is still more than 2000 ppm
off, or after 12. The first step from a missed code takes 95 % of the
estimate's gain, and later steps the secant through the last two codes, for
at most four codes. Every run after the first solves its operating point with
the first run's line levels, which then move to its own.

The closed run pauses every eight cycles for a progress line. Once lock is
decided it ends at the last reference edge that the judgement reads, and the
wrapper's run monitor ends it at cycle 72 when no 32-cycle stay can start by
cycle 40. The commands of each run are kept in ``loop.cmd`` beside its deck,
so ``ngspice -p loop.sp < loop.cmd`` repeats it by hand.

3 Judgement
===========

Each cycle's edge error is the time from the buffered reference's rising
crossing to the divided clock's, at the PFD's inputs. Its TDC code is the
count of the seven TDC outputs just before the next reference edge, less 3.5.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition
   * - lock_cycles
     - First cycle after which the TDC code stays within ±1 LSB (the two
       central bins) for 32 cycles; the bench fails if the code leaves them
       again before the end of the record
   * - tdc_hold_lsb
     - Largest edge error, in measured LSB, over the 16 cycles after those 32
   * - code_agreement_lsb
     - Largest difference between the TDC code and the edge error in LSB,
       clipped to ±3.5, over every cycle of the run; the bench fails above 1
   * - start_error_ps
     - Edge error of cycle 0
   * - preset_error_ppm
     - Settled frequency of the released held state against 5 GHz
   * - ssa_vg_v, ssa_slow_v
     - vg and the SSA's slow node, averaged over the last two reference
       periods of the released held state
   * - ssa_vg_bench_v, ssa_slow_bench_v
     - The same nodes at the operating point of the ssa bench's own deck at
       the corner, run by the loop bench
   * - ssa_level_error_mv
     - Larger of the two differences, held within 0.5 mV by the project row
       loop_ssa_levels
   * - power_mw
     - Mean power of all four supplies over the 48 judged cycles: ring, DCR,
       shunt and SSA; buffers, divider and muxes; PFD and TDC; the interface
       cells and the reference buffer
   * - dcr_toggles_per_cycle
     - Mean number of row, column and fine lines that change a cycle over the
       same 48 cycles, from the logic's outputs
   * - model_error_pct
     - RMS difference over cycles 0 to 39 between the run's edge errors and
       those of the edge-by-edge model started from the same code, integrator,
       gains, k_dco, TDC thresholds and cycle-0 error, as a share of 20 ps

4 Transistor count
==================

The transistor count of the deck is listed below. Kit cells are counted from
the kit's schematic view.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Block
     - Transistors
     - Instances
     - Total
   * - ring
     - 52
     - 1
     - 52
   * - dcr
     - 77
     - 1
     - 77
   * - shunt
     - 191
     - 1
     - 191
   * - ssa
     - 29
     - 1
     - 29
   * - divider
     - 133
     - 1
     - 133
   * - pfd_tdc
     - 234
     - 1
     - 234
   * - acbuf
     - 4
     - 10
     - 40
   * - phase_mux
     - 52
     - 2
     - 104
   * - INVx1_ASAP7_75t_R
     - 2
     - 77
     - 154
   * - BUFx2_ASAP7_75t_R
     - 4
     - 15
     - 60
   * - Deck
     -
     -
     - 1074

5 CPU time
==========

A bench's CPU time is the user and system time of its ngspice and Icarus
children on one thread, as the bench prints it (``cpu_min``, with
``fit_cpu_min``, ``held_cpu_min`` and ``closed_cpu_min`` for its parts). The
load beside each figure is the one-minute load average from ``uptime`` over
the run. A closed cycle is the CPU time of the run after its release over the
cycles after the release.

Machines of this kind differ in speed, and one machine's speed moves with its
load by up to 1.6 times. The speed of a machine is therefore stated as the CPU
of a closed reference cycle of the loop at tt_25c, measured in the same run as
the figures it qualifies. The landed deck of commit d901d9b took 48.6 s a
closed cycle on the machine of the runs below (load 4.1 to 7.9), against 24 to
31 s and 35 to 45 s recorded on two others.

6 Sign-off record
=================

The table gives each bench's core-minutes from one whole ``.ci/run`` on a
fresh clone, as each bench prints them. The present figures are those of the
sign-off run of 483383d (eight cores, empty HOME, load 8 while the block
benches ran, then 4 to 2), where the loop ran at four corners on the landed
deck and the loop at tt_25c cost 31.0 s a closed cycle. The final CI run of
this deck replaces them.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_m40c
     - ff_125c
     - Sum
   * - loop
     - 51.8
     - 45.8
     - 37.6
     - not run
     - 48.1
     - 183.3
   * - dco
     - 9.3
     - 4.9
     - 4.7
     - 9.9
     - 9.4
     - 38.2
   * - supply
     - 5.9
     - 5.9
     - 6.1
     - 6.8
     - 6.7
     - 31.3
   * - model
     - 2.1
     - 2.1
     - 2.5
     - 2.6
     - 2.4
     - 11.7
   * - logic
     - 1.3
     -
     -
     -
     -
     - 1.3

That run took 84 minutes of wall time: a spec stage of 58 minutes, set by the
loop at tt_25c, and 26 minutes of planted faults. Its 319 core-minutes of user
time by the shell's ``time`` would take about 160 minutes on two cores, over
CI's 120, so the two-core budget of about 200 core-minutes is not met.

The two-core projection of a run is its core-minutes over two, and on eight
cores the spec stage lasts as long as its longest job. With the loop at all
five corners, CI's 80 minutes on eight cores therefore need every loop corner
under about 50 core-minutes on the machine that runs CI, and ff_m40c counts at
its 2 ps cost until a whole run at the 4 ps step is shown there.

7 Loop bench before the TDC and SSA rebuild
===========================================

The runs below are whole loop benches on one ngspice thread each, schematic,
logic co-simulated, at most two at a time on the shared eight-core machine of
section 5, with a local copy of the TDC block that has 1 GΩ from each of its
77 dynamic nodes to ground (the rebuilt TDC has DC paths of its own). The run
at ff_m40c kept ``rshunt=1e9``, because that corner's operating point fails
without it (see the note on the deck without rshunt).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - tt_25c
     - ff_m40c
   * - Fit CPU (min)
     - 7.4
     - 6.6
   * - Held codes and errors (ppm)
     - 7030 −3532, 7098 −15
     - 2830 +5522, 2789 +161
   * - Held CPU (min), CPU a held cycle (s)
     - 8.2, 44.2
     - 12.3, 58.2
   * - Deck setting
     - 4 ps
     - 4 ps, chgtol 5e-15 C, after a stop at 0.16 ns at the deck's own
   * - Closed cycles, CPU a closed cycle (s)
     - 59, 42.9
     - 72, about 59
   * - Bench CPU (min)
     - 57.7 (50.3 and the fit)
     - 91.4 (84.8 and the fit)
   * - Load
     - 2.2 to 6.6 (fit 4.0 to 6.9)
     - 3.3 to 6.9
   * - lock_cycles, tdc_hold_lsb
     - 11, 0.52
     - no 32-cycle stay by cycle 40
   * - code_agreement_lsb, start_error_ps
     - 0.80, 19.89
     - 1.69, 20.09
   * - model_error_pct, power_mw
     - 7.5, 3.19
     -
   * - ssa_vg_v, ssa_slow_v
     - 0.33590, 0.16606
     - 0.34690, 0.17159 (with rshunt)

At ff_m40c the loop held its edge near −3 ps while the TDC read −0.5 LSB, so
its first 32-cycle stay began at cycle 41 and the wrapper ended the run at
cycle 72, as with the landed TDC before.

8 Savings
=========

Each change below was measured at tt_25c on the machine of section 5, on the
same fit as the row above it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Change
     - Effect
     - Bench CPU without the fit (min)
     - Load
   * - Landed bench: fixed-length held passes, closed run replaying the last
     - 3 passes of 6, 7 and 6 cycles (18.2 CPU minutes), replay of about 6
       cycles, 70 closed cycles at 48.6 s
     - 80.7
     - 4.1 to 7.9
   * - One run a code, released from the pause that finds it settled
     - 3 passes of 5, 4 and 5 cycles (13.0 CPU minutes), no replay, 69 closed
       cycles at 43.0 s
     - 62.4
     - 4.4 to 7.2
   * - No rshunt, with DC paths in the TDC
     - the first pass lands −3532 ppm from 5 GHz against +6222, lock in 11
       cycles, 61 closed cycles at 40.5 s
     - 54.4
     - 3.8 to 7.2
   * - First step at 95 % of the estimate's gain
     - codes 7030 and 7098 against 7030, 7094 and 7099 (8.1 CPU minutes of
       held runs against 13.2)
     - 51.9
     - 4.0 to 6.9
   * - Closed run ended at the judgement's last edge
     - 59 closed cycles against 61, every figure the same
     - 50.3
     - 2.2 to 6.6

With its fit the bench at tt_25c went from 89.7 to 57.7 core-minutes. The
closed cycles are most of what is left: a loop that locks in 11 cycles needs
59 of them, and a closed cycle is about 830 accepted and 105 rejected time
points at 4.2 Newton iterations over 1074 transistors. No saving was found in
the deck's numerics that keeps the waveform: the iterations are set by reltol
on the switching nodes, the time grid by the 4 ps step, about three quarters
of the time is the transistor model's own evaluation, and KLU and the saved
vectors are already in (see the note on the closed cycle's CPU time).

The first held run cannot land within 200 ppm from the DC estimate on this
deck: the estimate's VRING at code 7030 (0.5195 V) matches the held deck's
(0.5194 V), but the whole deck's ring runs 3532 ppm slower than the ring held
at that VRING, so a second held run is needed at tt_25c. At ff_m40c the deck's
own setting stops at 0.16 ns, and the tighter chgtol costs 1.37 times a
closed cycle at tt_25c.

9 Earlier records
=================

The sign-off runs of the landed decks are summarised below, each on an
eight-core machine with its load stated in its commit's record.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Run
     - Wall time (min)
     - Core-minutes
     - Loop (core-minutes)
     - Notes
   * - f7dd03b
     - 89
     - 317
     - 167, two corners stopped at a held pass
     - closed cycles 28.4 to 32.5 s
   * - a26e116
     - 120
     - 382
     - 254
     - spec stage 99 minutes, set by the loop at ff_m40c (90.0 core-minutes
       at 2 ps, 50.9 s a closed cycle)
   * - 483383d
     - 84
     - 319
     - 183.3 at four corners
     - section 6

The whole bench at ff_m40c on commit 15bf0df, at 4 ps with a chgtol of
5e-15 C and the TDC thresholds of a 2 ps sweep, ran 73 closed cycles in 54.4
CPU minutes (about 40 s a cycle at a load falling from 5.1 to 1.0) and did not
lock by cycle 40.

A closed reference cycle of the landed deck at tt_25c takes about 830 accepted
and 105 rejected time points against the 800 of the 4 ps step, and about 3900
Newton iterations over all 1074 transistors. Loosening abstol or vntol tenfold
saves under 3 % of the iterations, and a chgtol of 1e-16 C, which brings the
femtofarad nodes into the truncation error, takes 3.7 times the points.

10 Loop bench on the rebuilt TDC and SSA
========================================

The runs below are ``signoff sim signoff/kavrel.toml loop --corner C`` on the
schematic, each from its own copy of the tree on one ngspice thread, with up
to five of them and other work on the shared eight-core machine of section 5,
with the one-minute load of each run beside it. The deck has 1240 transistors. tt_25c, ss_125c
and ff_125c ran on commit daedaac. ss_m40c and ff_m40c ran on a44f4cf, which
adds the divider's DC paths (see the note on the divider's DC paths), because
on daedaac the operating point failed from every start at ss_m40c. The loop
bench of daedaac did not yet run the ssa bench's operating-point deck, so the
table's bench levels at tt_25c, ss_125c, ff_125c and ff_m40c come from that
deck run alone at the corner on the same schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_m40c
     - ff_125c
   * - Band, fit code
     - 2, 3449
     - 3, 3032
     - 3, 5030
     - 0, 2827
     - 1, 3147
   * - Fit CPU (min), TDC part
     - 8.9, 5.7
     - 6.1, 3.3
     - 9.0, 5.5
     - 8.1, 5.9 (at 2 ps, where the
       4 ps TDC deck stopped)
     - 8.4, 5.4
   * - Held codes and errors (ppm)
     - 3449 −3868, 3493 +201, 3491 +15
     - 3032 −3723, 3066 −60
     - 5030 −4204, 5102 −646, 5115 +4
     - 2827 −1478, 2838 +60; at 2 ps
       2838 −2038, 2853 +47
     - 3147 −1558, 3165 +49
   * - Held CPU (min), CPU a held cycle (s)
     - 12.5, 52.6
     - 10.3, 41.3
     - 18.2, 48.2
     - 13.3 for the two passes at 4 ps
     - 7.7, 50.4
   * - Deck setting
     - 4 ps
     - 4 ps
     - 4 ps
     - 4 ps with chgtol 5e-15 C after the
       deck's own setting stopped at 0.16 ns;
       2 ps after the closed run stopped at
       70.2 ns
     - 4 ps
   * - Closed cycles, CPU a closed cycle (s)
     - 58, 41.9
     - 59, 39.7
     - 57, 39.1
     - 16 before the stop at about 61;
       8 at 2 ps at 81
     - 73, 43.0
   * - Bench CPU (min), wall time (min)
     - 62.9, 65.0
     - 59.8, 60.0
     - 64.3, 66.5
     - at least 60 (parts printed), 68;
       stopped unfinished
     - 68.4, 70.5
   * - Load
     - 4.2 to 8.8
     - 2.4 to 7.3
     - 4.2 to 8.8
     - 1.4 to 9.2
     - 4.2 to 8.8
   * - lock_cycles, tdc_hold_lsb
     - 10, 0.35
     - 11, 0.46
     - 9, 0.27
     - not reached
     - 25, 0.29
   * - code_agreement_lsb, start_error_ps
     - 0.62, 19.88
     - 0.54, 19.88
     - 0.51, 19.92
     - not reached
     - 0.60, 19.91
   * - model_error_pct, power_mw
     - 7.06, 2.30
     - 2.87, 1.54
     - 8.87, 1.75
     - not reached
     - 3.34, 3.24
   * - vg and slow node, deck (V)
     - 0.33589, 0.16715
     - 0.35970, 0.17895
     - 0.31241, 0.15547
     - 0.35138, 0.17478 (held record at
       2 ps, code 2838, 15.2 ns)
     - 0.30149, 0.15009
   * - Same, ssa bench's operating point (V)
     - 0.33588, 0.16715
     - 0.35970, 0.17895
     - 0.31243, 0.15548
     - 0.35138, 0.17478
     - 0.30150, 0.15009

At every corner that finished, the loop met lock, hold and model agreement,
and the TDC code and the edge error agreed within 0.62 LSB. The deck's SSA
levels lay within 0.029 mV of the ssa bench's operating point, and within
0.002 mV in the held record of the unfinished run at ff_m40c.

11 Wall time of the loop corners
================================

CI's 80 minutes on eight cores leave each loop corner about 60 minutes on one
thread at a load of 6, since the spec stage lasts as long as its longest job
and the planted faults follow it. The four corners that ran at the 4 ps step
took 59.8 to 68.4 core-minutes and 60.0 to 70.5 minutes of wall time. The
table splits them by part, in CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Part
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_125c
   * - Fit (DC estimate and TDC bisection)
     - 8.9
     - 6.1
     - 9.0
     - 8.4
   * - Held passes
     - 12.5 (three)
     - 10.3 (two)
     - 18.2 (three)
     - 7.7 (two)
   * - Closed run
     - 40.5 (58 cycles)
     - 39.1 (59 cycles)
     - 37.1 (57 cycles)
     - 52.4 (73 cycles)

The closed run is 58 to 77 % of each corner. It already ends at the
judgement's last edge, 48 cycles after lock, so its length follows the lock
time (25 cycles at ff_125c). The held pass that is released is the first that
settles within 200 ppm, so a pass skipped or shortened would change the preset
code and with it every closed-loop figure. The TDC bisection (5.4 to 5.7
minutes) sets the gains and the model's thresholds. No part could therefore be
cut without moving a row's figure. The first pass lands 1478 to 4204 ppm below
5 GHz at every corner, so a first guess corrected by that offset would save one
pass of 4 to 7 minutes at tt_25c, ss_125c and ss_m40c, at the cost of new
figures there.

At ff_m40c the deck's own setting stopped at 0.16 ns in the first held pass,
the closed run at chgtol 5e-15 C stopped at 70.2 ns, about 16 cycles after
release, and the bench went on at 2 ps, where held passes at codes 2838
(−2038 ppm) and 2853 (+47 ppm) took 11.1 minutes and the closed cycles 81 s
each at a load near 9. The run was stopped unfinished after 68 minutes of wall
time, 8 cycles into that closed run. That corner sets the spec stage, and
CI's 80 minutes with five loop corners are not shown.

12 Sign-off record of e743d3c
=============================

``.ci/run`` of commit e743d3c ran on a fresh clone with an empty HOME on the
eight-core machine of section 5, with the loop at tt_25c, ss_m40c, ss_125c and
ff_125c. Beside it ran one ``make loop CORNER=ff_m40c`` and, in its last 40
minutes, up to three model benches, so the one-minute load was 5 to 9 over its
whole length. The table gives each bench's CPU from its own records.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_m40c
     - ff_125c
     - Core-minutes
   * - loop
     - 71.0
     - 64.2
     - 58.5
     - not run
     - 64.2
     - 257.9
   * - dco
     - 14.6
     - 11.4
     - 10.8
     - 19.4
     - 15.7
     - 72.0
   * - supply
     - 14.2
     - 13.0
     - 14.0
     - 12.6
     - 11.1
     - 64.9
   * - tdc
     - 3.6
     - 3.6
     - 3.4
     - 6.5
     - 3.4
     - 20.5
   * - ssa
     - 0.7
     - 1.2
     - 0.7
     - 0.4
     - 0.8
     - 3.7
   * - model
     - time-out
     - time-out
     - 11.1
     - time-out
     - 9.7
     - 20.9 and three
       15-minute time-outs

The logic bench took 2.8 CPU-minutes. The ``make loop CORNER=ff_m40c`` run of
e743d3c beside it, at a 2 ps step, took 120.9 CPU-minutes in 128 minutes of
wall time: fit 10.5, two held passes 12.6 and the closed run 96.0, 77.8 s a
closed cycle. It locked in 26 cycles, held 0.33 LSB and agreed with the model
within 0.76 %. At tt_25c the loop's fit took 6.1
CPU-minutes, its one held pass 6.5 (it landed 198 ppm from 5 GHz) and the
closed run 57.5 for 86 cycles, 40.1 s a closed cycle, which is this machine's
speed for the record. Lock came at cycle 38 there, against 10 in the run of
section 10, whose first held pass landed 3868 ppm low and whose third 15 ppm.

The spec stage started the five dco jobs and three supply jobs first and the
loop jobs 12 to 16 minutes in, so the stage lasted as long as that delay and
the loop at tt_25c. The model bench, which now bisects the TDC's thresholds
before its own runs, overran its 15-minute time-out at tt_25c, ss_m40c and
ff_m40c, and at tt_25c its slow-supply sweep, started from 0.8·VDD, also found
no operating point (note on the model bench's slow-supply sweep). The run
therefore ended SIGNOFF FAIL on the model rows at those corners. Commits 27e641e and
b4d7b8b set the model bench's time-out to 90 minutes and run the sweeps
outwards from the corner's supply. Rerun alone on b4d7b8b, the model bench
still stopped at tt_25c and had not ended at ss_m40c and ff_m40c, so the bench
now prints a stopped sweep and judges it by its own row. The whole
``.ci/run`` was not run again.

The run took 103 minutes of wall time, its spec stage 90 and its planted
faults 11, and 479 core-minutes of user time. The replica-length fault could
not be judged, because its row is missed without it, and the input-capacitor
fault's row had no value at ss_m40c, where the model bench timed out.
On a two-core machine, with the loop corners two at a time, the benches above
alone would need about 240 minutes, over CI's 120, so the two-core budget
stays open.

13 The run of 7520856
=====================

``.ci/run`` of 7520856 on a fresh clone (empty HOME, eight cores) took 42.4
minutes of wall time: about 1.2 for set-up, build and tests, 39.6 for the
spec stage and 1.6 for the planted faults. It ended SIGNOFF OPEN with the loop
at four corners and every model row met at all five. A ``make loop
CORNER=ff_m40c`` run ran beside it, so the load was 6 to 9 for most of the
stage. A closed cycle at tt_25c took 21.4 s, which is this machine's speed for
the record. The landing machine of e743d3c took 40.1 s, 1.9 times as long.

Three changes shortened the stage. The supply jobs now end about 4 minutes in,
so the first loop job starts then, where it started 12 to 16 minutes in
before. The first held pass lands within 200 ppm at every corner, so one pass
serves, and lock comes sooner (13 cycles at tt_25c against 38). The
input-capacitor fault now reruns the ssa bench rather than the model bench.

The table gives each bench's core-minutes from its own record.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_m40c
     - ff_125c
     - Sum
   * - loop
     - 28.1
     - 33.0
     - 26.3
     - not run
     - 27.9
     - 115.3
   * - dco
     - 5.3
     - 4.5
     - 4.1
     - 7.0
     - 6.5
     - 27.3
   * - supply
     - 4.0
     - 3.8
     - 3.8
     - 3.8
     - 3.2
     - 18.6
   * - tdc
     - 2.0
     - 1.9
     - 1.9
     - 3.4
     - 1.8
     - 10.9
   * - ssa
     - 0.4
     - 0.6
     - 0.4
     - 0.2
     - 0.4
     - 2.1
   * - model
     - 6.1
     - 9.3
     - 6.1
     - 7.9
     - 5.4
     - 34.9

The logic bench took 1.6 core-minutes and the planted faults about 6, so the
run took about 217 core-minutes. The loop's parts, in CPU minutes, were as
follows. The fit, which now includes one or two readings of the DCO deck
loaded as the loop deck (1.1 to 1.3 minutes), took 4.2 to 4.6. The one held
pass took 1.8 to 3.6, and the closed run 19.0 to 24.3 for 57 to 66 cycles at
20.0 to 22.0 s each. Lock came at 13, 18, 9 and 12 cycles at tt_25c, ss_m40c,
ss_125c and ff_125c, and the held passes landed at −168, +89, −1 and −42 ppm.

The ``make loop CORNER=ff_m40c`` run of 7520856 beside it, at a 2 ps step,
took 60.2 core-minutes: fit 7.2, one held pass 3.6 (+46 ppm) and the closed
run 47.5 for 71 cycles, 40.1 s a closed cycle. It locked in 23 cycles, held
0.34 LSB, agreed with the model within 1.3 % and its TDC code with the edge
error within 0.57 LSB. With that corner in sign-off the stage would last about
65 minutes here and CI about 70, within the 80 minutes on eight cores, but on
a machine as slow as the landing machine of e743d3c that corner alone would
take about 115 minutes, past CI's 120 with the rest of the run. Sign-off
therefore keeps the loop at four corners until a closed cycle at ff_m40c costs
about what one at 4 ps costs elsewhere.

On two cores the 217 core-minutes alone need about 110 minutes on this
machine, so the two-core budget stays open.

``.ci/run`` of c3a72e0, which differs from 7520856 in documents, the pending
list and a comment only, is the final sign-off run. It ran on a fresh clone
with nothing beside it, at a load near 8 in the two readings taken, and took
40.2 minutes (spec stage 37.5, planted faults 1.5). It ended SIGNOFF OPEN with
the same judged figures. The table gives each bench's core-minutes from its own
record in that run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_m40c
     - ff_125c
     - Sum
   * - loop
     - 27.7
     - 33.3
     - 26.1
     - not run
     - 27.6
     - 114.7
   * - dco
     - 5.4
     - 4.5
     - 4.0
     - 7.4
     - 6.9
     - 28.2
   * - supply
     - 4.0
     - 3.8
     - 3.8
     - 4.2
     - 3.5
     - 19.3
   * - tdc
     - 1.7
     - 1.7
     - 1.8
     - 3.3
     - 1.8
     - 10.3
   * - ssa
     - 0.4
     - 0.7
     - 0.4
     - 0.2
     - 0.4
     - 2.1
   * - model
     - 5.7
     - 8.7
     - 5.9
     - 7.5
     - 4.9
     - 32.7

The logic bench took 1.5 core-minutes and the planted faults about 6, about
215 core-minutes in all. The loop's closed run took 18.6 to 24.6 CPU minutes
for 57 to 66 cycles, 19.6 to 22.4 s a closed cycle (21.5 s at tt_25c).


14 The runs of e4b9f5b and 5861d5d
===================================

``.ci/run`` of 5861d5d on a fresh clone beside the shared folder (empty HOME,
eight cores, nothing else running, load up to 8.3) took 59.3 minutes of wall
time: about 1.2 for set-up, build and tests, 56.3 for the spec stage and 1.8
for the planted faults. It ended SIGNOFF OPEN with the loop at four corners.
The blocks are those of 7520856, and every figure of the loop, dco, tdc and
ssa benches repeats that run's. The supply bench now runs a third transient
at nominal supply at each of its three codes, and the model bench runs the
DCO at the ripple's peaks at ss_m40c and ss_125c.

An hour before, ``.ci/run`` of e4b9f5b on the same machine, whose benches do
the same work and gave the same figures to the last digit, took 44.1 minutes
and about 234 core-minutes. A closed cycle at tt_25c took 23.2 s then and
32.0 s in the run of 5861d5d, so the machine's own speed moved by 1.4 times
within the hour, and every bench's CPU time moved with it.

The table gives each bench's core-minutes in the run of 5861d5d from its own
record.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_m40c
     - ff_125c
     - Sum
   * - loop
     - 42.8
     - 49.8
     - 39.3
     - not run
     - 42.7
     - 174.6
   * - dco
     - 7.8
     - 6.2
     - 5.7
     - 10.6
     - 9.9
     - 40.2
   * - supply
     - 6.6
     - 6.1
     - 6.2
     - 7.1
     - 5.3
     - 31.3
   * - tdc
     - 2.6
     - 2.3
     - 2.3
     - 4.1
     - 2.2
     - 13.6
   * - ssa
     - 0.6
     - 0.7
     - 0.5
     - 0.3
     - 0.5
     - 2.6
   * - model
     - 10.3
     - 15.6
     - 11.9
     - 12.6
     - 8.0
     - 58.3

The logic bench took 1.9 core-minutes and the planted faults about 6.9, so the
run took about 330 core-minutes. In the run of e4b9f5b the sums were 127.1
(loop), 28.7 (dco), 22.4 (supply), 10.3 (tdc), 2.1 (ssa) and 38.0 (model),
about 234 in all. Against the run of 7520856 at its speed, the supply bench's
nominal runs add about 4 core-minutes and the model bench's ripple runs about
3. Neither run fits the 200 core-minutes of a two-core machine, and the loop
at five corners within 80 minutes on eight cores is not shown: ff_m40c alone
would take about 83 core-minutes at this run's speed, against 49.8 for its
longest job.

15 The run of e339fd7
=====================

``.ci/run`` of e339fd7 on a fresh clone beside the shared folder (empty HOME,
eight cores) took 73 minutes of wall time and ended SIGNOFF OPEN with the
loop at four corners. The blocks are those of 5861d5d, and every figure
repeats that run's. For its first 20 minutes it shared the machine with a
loop bench run and bench runs of a reverted design attempt (load 8 to 9),
and later the load was 3 to 8, so its CPU figures are those of a loaded
machine. A closed cycle at tt_25c took 35.4 s.

The table gives each bench's core-minutes in the run of e339fd7 from its own
record.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_m40c
     - ff_125c
     - Sum
   * - loop
     - 48.1
     - 57.6
     - 45.1
     - not run
     - 46.5
     - 197.3
   * - dco
     - 10.6
     - 8.9
     - 7.8
     - 14.4
     - 13.4
     - 55.1
   * - supply
     - 9.0
     - 8.4
     - 8.6
     - 9.6
     - 9.3
     - 44.8
   * - tdc
     - 3.9
     - 3.4
     - 3.8
     - 6.6
     - 3.6
     - 21.4
   * - ssa
     - 0.8
     - 1.3
     - 0.6
     - 0.3
     - 0.7
     - 3.9
   * - model
     - 11.6
     - 17.9
     - 12.4
     - 13.9
     - 9.5
     - 65.3

The logic bench took 3.3 core-minutes, so the benches of the spec stage took
about 391 core-minutes, and the planted faults 2.7 minutes of wall time more,
whose CPU was not summed. It does not fit the
200 core-minutes of a two-core machine, and the loop at five corners within
80 minutes on eight cores is not shown.


16 The run of b72d145
=====================

``.ci/run`` of b72d145 on a fresh clone beside the shared folder (empty HOME,
eight cores) took 62 minutes of wall time (spec stage 56.2, planted faults
4.2) and ended SIGNOFF OPEN with the loop at four corners. It is the first
run with the linear shunt. For its whole length it shared the machine with a
loop bench run at ff_m40c, so the load was 8 to 9 and its CPU figures are
those of a loaded machine. A closed cycle at tt_25c took 27.1 s.

The table gives each bench's core-minutes in the run of b72d145 from its own
record.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_m40c
     - ff_125c
     - Sum
   * - loop
     - 38.0
     - 46.5
     - 34.1
     - not run
     - 35.8
     - 154.4
   * - dco
     - 7.0
     - 6.3
     - 4.6
     - 12.6
     - 7.9
     - 38.3
   * - supply
     - 5.1
     - 5.9
     - 4.0
     - 6.5
     - 4.2
     - 25.7
   * - tdc
     - 2.6
     - 2.5
     - 2.3
     - 4.3
     - 2.2
     - 13.9
   * - ssa
     - 1.0
     - 4.2
     - 0.9
     - 1.2
     - 0.3
     - 7.6
   * - model
     - 7.1
     - 9.3
     - 8.4
     - 10.0
     - 6.6
     - 41.4

The logic bench took 1.9 core-minutes, so the benches of the spec stage took
about 283 core-minutes. The static estimate at ss_m40c now starts each code
of its network sweep from its own operating point, which took the estimate
there from 782.7 to 57.9 CPU-s in a bench run beside this one (note on shunt
linearity, section 7). The loop bench at ff_m40c beside it, at a 2 ps step,
took 74.3 core-minutes (51.3 s a closed cycle), against 46.5 for the longest
job of the run, the loop at ss_m40c. The run does not fit the 200
core-minutes of a two-core machine, and the loop at five corners within 80
minutes on eight cores is not shown.

17 The run of 73da624
=====================

``.ci/run`` of 73da624 on a fresh clone beside the shared folder (empty HOME,
eight cores) took 69 minutes of wall time (spec stage 63.0, planted faults
4.1) and ended SIGNOFF FAIL, because the ssa bench at ss_m40c passed its own
time-out of 5 minutes (note on the SSA bench time-out). Its blocks and
benches are those of b72d145. For its first 20 minutes a tuning-curve run of
two ngspice threads shared the machine, and the load was 8 to 10. A closed
cycle at tt_25c took 30.5 s.

The table gives each bench's core-minutes in the run of 73da624 from its own
record.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_m40c
     - ff_125c
     - Sum
   * - loop
     - 42.7
     - 52.3
     - 39.6
     - not run
     - 41.3
     - 176.0
   * - dco
     - 7.7
     - 6.9
     - 4.8
     - 14.5
     - 8.8
     - 42.7
   * - supply
     - 5.3
     - 6.5
     - 4.3
     - 7.8
     - 5.5
     - 29.4
   * - tdc
     - 2.6
     - 2.8
     - 3.3
     - 6.1
     - 3.3
     - 18.1
   * - ssa
     - 1.4
     - timed out at 5 minutes
     - 1.5
     - 1.6
     - 0.4
     - 4.9 and the time-out
   * - model
     - 7.7
     - 9.9
     - 9.0
     - 11.3
     - 6.9
     - 44.8

The logic bench took 1.9 core-minutes, so the benches that finished took
about 318 core-minutes. The run does not fit the 200 core-minutes of a
two-core machine. With the loop at ff_m40c, whose bench script run took 74.3
core-minutes beside the run of b72d145, the longest job would be 74 minutes
against 52 here, so the loop at five corners within 80 minutes on eight cores
is not shown.

18 The runs of 2b3b63b and 4426c57
==================================

``.ci/run`` of 4426c57 on a fresh clone beside the shared folder (empty HOME,
eight cores, no other job on the machine) took 52 minutes of wall time (spec
stage 48.0, planted faults 3.1) and ended SIGNOFF OPEN, exit 0. Its blocks
and benches are those of b72d145 with the ssa bench's time-out of 10 minutes;
it differs from 2b3b63b only in documents and in the text of pending reasons.
The load average, read twice, was 4.1 (one minute) and 5.7 (five minutes)
30 minutes into the run, and 3.3 and 2.2 at 50 minutes, when only the loop
at ss_m40c still ran. A closed cycle took 26.9 s at tt_25c, 26.2 at
ss_m40c, 24.8 at ss_125c and 26.7 at ff_125c. The ``.ci/run`` of 2b3b63b,
also with no other job beside it, gave the same figures in 57 minutes
(spec stage 52.4, planted faults 3.7) and about 283 core-minutes, 46.3 of
them the loop at ss_m40c.

The table gives each bench's core-minutes in the run of 4426c57 from its own
record.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - tt_25c
     - ss_m40c
     - ss_125c
     - ff_m40c
     - ff_125c
     - Sum
   * - loop
     - 36.5
     - 42.0
     - 32.4
     - not run
     - 33.7
     - 144.7
   * - dco
     - 6.7
     - 5.9
     - 4.3
     - 11.8
     - 7.6
     - 36.2
   * - supply
     - 4.9
     - 5.7
     - 3.8
     - 6.1
     - 4.1
     - 24.6
   * - tdc
     - 2.4
     - 2.1
     - 2.4
     - 4.2
     - 2.4
     - 13.4
   * - ssa
     - 1.1
     - 3.8
     - 0.9
     - 1.2
     - 0.3
     - 7.3
   * - model
     - 5.7
     - 7.7
     - 7.6
     - 8.9
     - 6.1
     - 36.1

The logic bench took 1.7 core-minutes, so the benches took about 264
core-minutes, over the 200 core-minutes of a two-core machine. The longest
job was the loop at ss_m40c, 42.0 core-minutes. The loop at ff_m40c, whose
bench script run took 74.3 core-minutes beside the run of b72d145, would be
the longest job by about 32 minutes, so the loop at five corners within 80
minutes on eight cores is not shown.
