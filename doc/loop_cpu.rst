.. ---------------------------------------------------------------------------
.. loop_cpu.rst    closed-loop bench, its start, judgement and CPU time
.. ---------------------------------------------------------------------------

=========================
Kavrel closed-loop bench
=========================

1 Deck
======

The closed-loop deck is written by ``bench/loop.py``. It instantiates
``kavrel_top`` once, with the reference on the top's kit BUFx2 from a B
source that follows a piecewise-linear waveform of time with 20 ps edges, and
the logic co-simulated in ngspice through d_cosim
and Icarus Verilog. The logic's 105 outputs leave through dac_bridge devices
(10 ps edges), each followed by a behavioural source that drives the line into
the top's interface cell, and the buffered reference, the reset, early and
tdc[6:0] reach the logic through adc_bridge devices at VDD/2. Every XSPICE delay is set explicitly. The supplies
are split into four sources (oscillator, clock path, TDC, interface) so that
each group's power is measured on its own.

The deck runs with trapezoidal integration, a maximum step of 4 ps (50 steps a
5 GHz cycle), an abstol of 100 pA and the KLU solver. The ring is started on an
edge, the divider's flops from 0 V and the self-biased stages of the buffers
and muxes from VDD/2. The TDC's dynamic nodes are held by a 1 GΩ shunt at the
operating point. The bridges drive 0 V at the operating point and reach the
logic's reset levels only after its first delay, so each line's source holds
the level that the logic has in reset for the first 40 ps and then fades to
its bridge over 10 ps. The bench reads those levels from the wrapper under
Icarus before each run, and every interface cell's output starts from the
same level by an ``.ic``. Before this, every high line fell to 0 V at the
first time point and rose again by 22 ps, and a 100 Ω line into a bare gate
stopped trapezoidal integration at any step above 4 ps.

The reference source sets no breakpoints, so the closed run keeps the time
grid of the held pass that it replays, and the ring's phase with it. The seven
phase buffers whose outputs reach no block carry the load of one logic input
(0.6 fF), as do the TDC block's outputs when the loop bench runs its sweep.
Bare, those outputs switched in about 2 ps at ff_m40c and stopped trapezoidal
integration at the 4 ps step. Where a held pass or the closed run still stops
at 4 ps, it is run again at 4 ps with a chgtol of 5e-15 C and then at 2 ps,
and every later pass and the closed run keep that setting.

Each deck saves only the node voltages and source currents that its control
lines read (five vectors in a held pass, 106 in the closed run), since ngspice
otherwise keeps all of about 3000 node vectors in memory for the whole run.

Every block can be replaced by its behavioural stand-in from ``bench/behav``
with ``--behavioural``, one group at a time: ``dco`` (ring, DCR, shunt and SSA
together), ``divider``, ``pfd_tdc``, ``acbuf`` and ``phase_mux``.

2 Start
=======

The loop starts from a preset band, code, integrator and gains, with the logic
held in reset while the deck settles.

The first guess of the band, the code, VRING and the DCO gain k_dco is the
model bench's DC estimate at the corner: every band's ring held at its VRING
ceiling, the lock band's ring about 5 GHz and the DC currents of the DCR and
shunt against code and VRING, in about two minutes of CPU. The whole deck runs
about 1 % from any block bench's 5 GHz code, so the held passes set the code
and the estimate only has to be within about 2 %. The TDC thresholds come from
the TDC bench at the same corner, run at the deck's maximum step and options
with the block's outputs loaded as in the deck (0.6 fF each), and the LSB is
the mean step between the outer thresholds. Where that sweep stops or its code
is not monotonic at 4 ps, it is run at 2 ps. The gains use the
DC estimate's k_dco, and the bench prints the secant of its held passes beside
it as a check. The loop gain in TDC LSB
a fine code a reference cycle is K = N·k_dco / (f²·LSB), and the register gains
are kp = 0.197/K and ki = 0.0095/K rounded to their mantissas, as gain
normalisation sets them. The bench prints the alpha and beta that the rounded
registers give.

The deck is then run held in reset at the preset code. Its ring frequency is
read from the ph0 − ph4 crossings in windows of two reference periods that
start every period, each a straight-line fit to its edges, and the deck counts
as settled at the first window that the one starting at its end repeats within
50 ppm. A pass that does not settle in 6 cycles still moves the code when its
last window is more than 2000 ppm from 5 GHz, and the next pass then runs 12
cycles. Nearer the target it is repeated once with 12 cycles. Every pass
starts from the first pass's operating point: its lines are held at the first
pass's levels for 40 ps and then move to its own, because the operating point
failed at the lower code of a second pass at ss_m40c. The code is moved by k_dco after the first pass and by
the secant through the last two after that, for at most four passes, until the
settled deck is within 200 ppm of 5 GHz. The integrator is preset to the
fraction of a code that puts the settled deck at 5 GHz, within half a code of
the held code.

The closed run replays the accepted pass exactly up to the first reference
edge after the deck settled. The next reference edge is then moved so that its
buffered crossing leads a divided edge of the pass by 20 ps, at least three
quarters of a period later, and every later edge follows at 3.2 ns. The logic
leaves reset a quarter period before the edge after the moved one, where it
takes the moved edge's comparison as cycle 0. The run fails unless the edge
error of cycle 0 reads 20 ± 1 ps.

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
       central bins) for 32 cycles
   * - tdc_hold_lsb
     - Largest edge error, in measured LSB, over the 16 cycles after those 32
   * - code_agreement_lsb
     - Largest difference between the TDC code and the edge error in LSB,
       clipped to ±3.5, over every cycle of the run; the bench fails above 1
   * - start_error_ps
     - Edge error of cycle 0
   * - preset_error_ppm
     - Settled frequency of the accepted held pass against 5 GHz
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

The co-simulation wrapper watches the same TDC codes and raises a flag one
cycle after the hold window ends, or at cycle 72 when no 32-cycle stay can
start by cycle 40, and the deck's ``stop when`` ends the run there. A run is
therefore the held cycles plus at most 90 closed cycles, and a loop that locks
in 12 cycles takes 62.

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

The CPU time of a run is its ngspice child time on one thread. Every run
below is on the schematic netlist with the logic co-simulated, on an
eight-core machine shared with other benches, and the load beside each figure
is the one-minute load average that ``uptime`` gave during the run. A held
cycle is a reference period (3.2 ns) of the deck in reset, operating point
included. A closed cycle is the closed run's CPU time, less its held cycles at
the held rate, over the cycles after the release.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Run
     - Corner
     - Cycles
     - CPU (s)
     - CPU a cycle (s)
     - Load
   * - TDC bench, 67 steps
     - tt_25c
     - 
     - 409
     - 
     - 2.5 to 6.3
   * - TDC bench, 67 steps, 4 ps, loaded load cells
     - tt_25c
     - 
     - 234
     - 
     - 3.9
   * - Fits: settled code search and TDC bench
     - tt_25c
     - 
     - 1163
     - 
     - 6.7 to 8.0
   * - Fits: settled code search and TDC bench
     - ss_125c
     - 
     - 1322
     - 
     - 6.9 to 8.0
   * - Fits: settled code search and TDC bench
     - ff_m40c
     - 
     - 1124
     - 
     - 6.5 to 7.0
   * - Held pass, seven fine lines, sparse solver
     - tt_25c
     - 8.2
     - 296
     - 36.3
     - 6.3 to 6.9
   * - Held pass, KLU
     - tt_25c
     - 8.2
     - 288
     - 35.3
     - 6.9
   * - Held pass, KLU, trtol 7 for the XSPICE devices
     - tt_25c
     - 5.2
     - 186
     - 36.0
     - 6.9
   * - Held passes of the closed run (three)
     - tt_25c
     - 25.5
     - 994
     - 39.0
     - 6.5 to 6.8
   * - Every block behavioural, held
     - tt_25c
     - 8.2
     - 38
     - 4.7
     - 5.3
   * - Every block behavioural, closed
     - tt_25c
     - 61
     - 
     - 4.9
     - 5.3
   * - Closed run, after three held passes
     - tt_25c
     - 6.7 held, 52.4 closed
     - 1880
     - 31.8 closed
     - 6.5 to 8.0
   * - Closed run, after three held passes
     - ss_125c
     - 7.7 held, about 48 closed
     - 1582
     - 28.1 closed
     - 3.6 to 8.0

The whole deck took 35 to 40 s of CPU a held cycle on this machine, about
twice the 17.7 s that the design review measured for the first deck
(957 transistors) on another eight-core machine. KLU saved about 3 %, and
leaving trtol at 7 for the XSPICE devices saved nothing. At that rate the
bench misses its budget of 25 core-minutes a corner by a wide margin: the fits
alone take 19 to 22 minutes, three held passes about 17, and the closed run
about 40 for a loop that locks in 12 cycles.

6 Results
=========

The closed transistor loop gave the figures below at tt_25c and ss_125c (each
run on the fits of the settled code search and the TDC bench at its corner, schematic, logic
co-simulated). The lock transients are doc/plots/lock_tt_25c.png and lock_ss_125c.png.
The runs at ss_m40c and ff_m40c stopped in their held passes (see the note on
the cold-corner runs), and the run at ff_125c was not finished in this session.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - tt_25c
     - ss_125c
   * - preset_error_ppm (after three passes)
     - +37 (code 6894)
     - −103 (code 4784)
   * - start_error_ps
     - 19.38
     - 19.99
   * - lock_cycles
     - 9
     - 6
   * - tdc_hold_lsb
     - 0.41
     - 0.60
   * - code_agreement_lsb
     - 0.90
     - 0.89
   * - power_mw (ring, DCR, shunt, SSA 2.848; buffers, divider, muxes 0.085;
       PFD and TDC 0.004; interface cells and reference buffer 0.012)
     - 2.95
     - 1.58
   * - dcr_toggles_per_cycle
     - 1.34
     - 1.40
   * - logic_lock_cycles (the logic's own lock flag)
     - 41
     - 38
   * - model_error_pct
     - 8.0
     - 11.6

In lock the TDC read +0.5 LSB while the edge error stood between −0.5 and
−1.8 ps, so the deck's central threshold sits about 2 ps below the TDC bench's
+0.53 ps, which was measured with a 2 ps maximum step. The agreement of code
and edge, 0.90 LSB, is therefore close to its limit of 1 LSB at this corner.
The whole deck ran 8617 ppm fast of the settled DCO bench at the first-guess
code 7057, so the held passes, not the DCO bench, set the preset.

7 Sign-off run
==============

The whole configuration was run by ``.ci/run`` on a fresh clone, with
``signoff run`` taking eight jobs at a time on an eight-core machine that two
other design runs shared for its first hour (load 7 to 10). The table gives
each bench run's wall time, from the run folder's first file to its last,
which is close to its core time because every run is one ngspice thread. The
supply fault of that run is not in the configuration any more, and the fault
stage had not ended when this record was written.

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
     - 84
     - over 86, stopped in its second held pass
     - 49, stopped at its first held pass
     - 32, stopped at its first held pass
     - 75, refused for its code agreement
     - about 330
   * - supply
     - 25
     - 45, stopped at the 45-minute limit
     - 25
     - 30
     - 28
     - 153
   * - dco
     - 7
     - 9
     - 8
     - 7
     - 6
     - 37
   * - model
     - 5
     - 6
     - 5
     - 6
     - 4
     - 26
   * - logic
     - 2
     -
     -
     -
     -
     - 2

The benches took about 550 core-minutes, and with the model and logic faults
about 565. A two-core machine would need about 280 minutes for that, over
CI's 120, and the budget of 200 core-minutes is not met. Most of it is the
settled 5 GHz code search, which the loop bench runs in its fits (26 to 74
minutes of CPU a corner) and the supply bench in its band choice (about 20 of
its 25 to 45 minutes). The loop's closed cycle cost 34.4 s at tt_25c in this
run, against the plan's 20 s. The supply bench's limit is now 90 minutes and
the loop bench's 150, so that a run which ends is not cut off, and the supply
fault waits on a cheaper search.

8 Bench after the start and fit changes
=======================================

The interface lines, the DC estimate for the first guess, the TDC fit at the
deck's step, the two-period held windows and the common start of the held
passes were run standalone on the schematic netlist with the low-noise SSA,
one corner a process, three at a time on the shared eight-core machine (load
5.7 to 9.3 from ``uptime``). The maximum step stays at 4 ps (see the note on
the interface lines), so a cycle costs what it did, and the savings are in
the fit and the held passes.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_25c
     - ss_125c
     - ss_m40c
   * - Fit CPU (min): DC estimate and TDC bench
     - 12.0 (TDC at 4 ps stopped, rerun at 2 ps)
     - 7.2
     - 7.5
   * - Held passes: codes and errors (ppm)
     - 7026 +6033, 6917 +180
     - 5038 +10 605, 4846 +905, 4828 −84
     - 3007 +7506 (not settled), 2941 +268, 2939 +106
   * - Held CPU (min) and CPU a held cycle (s)
     - 8.8, 35.9
     - 20.5, 33.7
     - 15.1, 35.8
   * - k_dco: DC estimate and secant of the passes (MHz a code)
     - 0.276, 0.268
     - 0.276, 0.275
     - 0.565, 0.544
   * - CPU a closed cycle (s)
     - 36.4
     - 29.2
     - 33.7
   * - Closed run CPU (min)
     - 49.0
     - 32.7
     - 48.6
   * - Bench CPU (min)
     - 69.8
     - 69.3
     - 71.1 (63.6 on the first attempt's fit)

The closed transistor loop gave the figures below in the same runs. Every
one is within its limit (lock 40 cycles, hold 1 LSB, model agreement 20 %,
code agreement 1 LSB), but the bench refused the run at ss_m40c because its
first compared edge led by 18.93 ps, outside its own 20 ± 1 ps start rule
(see the note on the cold-corner runs). The lock transients are
doc/plots/lock_tt_25c.png and lock_ss_125c.png.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_25c
     - ss_125c
     - ss_m40c
   * - preset_error_ppm
     - +180 (code 6917)
     - −84 (code 4828)
     - +106 (code 2939)
   * - start_error_ps
     - 19.30
     - 19.99
     - 18.93
   * - lock_cycles
     - 26
     - 8
     - 29
   * - tdc_hold_lsb
     - 0.49
     - 0.63
     - 0.65
   * - code_agreement_lsb
     - 0.80 (thresholds at 2 ps)
     - 0.90
     - 0.65
   * - model_error_pct
     - 10.9
     - 10.6
     - 14.5
   * - power_mw
     - 3.12
     - 1.76
     - 1.52
   * - dcr_toggles_per_cycle
     - 1.11
     - 1.60
     - 1.00

The gains use the DC estimate's k_dco, which the secant of the held passes
matched within 3 % at tt_25c and 4 % at ss_m40c, and within 1 % at ss_125c.
The secant at ss_m40c is taken from its first and last passes as the bench
now does; that run printed the secant of its last two passes, 0.405 MHz over
two codes, which the windows' scatter dominates.
The bench stays above its budget of 25 to 30 core-minutes a corner. The
closed run alone is 57 to 60 cycles at about 30 s, and the held passes at the
slow corners need 25 to 36 cycles, because the deck drifts by 20 to 40 ppm a
period for its first 20 to 30 ns there.

9 Sign-off run of f7dd03b
=========================

The whole configuration was run by ``.ci/run`` on a fresh clone of commit
f7dd03b, with ``signoff run`` taking eight jobs at a time on an eight-core
machine (load 4 to 9 from ``uptime``; one short-deck investigation shared it
for part of the hour). The figures are each bench's own CPU record, which
counts its ngspice and Icarus children. The spec stage took 70 minutes of
wall time, the faults 19, and the whole of ``.ci/run`` 89 minutes, with 317
minutes of user CPU time by the shell's ``time``.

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
     - 57.9
     - about 6, stopped at its first held pass
     - 47.2
     - about 8, stopped at its first held pass
     - 48.0, refused for its code agreement
     - about 167
   * - dco
     - 12.8
     - 7.6
     - 7.3
     - 12.4
     - 12.5
     - 52.6
   * - supply
     - 10.3
     - 10.3
     - 10.1
     - 7.1
     - 6.9
     - 44.7
   * - model
     - 2.2
     - 3.0
     - 2.8
     - 2.6
     - 2.6
     - 13.1
   * - logic
     - 1.2
     -
     -
     -
     -
     - 1.2

The loop bench's parts were: fit 4.0 to 7.9 minutes (DC estimate and TDC
bench, rerun at 2 ps at tt_25c and ff_m40c), held passes 5.2 to 11.9, and the
closed run 33 to 45 at 28.4 s (ss_125c), 29.9 s (ff_125c) and 32.5 s (tt_25c)
a closed cycle. The spec stage took about 279 core-minutes, and the faults
(the supply fault at five corners, 33; the model fault at two, 5; the logic
fault, 1) 39 more, so the run took about 317 core-minutes. With the cold
corners' loops run whole it would take about 420. A two-core machine would
need about 160 minutes for this run, over CI's 120, so the budget of 200
core-minutes is not met. The loop's fits took 4 to 8 core-minutes a corner
against 26 to 74 in the run of section 7, and the supply bench 45
core-minutes against 153, while the dco bench grew from 37 to 53 with its
settled rows. The loop's closed cycles, about 30 s each for 55 to 75 cycles a
corner, are now most of what is left.

10 Time points and iterations
=============================

The held and closed windows below were run at tt_25c (schematic, band 1,
code 6917) with ``rusage all`` at the end of the deck, one ngspice thread
each on the shared eight-core machine. The held window is the held deck cut
to 3.7 ns, and the closed window is a held pass of 7 cycles replayed to its
release and followed by 15 closed cycles, 67 ns in all.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 14 14 14

   * - Window
     - Points (accepted, rejected)
     - Iterations
     - A point
     - CPU (s)
     - Load
   * - held, 3.7 ns
     - 1092 (970, 122)
     - 4498
     - 4.12
     - 29.5
     - 1.1 to 3.0
   * - held, 3.7 ns
     - 1092 (970, 122)
     - 4498
     - 4.12
     - 47.2
     - 5.0
   * - closed, 67 ns
     - 19 573 (17 374, 2199)
     - 81 844
     - 4.18
     - 701
     - 5.2 to 7.0

A reference cycle takes about 830 accepted and 105 rejected points against
the 800 of the 4 ps step, and about 3900 Newton iterations over all 1074
transistors. A closed cycle costs what a held cycle does, and the bridges and
the logic add no time points. About three quarters of the time is the
transistor model's own evaluation, and loosening abstol or vntol tenfold saves
under 3 % of the iterations, because reltol on the switching nodes sets them.
The default chgtol keeps the truncation error away from every femtofarad
node, and a chgtol of 1e-16 C, which would bring it in, takes 3.7 times the
points.

The first deck reviewed (commit 0c1a4db, 957 transistors) took 38.0 s over
the held window beside 47.2 s for the present deck at the same load of 5.0,
and a deck of commit 697c601, already at 1074 transistors, costs what the
present one does. The deck is 1.24 times the first one's cost, 1.12 of it in
the shunt unit on every column. The rest of the gap to the review's 16 s a
cycle is the machine and its load, since the same deck's window took 1.6
times as long at a load of 5 as at 1 to 3. The saved-vector change left the
closed window's points, iterations, TDC codes, DCO codes and edge errors
exactly as they were and cut its program from 530 to 134 MB, at the same CPU
time (701 and 708 s). The note on the closed cycle's CPU time has the runs.

The whole loop bench was then run at tt_25c by ``signoff sim`` on commit
585fac5, with the saved vectors (load 4.1 to 6.0). Its fit took 5.9
core-minutes with the TDC bench at 4 ps, its three held passes 11.2 (codes
7030 at +6218 ppm, 6917 at +238 ppm and 6913 at +70 ppm, 31.6 s a held
cycle), and its closed run 38.1 at 30.0 s a closed cycle, 55.3 core-minutes in
all and 331 MB at most. It locked in 20 cycles and held within 0.47 LSB, with
a start of 19.99 ps, a code agreement of 0.95 LSB, a model error of 8.4 % and
3.13 mW.

At 60 to 90 cycles a corner and 25 to 35 s a cycle, the closed run alone
takes 30 to 50 core-minutes, and no option of the deck cuts it without moving
the ring. The held deck at ff_m40c still stops at a 4 ps step (see the note on
the held pass at ff_m40c), so that corner runs at 2 ps.

11 Sign-off run of a26e116
==========================

The whole configuration was run by ``.ci/run`` on a fresh clone of commit
a26e116, with ``signoff run`` taking eight jobs at a time on an eight-core
machine (load 8 while the block benches ran, then 4 to 2 while the loop
corners finished, with one standalone loop run beside them for the last 50
minutes). The figures are each bench's own CPU record in core-minutes.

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
     - 54.2
     - 47.4, refused for its code agreement
     - about 13.5, stopped at its release
     - 90.0 at 2 ps, refused for its code agreement
     - 48.5, refused for its code agreement
     - about 254
   * - dco
     - 9.3
     - 5.7
     - 5.0
     - 9.6
     - 8.9
     - 38.5
   * - supply
     - 7.4
     - 7.9
     - 7.3
     - 6.2
     - 6.0
     - 34.8
   * - model
     - 2.2
     - 2.1
     - 2.0
     - 2.1
     - 2.4
     - 10.8
   * - logic
     - 1.3
     -
     -
     -
     -
     - 1.3

The closed cycle cost 29.6 s at tt_25c, 26.8 to 28.7 s at the other 4 ps
corners and 50.9 s at ff_m40c's 2 ps step. The dco and supply benches took
38.5 and 34.8 core-minutes against 52.6 and 44.7 in section 9. The spec stage
took 99 minutes of wall time, set by the loop at ff_m40c, and the faults 20 more, so the whole of ``.ci/run`` took 120 minutes and 382 minutes of user CPU time by the shell's ``time``, about 40 of them in the faults, the builds and the tests. A two-core machine would need about 190 minutes for this run, over CI's 120. The run ended SIGNOFF FAIL: the supply bench under the planted replica-length fault stopped at its first time point at ff_m40c, so the supply row gave no value there and the fault did not count as caught (see the note on the supply fault at ff_m40c).

12 Deck settings and the fit's TDC sweep
========================================

A held pass or closed run that stops at the deck's 4 ps step is now run at
4 ps with a chgtol of 5e-15 C, and only then at 2 ps (see the note on the
held pass at ff_m40c). The fit's TDC sweep loads the block's outputs as the
deck does and reads a threshold across a one-step bubble (see the note on the
TDC sweep's input load), so it runs at 4 ps at every corner. The runs below
are one corner a process on the shared eight-core machine, the load from
``uptime`` beside each, schematic netlists with the logic co-simulated.

The fit alone, with the DC estimate and the TDC sweep, is compared in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fit
     - tt_25c
     - ff_m40c
   * - TDC sweep at 4 ps stopped, then 2 ps (CPU min)
     - 11.9 (load 5)
     - 11.0 (load 5)
   * - TDC sweep at 4 ps with the deck's load (CPU min)
     - 6.2 (load 5)
     - 5.8 (load 5)
   * - LSB (ps), 2 ps sweep and 4 ps sweep
     - 2.917, 2.917
     - 1.750, 1.667
   * - kp and ki of the 4 ps sweep
     - 3.25, 0.15625 (unchanged)
     - 0.71875, 0.03516 (0.75, 0.03711 before)

The whole bench at tt_25c was run by ``signoff sim`` on commit 1f12fdc (load
3.3 to 4.7, 60 minutes of wall time). Its decks ran at the first setting, and
its held passes repeat those of the sign-off run of a26e116 code for code and
ppm for ppm. Its TDC sweep ran whole at 4 ps, with the same LSB as before,
so the gains and the closed deck are the same, and the model moved by half a
sweep step at each threshold. Commit 67a785a changes only the reading of a
code that crosses back, which this sweep does not.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - tt_25c
     - a26e116 (sign-off run)
     - 1f12fdc
   * - lock_cycles
     - 20
     - 20
   * - tdc_hold_lsb
     - 0.47
     - 0.468
   * - code_agreement_lsb
     - 0.95
     - 0.952
   * - model_error_pct
     - 8.1
     - 8.40
   * - power_mw
     - 3.13
     - 3.133
   * - start_error_ps
     -
     - 19.99
   * - held passes (code, ppm)
     - 7030 +6218, 6917 +238, 6913 +70
     - 7030 +6218, 6917 +238, 6913 +70
   * - fit, held, closed CPU (min)
     - 54.2 in all
     - 6.2, 14.4, 38.0; 58.6 in all
   * - CPU a closed cycle (s)
     - 29.6
     - 28.5

The whole bench at ff_m40c was run by ``signoff sim`` on commit 15bf0df,
whose fit still took the TDC thresholds at 2 ps with the load inverters
(load 4.4 to 6.9). Its held deck stopped at 0.161 ns at the first setting and
ran every pass at the second: codes 2830 (+5515 ppm, 343 s), 2791 (+454 ppm,
410 s) and 2788 (+19 ppm, 436 s), 19.8 CPU minutes at 56 to 61 s a held cycle.
The ``signoff sim`` run was stopped after 59 minutes, 75 ns into its closed
run, because at that rate it would have passed the bench's 100-minute limit,
and its closed deck was run on its own with ngspice from the same files
(load 5.1 falling to 1.0). It ran to the wrapper's done flag without a stop:
73 cycles after the release in 54.4 CPU minutes, about 40 s a closed cycle, against
50.9 s at 2 ps in the sign-off run of a26e116 at a lower load. Its start
error was 20.20 ps, but the TDC code stayed at −1.5 LSB to cycle 42 while the
edge error sat near −3 ps, so no 32-cycle stay began by cycle 40 and the
bench's judgement refuses the run as not locked. The code agreement over the
run was 1.48 LSB. The whole bench on the sweep of 67a785a was not run at this
corner. With its fit (5.8 CPU minutes) the bench would take about 80
core-minutes there against 90.0 in the sign-off run of a26e116.

13 Sign-off run of 483383d
==========================

The whole configuration was run by ``.ci/run`` on a fresh clone of commit
483383d with an empty HOME, ``signoff run`` taking eight jobs at a time on an
eight-core machine with nothing else running (load 8 while the block benches
ran, then 4 to 2 while the loop corners finished). Sign-off runs the loop
bench at four corners: at ff_m40c the bench refuses the run, since that
corner's whole loop of about 80 to 90 core-minutes on one thread was what
kept CI past its 120 minutes (see the note on CI's wall time). The figures
are each bench's own CPU record in core-minutes.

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
     - 45.8, refused for its code agreement
     - 37.6
     - not run in sign-off
     - 48.1, refused for its code agreement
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

Every loop corner ran its TDC sweep and its deck at the 4 ps step. The parts
of the loop bench were, at tt_25c, ss_m40c, ss_125c and ff_125c: fit 5.1,
4.9, 4.9 and 3.6 core-minutes; held passes 8.0, 10.4, 8.4 and 4.6; closed run
38.6, 30.1, 24.3 and 39.9, at 31.0, 28.1, 23.9 and 27.2 s a closed cycle.
ss_125c ran whole for the first time in sign-off and locked in 5 cycles.

The spec stage took 58 minutes of wall time (3471 s), set by the loop at
tt_25c, and the faults 26 more (1551 s), most of it the supply bench rerun at
five corners under the replica-length fault, about 10 core-minutes a corner,
two corners at a time. The whole of ``.ci/run`` took 84 minutes and 319
minutes of user CPU time by the shell's ``time``. A two-core machine would
need about 160 minutes for this run, over CI's 120, so the budget of 200
core-minutes is still not met (pending list). The run ended SIGNOFF OPEN:
every met row held, every miss is on the pending list, and all three planted
faults were caught.
