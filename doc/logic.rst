.. ---------------------------------------------------------------------------
.. logic.rst    loop logic datasheet
.. ---------------------------------------------------------------------------

============
Kavrel logic
============

1 Design
========

The logic runs on the rising edge of the 312.5 MHz reference clock. At each edge it
samples the TDC thermometer code and the early/late sign of the PFD, passes them
through the PI loop filter, the second-order delta-sigma modulator and the
thermometer decode, and loads the new DCR lines into one output register. The
comparison made at reference edge k therefore sets the DCR code at edge k+1, and
the filter and modulator states update on that same edge. There is no input
register, because the TDC's own retiming flops settle before the next edge.

The modules are listed below, one a file in ``rtl/``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - kavrel_logic
     - Top, reference clock domain
   * - loop_filter
     - PI filter with saturation persistence and anti-windup
   * - dsm2
     - Coarse/fine split and second-order error-feedback modulator on the fine bank
   * - thermo_decode
     - Coarse and fine counts to row, column and fine thermometer lines, registered
   * - registers
     - Configuration registers with range-checked writes
   * - sequencer
     - Start-up: preset start, or the SSA's wait, band search, code search, loop
       closed at a safe gain, gain normalisation and final gains; one retry;
       cal_fail with the failing step; the SSA's enable
   * - band_search
     - Band choice by counting outq over a window of reference cycles
   * - gain_norm
     - Closed-loop measurement of the loop gain and the gains that follow from it
   * - lock_detect
     - Lock after 32 cycles within ±1 LSB, loss of lock once locked
   * - tdc_error
     - TDC thermometer to the phase error in half LSB, saturation and the ±1 LSB
       class, one instance in each module that reads the TDC

Reset is asynchronous and active low. While it is asserted the lines show the
preset code and the integrator holds the preset integrator. The SSA's enable
(shunt_en) is low in reset when the logic calibrates, and follows the shunt
enable bit when it starts from the preset, so that a deck held in reset keeps
its SSA at its operating point. From the first edge after release the logic
either runs the loop from the preset or calibrates, as section 4 describes.

The ports of ``kavrel_logic`` are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Reference clock, rising edge
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - early
     - in
     - 1 when the divided edge came before the reference edge
   * - tdc[6:0]
     - in
     - TDC thermometer, tdc[k] = 1 when dt > (k - 3) LSB
   * - outq
     - in
     - Divided clock ÷16 from the divider, f/(16·N), asynchronous
   * - we, addr[3:0], wdata[31:0]
     - in
     - Register write, taken at the rising edge while we is 1
   * - write_error
     - out
     - Last write was refused
   * - row[30:0], col[30:0], fine[14:0]
     - out
     - DCR thermometer lines, active high
   * - band[1:0], n[4:0]
     - out
     - Ring band and divider modulus N in binary
   * - shunt_en
     - out
     - Enable of the SSA and the shunt: the shunt enable bit, held low in reset
       of a calibrating start and in START (section 4.1)
   * - sel_clk[2:0], sel_strobe[2:0]
     - out
     - Phase selects of the clock and strobe muxes
   * - code[13:0]
     - out
     - Registered conductance index K = 256·row + 8·column + fine, for benches
   * - lock
     - out
     - Lock, section 5
   * - cal_fail
     - out
     - Calibration failed, DCR parked
   * - step[2:0]
     - out
     - Start-up step in progress, or the step that failed while cal_fail is 1

2 Loop filter
=============

The DCO's conductance index is K = 8·C + F, where C = 32·row + column is the
coarse count (0 to 1023) and F is the number of fine lines on (0 to 15). A fine
cell is an eighth of a column cell, so K counts fine steps, and the filter works
in these fine codes.

The phase error is taken from the number of ones in the thermometer, in half LSB
so that it stays an integer: e2 = 2·ones − 7, which is odd and lies between −7
and +7. With e = e2/2 in LSB, the filter is

.. math::

   I[n] = I[n-1] + k_i\,e[n], \qquad y[n] = I[n] + k_p\,e[n],

so that D(z) = kp + ki/(1 − z⁻¹), the form of the loop analysis with
α = kp·G and β = ki·G. G is the loop gain in TDC LSB per fine code per reference
cycle, as measured by the benches. The design values are α = 0.197 and
β = 0.0095.

When the TDC is saturated (ones = 0 or 7) the error is set to ±3.5 LSB by the
early/late sign, with early = 1 giving −3.5 LSB. The proportional term always
takes it. The integrator takes a saturated error only from the eighth
consecutive saturated cycle of one sign (parameter PERSISTENCE = 8). A change of
sign, a sample inside the linear range or a preset load starts the count again,
and an unsaturated error is always integrated. A phase step then passes through
saturation without winding the integrator up, while a frequency error beyond the
proportional path's reach is still integrated away. The persistence was chosen
with the edge-by-edge model, as the table below shows (tt_25c DCO gain of
0.536 MHz a fine code, gains on the register grid, lock counted as the first cycle
after which the TDC stays within ±1 LSB for the rest of a 300-cycle run).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Persistence
     - Lock from ±20 ps at LSB 2, 3, 4.75 ps (cycles)
     - Worst lock from ±20 ps with ±200 to ±300 ppm, LSB 2 ps (cycles)
     - Return from ±1500 ppm at LSB 2, 3, 4.75 ps (cycles)
   * - 1
     - 33, 26, 6
     - 45
     - 148, 82, 33
   * - 6
     - 33, 10, 7
     - 47
     - 186, 98, 38
   * - 7
     - 39, 10, 7
     - 36
     - 197, 102, 39
   * - 8
     - 28, 10, 7
     - 37
     - 211, 101, 40
   * - 10
     - 15, 10, 7
     - 37
     - 219, 103, 42
   * - held
     - 16, 10, 7
     - 59
     - runs away

A persistence of 8 locks every 20 ps start within ±300 ppm of the preset inside
37 cycles at a 2 ps LSB, where 6 takes 47 and 7 leaves one cycle of margin. Each
further cycle of persistence slows the return from a large frequency error by
about 4 %.

Both the integrator and the output y are clamped to fine codes 1 to 8198, one fine
step inside both ends of K, and never wrap. The integrator also holds when the
present output I[n−1] + kp·e[n] already sits at a clamp and the increment points
further out.

Each gain is a 5-bit mantissa m from 16 to 31 and a 4-bit shift s from 0 to 15,
worth m·2^(s−14) fine codes per LSB. The range is 0.000977 to 62 fine codes per
LSB, and the rounding error of the mantissa is at most 3.1 %. The
``gain_registers`` function in ``model/registers.py`` returns the nearest pairs
for given kp and ki, and ``gains`` returns the values of a pair.

3 Modulator and decode
======================

The modulator dithers the fine bank alone. It holds the coarse count C while the
fine target t = y − 8·C stays within 1 ≤ t < 14. Outside that window, C is set
to floor((y − 3)/8), clamped to 0 to 1023, which places t between 3 and 11. For
any departure of less than 5 fine codes beyond the window this is a move of one
column, and a move back needs 5 fine codes of travel the other way, so a locked
loop settles on one column and toggles fine lines only.

The second-order modulator quantizes t to a whole number of fine lines with the
noise transfer function (1 − z⁻¹)². It keeps the dropped fraction r of the last
two cycles and adds 2·r[n−1] − r[n−2] before truncating, so that its output lies
between floor(t) − 1 and floor(t) + 2, inside 0 to 15 for any t in the window,
and its mean equals t. A move of C leaves the residues in place, so K = 8·C + F
carries the same shaped error as a modulator on the whole of y. F is clamped so
that K stays within 1 to 8198 (F of at least 1 at C = 0 and at most 14 at
C = 1023).

A restarting register write clears both residues and loads the preset code as it
stands: C = floor((K − 3)/8) and F = K − 8·C, so that the preset code 5887 shows
735 columns and 7 fine lines.

The decode registers 31 row lines with C >> 5 on, 31 column lines with C & 31 on
and 15 fine lines with F on, lowest index first, together with K.

4 Start-up and calibration
==========================

The calibrate register (reset parameter CALIBRATE) selects one of two starts,
which the sequencer runs after reset and after every restarting register write.

With calibrate clear the start is a preset start, as the co-simulation wrapper
uses it. Only the SSA's wait, band search and code search read outq, so a preset
start runs the same whether or not outq is connected until it loses lock, and the
wrapper may leave outq, lock, cal_fail and step unconnected. The loop closes at
the first edge on the preset band, code, integrator and gains, and a restarting
write reloads them. The preset stands for a
calibration made before at the same corner, so lock detection is enabled at once.
This is the preset path's rule: an explicit preset start is the only start that
skips calibration, and its lock is still asserted only after 32 cycles within
±1 LSB. With calibrate set, lock stays low through every step below, even though
the TDC stays in range for 256 cycles while the loop runs at the safe gains.

With calibrate set the sequencer runs the steps in the table below, in the order
listed. The step output gives the step in progress, and the step that failed once
cal_fail is asserted.

.. list-table::
   :header-rows: 1
   :widths: 6 20 44 30

   * - Step
     - Name
     - Action
     - Failure
   * - 0
     - Start
     - SSA's enable low for 32 cycles, DCR parked (section 4.1)
     - None
   * - 6
     - SSA wait
     - SSA's enable raised, 1024 cycles counted, then outq counted over windows
       of 1024 cycles until the SSA reads settled (section 4.1)
     - Eight windows without a settled reading
   * - 1
     - Band search
     - DCR open loop at each band's ceiling code, slowest band first, and then at
       the floor code of the band taken (section 4.2)
     - No band reaches the target with margin, or the floor of the band taken
       runs above it
   * - 2
     - Code search
     - Binary search of the coarse count between the floor and the band's
       ceiling by timing outq (section 4.3)
     - None, the search always ends
   * - 3
     - Loop closed at a safe gain
     - DCR held half a column under the code found until the divided edge passes
       through the TDC's range, then the loop closed at the safe gains until the
       TDC stays out of saturation for 256 cycles (section 4.4)
     - 4096 cycles without either
   * - 4
     - Gain normalisation
     - Loop gain measured over 4096 cycles, kp and ki computed (section 4.5)
     - No traversal of the TDC range either way, or a gain outside the registers'
       range
   * - 5
     - Tracking
     - Normalised gains written to the kp and ki registers, integrator reloaded
       with the value held through step 4, lock detection enabled
     -

A calibration may retry once. When the SSA wait times out or band search finds
no band, the sequencer returns to the start, so that the SSA's enable drops and
the SSA precharges again, and runs the wait and band search anew. A failure after
the retry, and any failure of steps 3 and 4, parks the DCR at coarse count 16
(K = 132) in band 0 and holds cal_fail and the failing step until a restarting
write or a reset. Steps 3 and 4 are not retried, because by then the SSA has read
settled and band search has found a band. A write of N, band, preset code,
preset integrator, shunt enable or calibrate drops lock at the next edge and
restarts the selected start, because each of them moves the frequency or the
code that the loop needs. Loss of lock (section 5) enters the start, and
so the SSA's wait, in either start, with the retry available again. With
calibrate set, a cold start at every N takes 19 600 to 23 500 reference cycles
(63 to 75 µs) in the logic bench, about 10 400 of them in code search and at
least 3104 in the start and the SSA's wait.

The sequencer's states are listed below with the step they report and what they
drive.

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 14 30

   * - State
     - Step
     - DCR
     - SSA's enable
     - Leaves
   * - START
     - 0
     - Parked, K = 132 in band 0
     - Low
     - After 32 cycles, to SSA_SETTLE
   * - SSA_SETTLE
     - 6
     - Parked
     - Shunt bit
     - After 1024 cycles, to SSA_READY
   * - SSA_READY
     - 6
     - Parked
     - Shunt bit
     - Settled reading to BAND_SEARCH, timeout to START or FAILED
   * - BAND_SEARCH
     - 1
     - Each band's ceiling, then the floor
     - Shunt bit
     - Band found to CODE_SETTLE, none to START or FAILED
   * - CODE_SETTLE, CODE_WAIT, CODE_COUNT, CODE_DECIDE
     - 2
     - Code probed
     - Shunt bit
     - Search ended to ALIGN
   * - ALIGN
     - 3
     - Half a column under the code found, nudged
     - Shunt bit
     - Crossing to CLOSE, 4096 cycles to FAILED
   * - CLOSE
     - 3
     - Loop at the safe gains
     - Shunt bit
     - 256 cycles in range to NORMALISE, 4096 cycles to FAILED
   * - NORMALISE
     - 4
     - Held integrator with its offset
     - Shunt bit
     - Gains set to TRACK, failure to FAILED
   * - TRACK
     - 5
     - Loop at the final or preset gains
     - Shunt bit
     - Loss of lock to START
   * - FAILED
     - Failing step
     - Parked
     - Shunt bit
     - Restarting write or reset

A restarting write leads to START with calibrate set and to TRACK with it clear.
After reset the sequencer is in START with calibrate set, and in TRACK with it
clear.

4.1 SSA wait
------------

The SSA's vg must have settled before band search counts the DCO, because a vg
left high makes the shunt take the ring's current, and band search then finds no
band. While its enable is low the SSA holds vg at vss, which turns the shunt off,
and precharges its slow nodes, so that it settles within a few microseconds of
the enable's rise.
The sequencer therefore holds the enable low in reset and through the 32 cycles
of START (100 ns), and raises it on entry to the wait if the shunt enable bit is
set. The enable is registered from the next state, so a restarting write of the
bit can't pulse it in the cycle before START.

The wait lasts SSA_WAIT = 1024 reference cycles (3.28 µs) from the enable's rise.
The SSA is designed to settle within it at every corner from a supply ramp, and
the ssa bench judges its settling time against this number, which it reads as
``SSA_WAIT_CYCLES`` in ``model/registers.py``. A longer wait would buy margin at
the cost of every cold start and every recalibration, to which 1024 cycles add
about 15 %, and the readiness check below catches an SSA that settles late.

A readiness check follows, with the DCR at the parked code. It counts the rising
edges of outq over windows of 1024 cycles, and the SSA reads settled once two
consecutive windows agree within one count and both reach 3 counts. A count
within one of the last is what a steady ring gives, because a window holds either
the floor or the ceiling of its mean count. The parked code runs band 0 at about
2.0 GHz at tt_25c, about 25 counts a window at N = 16 and 41 at N = 10, so one
count is 2.5 to 4 % of frequency. The floor only has to tell a running ring
from a stalled one, which gives no edge. At 3 counts a window it passes any ring
above 0.23 GHz at N = 16, far below the parked code's frequency. A ring still
moving by more than a count a window, or stalled, keeps the check going, and
after eight windows (26 µs) it times out.

4.2 Band search
---------------

Band search counts the rising edges of outq, synchronised by two flops, over a
window of 1024 reference cycles at one code. Because outq runs at f/(16·N), the
target gives 64 edges in the window at every N, and outq stays below half the
reference rate up to 25 GHz at N = 10, so no band top can alias. The bands are
tried from band 0, the slowest, at each band's ceiling code, and the first whose
ceiling gives at least 68 edges (the target plus 6.25 %) is taken. Its floor code
(coarse count 16) must then give at most 60 edges. The target therefore lands as
high in its band's codes as the margin allows, where the DCO step a code is
smallest.

The ceilings are the parameters CEILING_0 to CEILING_3 of band_search, in coarse
counts, and are set nowhere else. They keep the lock code where the DCR drops at
least 0.15 V. The table gives each value and its source.

.. list-table::
   :header-rows: 1

   * - Band
     - Ceiling (K)
     - Source
   * - 0 to 2
     - 720 (5764)
     - Under the 0.15 V drop ceilings that the lock estimate gives at ss_m40c,
       the lowest of the five corners (codes 7114, 7142 and 7052). The band
       overlap leaves the codes above 5764 unused, so the ceilings keep their
       first value
   * - 3
     - 925 (7404)
     - Band 3's top code reads 70.7 counts at ss_125c and N = 16, 2 counts over
       the threshold. It lies above the lock estimate's ceiling at ss_m40c,
       code 6845, where band 3 holds only N = 14 to 16 at codes far under that
       limit, so every lock code keeps its drop

Band 3 is taken only at the slow corners. Its margins, and the floor's, are
given in the datasheet's frequency plan.

4.3 Code search
---------------

Code search halves the range of coarse counts from the floor to the band's
ceiling, about ten probes. Each probe settles for 16 cycles, waits for a rising
edge of outq and then counts the reference cycles that 64 periods of outq take,
which is 1024 at the target for every N. Timing outq in reference cycles resolves
1/1024 of frequency in 1024 cycles, where counting outq over the same window
resolves 1/64. A probe that reaches twice the target's cycles is taken as slow,
so a stopped outq cannot hang the search. The result C is the lowest coarse count
that runs at or above the target, within the resolution.

4.4 Closing the loop
--------------------

The DCR is held at K = 8·C − 4, half a column under the code found, so that it
runs within half a column of the target and the divided edge slides past the
reference edge by at most 4·G LSB a cycle (with G the loop gain of section 2).
The loop is closed at the first sample inside the TDC's range, which is 6 LSB wide
and cannot be stepped over for G up to about 1.3. A divided edge that has not
arrived after 512 cycles is nudged by one column towards the nearer crossing,
which the early/late sign gives, and again after every further 512 cycles, up to
two columns from the code found. Code search resolves 1/1024 of frequency, which
is more than a column where the DCO step is small (about 700 ppm a column in
band 1 at tt_25c near K = 3960), so K = 8·C − 4 can run up to a column fast and
a single nudge can leave a drift of about 0.3 ps a cycle. The nudges follow the
early/late sign, so a nudge that has turned the drift towards the crossing is
followed by one that speeds it up. Closing at a crossing
matters at low loop gain: in the logic bench, with the loop closed at an arbitrary phase and G = 0.05, the
bang-bang pull-in from up to half a reference period swung by ±1.4 ns and had not
settled after 4096 cycles.

The integrator is loaded with K = 8·C − 4 and the filter runs with the safe gains,
kp = 0.5 and ki = 0.0234 fine codes per LSB (pairs (16, 9) and (24, 4)), half the
design gains at G = 0.2. The loop is then stable up to four times that loop gain
(α = 0.4), and it still pulls in a residual of about 1000 ppm at a quarter of it.
At a quarter of the loop gain the integrator takes about 200 cycles to settle, so
the step ends only after 256 cycles in a row out of saturation.

4.5 Gain normalisation
----------------------

Normalisation measures G, the loop gain in TDC LSB per fine code per reference
cycle, with the loop closed around the TDC. At the start of the step the
integrator's value is held, and the code becomes that value plus a known offset
of ±1 fine code, through the modulator, so that the DCR runs one fine code fast
or slow of the frequency the loop had found. The sign of the offset turns when the
TDC passes +2 LSB (offset up) or −2 LSB (offset down), so the phase runs a
triangle inside the TDC's range at G LSB a cycle either way, whatever G is. The
offset stays inside the code range, because the held value lies within the
filter's clamps and the modulator's window keeps the coarse count. Each traversal
is timed from the first sample within ±2 LSB after a turn to the next turn, which
is exactly 4 LSB of phase. The cycle of each turn, in which the VRING pole takes
part of the step, falls outside the timed traversals.

Over 4096 cycles the traversals up (n_up in t_up cycles) and down (n_down in
t_down cycles) give

.. math::

   G = 2\left(\frac{n_{up}}{t_{up}} + \frac{n_{down}}{t_{down}}\right),

the mean of the two rates, so that a held value slightly off the centre, which
speeds one direction and slows the other, cancels to first order. The gains
follow as kp = α/G and ki = β/G (α = 0.197, β = 0.0095). The logic computes them
with one sequential 28-bit divider (four divisions of 28 cycles) and rounds each
to the nearest mantissa and shift, as ``gain_pair`` in ``model/registers.py``
does. A measurement with no traversal in one direction, or a gain outside
0.000977 to 62 fine codes per LSB, fails the step.

A direct correlation of the TDC code with an alternating offset was tried first in
a model of this step, and read the gain 0.3 to 9 times too high or low: a 1 LSB
TDC quantizes the small swings that keep a loop of 4 times the nominal gain in
range, and the VRING pole removes up to a third of a one-cycle step. Timing
whole traversals between thresholds avoids both. The gain errors that the logic
bench measured are given in section 9.

5 Lock detection
================

Lock detection is enabled only while the sequencer is tracking, after step 5 or
after a preset start, and any disable clears lock and its counts. Lock is asserted
at the edge that samples the 32nd consecutive TDC code within ±1 LSB, which means
the two central bins (3 or 4 ones). Once asserted it holds until loss of lock.

Loss of lock is armed only while lock is asserted, so the saturated cycles of a
normal pull-in can never restart calibration. It counts the saturated cycles
(0 or 7 ones) in which the integrator can't act: those before a saturation of
one sign has lasted the filter's persistence, and those with the filter output at
a code clamp. Sixteen such cycles with no unsaturated cycle between them drop lock
and re-enter calibration through the start and the SSA's wait (section 4). A count of every saturated cycle would not do, because
a 1 % supply step at 0.139 to 0.15 %/% saturates the TDC for 61 to 70 cycles in a
row while the integrator removes it (edge-by-edge model, loop gains of ff_m40c,
tt_25c and ss_125c), and that step must return within ±1 LSB with lock held. A
frequency jump that slips cycles breaks the saturation of one sign every few
cycles, and a clamped code never moves, so both lose lock.

6 Registers
===========

Every register resets to a parameter of ``kavrel_logic``, so that a bench can set
the preset without writing. A write outside the legal values leaves the register
unchanged and asserts write_error, which stays asserted until the next accepted
write. An accepted write to a register marked as restarting reloads the preset at
the next edge: the code takes the preset code for one cycle, the integrator takes
the preset integrator and the persistence count starts again. The preset code and
the preset integrator are in fine codes of K. Their legal range, 8 to 8168, fits
the registers' 13 and 28 bits, so PRESET_CODE and PRESET_INTEGRATOR keep those
widths. The registers are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 8 22 20 22 22 6

   * - Address
     - Register
     - Field
     - Legal values
     - Reset parameter
     - Restarts
   * - 0
     - N
     - wdata[4:0]
     - 10 to 16
     - N
     - yes
   * - 1
     - Band
     - wdata[1:0]
     - 0 to 3
     - BAND
     - yes
   * - 2
     - Preset code
     - wdata[12:0]
     - 8 to 8168
     - PRESET_CODE
     - yes
   * - 3
     - Preset integrator
     - wdata[27:0]
     - 8·2^15 to 8168·2^15
     - PRESET_INTEGRATOR
     - yes
   * - 4
     - kp
     - shift wdata[8:5], mantissa wdata[4:0]
     - mantissa 16 to 31
     - KP_MANTISSA, KP_SHIFT
     - no
   * - 5
     - ki
     - shift wdata[8:5], mantissa wdata[4:0]
     - mantissa 16 to 31
     - KI_MANTISSA, KI_SHIFT
     - no
   * - 6
     - Shunt enable
     - wdata[0]
     - 0 or 1
     - SHUNT_EN
     - yes
   * - 7
     - Clock phase select
     - wdata[2:0]
     - 0 to 7
     - SEL_CLK
     - no
   * - 8
     - Strobe phase select
     - wdata[2:0]
     - 0 to 7
     - SEL_STROBE
     - no
   * - 9
     - Calibrate
     - wdata[0]
     - 0 or 1
     - CALIBRATE
     - yes

Writes to addresses 10 to 15, and writes with bits set above a field, are refused.
Normalisation writes its gains into the kp and ki registers when it ends, so they
read back the gains in use. A restart in a preset start reloads the preset as
section 4 describes, and a restart with calibrate set starts calibration with the
SSA's wait. The shunt enable bit reaches the shunt_en output one cycle after the
write, and is held off there in START (section 4.1).
The default gains (16, 10) and (24, 5) give kp = 1.0 and ki = 0.047 fine codes per
LSB, the design values at G = 0.2.

7 Fixed-point formats
=====================

The formats used along the loop are listed below. Fine codes are the units of the
14-bit conductance index K.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Format
     - Unit
   * - Error e2
     - signed 5 bits
     - half TDC LSB, −7 to +7
   * - kp·e and ki·e terms
     - signed 26 bits
     - 2⁻¹⁵ fine code, (e2·m) << s
   * - Integrator, filter output
     - unsigned Q14.15
     - fine code
   * - Preset integrator
     - unsigned Q13.15
     - fine code
   * - Modulator residues
     - unsigned Q0.15
     - fine code
   * - Coarse count C, fine count F
     - unsigned 10 bits, unsigned 4 bits
     - column, fine code
   * - Code K
     - unsigned 14 bits
     - fine code
   * - Preset code
     - unsigned 13 bits
     - fine code

8 Co-simulation wrapper
=======================

``bench/cosim/kavrel_cosim.sv`` wraps the logic for ngspice's d_cosim model with
Icarus Verilog. It has one 11-bit input vector, din, and carries a 111-bit output
vector, dout. Register writes are tied off, and the preset arrives as the
wrapper's parameters, which have the names of the reset parameters above
(N, BAND, PRESET_CODE, PRESET_INTEGRATOR, KP_MANTISSA, KP_SHIFT, KI_MANTISSA,
KI_SHIFT, SHUNT_EN, SEL_CLK, SEL_STROBE). CALIBRATE stays 0, so the logic
starts from the preset and shunt_en follows SHUNT_EN through a held reset, which
keeps the deck's SSA at its operating point while the deck settles. Its run
monitor, set by LOCK_STAY,
HOLD_WINDOW and LOCK_LIMIT, raises done once the loop bench's lock and hold can
be decided, so that ngspice can stop the run. The layout of both vectors is
given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bits
     - Signal
   * - din[0]
     - clk
   * - din[1]
     - rst_n
   * - din[2]
     - early
   * - din[9:3]
     - tdc[6:0]
   * - din[10]
     - outq
   * - dout[30:0]
     - row[30:0]
   * - dout[61:31]
     - col[30:0]
   * - dout[76:62]
     - fine[14:0]
   * - dout[78:77]
     - band[1:0]
   * - dout[79]
     - shunt_en
   * - dout[84:80]
     - n[4:0]
   * - dout[87:85]
     - sel_clk[2:0]
   * - dout[90:88]
     - sel_strobe[2:0]
   * - dout[104:91]
     - code[13:0]
   * - dout[105]
     - lock
   * - dout[106]
     - cal_fail
   * - dout[109:107]
     - step[2:0]
   * - dout[110]
     - done, from the run monitor

The Icarus shim of d_cosim passes at most 32 bits a port, and a wider port reads
as zeros. dout therefore leaves the wrapper as four ports in descending order,
dout3[110:96], dout2[95:64], dout1[63:32] and dout0[31:0], which keep its bit
numbering. d_cosim maps the instance's nodes onto the ports most significant bit
first, so the deck lists din[10] and dout[110] first.

The wrapper is compiled with its preset as parameters. It must come first on the
command line, because the RTL has no timescale of its own and inherits the
wrapper's 1 ps.

.. code-block:: text

   iverilog -g2012 -Wall -Wno-timescale -s kavrel_cosim \
       -Pkavrel_cosim.N=12 -Pkavrel_cosim.PRESET_CODE=2000 ... \
       -o build/cosim/kavrel_cosim.vvp bench/cosim/kavrel_cosim.sv rtl/*.sv

The deck loads it as follows, with every XSPICE delay set.

.. code-block:: text

   .model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
   .model to_analog dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p
   .model logic d_cosim simulation="ivlng" sim_args=["build/cosim/kavrel_cosim.vvp"]
   + delay=10p queue_size=4096
   Alogic [d_outq d_tdc6 d_tdc5 d_tdc4 d_tdc3 d_tdc2 d_tdc1 d_tdc0 d_early d_rst_n d_ref]
   + [dout110 dout109 ... dout0] logic

The input bridges must have equal thresholds. Between unequal thresholds the
bridge gives an unknown state, and Verilog counts both 0 to x and x to 1 as rising
edges, so the logic would be clocked twice a cycle.

9 Verification
==============

The checks below run under pytest (cocotb 2.1 with Icarus Verilog 13, Yosys 0.69
with read_slang, ngspice 45). All passed in the last run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Checks
   * - test_rtl_loop_filter
     - Step response against a sequence worked by hand (kp = 4, ki = 0.3125), the
       saturated error integrated from the eighth cycle of one sign, the count
       restarted by a change of sign, a linear sample and a load, both clamps
       reached without wrapping with the integrator holding there
   * - test_rtl_dsm2
     - Mean within 2/256 of the input over 256 cycles, output within −1 to +2 codes
       with the column held, preset split, a column move at t = 14 and back below
       t = 1, the model's modulator bit for bit, clamps at 1 and 8198
   * - test_rtl_thermo_decode
     - Every coarse count and every fine count decoded and registered, reset value
   * - test_rtl_kavrel_logic
     - Preset start (CALIBRATE = 0): no x or z on any output, status outputs
       included, in and after reset, one cycle from comparison to
       code, both clamps through the modulator without wrapping, refused and
       accepted writes, restart from the preset. Closed loop around the model's
       DCO, divider and TDC, with the codes equal to the model's own run bit for
       bit: ±20 ps starts at LSB of 2, 3 and 4.75 ps locking within 40 cycles with
       no row or column line toggling from 32 cycles after lock, and a preset
       1500 ppm off and a 1 % supply step in lock (0.15 %/%) at the loop gains of
       ff_m40c (1.83 ps, 1.64 times) and ss_125c (4.75 ps, 0.63 times) returning
       within ±1 LSB with the edge never beyond 120 ps
   * - test_loop_model
     - The same cases on the model alone, the filter's persistence and clamps, the
       modulator's window and hysteresis, a held integrator running away, and the
       SSA start term's DCO factor with vg held, high and low, its decay, the stall
       and refused settings
   * - test_rtl_cosim
     - ngspice with the wrapper in d_cosim: static fields, code 2000, 2007, 2003
       after reset, a saturated late sample and a sample of +1.5 LSB, and lines
       that match the code
   * - test_rtl_synth
     - Yosys elaboration of every file, no latch and no logic loop after proc and
       after synthesis
   * - test_rtl_registers
     - Gain and preset encodings of ``model/registers.py``
   * - test_logic_bench
     - The logic bench's reading of cocotb results (passed, failed and errored
       cases, a missing, empty or cut-off file refused), and a short run of the
       bench: both reset cases, the calibration that can't succeed and the
       refused writes
   * - test_logic_plant
     - The bench's plant: outq at f/(16·N) at 5, 9 and 10 GHz, a new N taken at
       the next divided edge, TDC codes and early sign for late, early and
       half-LSB edges, pairing with the nearest divided edge, supply step, loop
       gain of a linear band, row step, the SSA's enable low running the shunt
       off, its rise starting vg and the decay after it, the default SSA settled
       within the wait, a stalled ring giving no divided edge, a vg kick, refused
       inputs
   * - test_logic_measure
     - Lock cycle, hold, worst gain error in both orders, the band band search
       may take and runs of step codes, on known sequences, and refused inputs

Synthesis with the PDK's cells and timing have not been run on this logic yet.

9.1 Logic bench
---------------

The logic bench (``bench/logic.py``, cases in ``tests/logic/``) closes the loop
between kavrel_logic under Icarus and a plant built from the model's equations:
the DCO segments with the VRING pole, the supply sensitivity and the TDC of
``model/loop.py``. Its own divider loads a new N at each divided edge, gives outq
as the divided clock ÷16, and pairs each reference edge with the nearest divided
edge, so that an open-loop search leaves the phase anywhere within half a
reference period. Band curves are the dco bench's tuning curves at tt_25c
(nine codes a band, interpolated monotonically), or linear bands where a case
sets the loop gain. With the shunt off, the plant runs 8 % faster, an assumption
of the bench. The plant's SSA follows shunt_en. It starts settled, holds vg at
vss while the enable is low, which runs the ring as the shunt bit off does, and
from the enable's rise starts vg at a departure from its level that decays with
a settling time. The shunt takes 8 % of the ring's current with vg at its level
and e-folds per 40 mV, and the DCO is taken as proportional to the current left,
so the ring stops once vg is about 104 mV high. By default vg starts at vss
(0.336 V low) and settles with a time constant of 0.3 µs, within 10 ppm of its
frequency by the end of the wait. The bench prints failures, cases and unknown_after_reset (output
bits that are x or z in reset or in the 64 cycles after it, in both builds),
which signoff reads as logic.failures, logic.cases and logic.unknown_after_reset,
and a line for each failed case. It runs two
builds of the logic, one with CALIBRATE = 1 and one with CALIBRATE = 0, as the
wrapper has it.

Every calibrated case must reach lock through the SSA's wait and all five steps,
with lock never asserted outside tracking. Each band search must follow at least
1024 cycles of wait and two readiness windows with the SSA's enable at the shunt
bit, after a START of at least 32 cycles with it low, and a case without a retry
has exactly one band search. The case must then hold the TDC within ±1 LSB with
lock asserted for 64 cycles, take the band that section 4.2 predicts from the
plant, lock below its band's ceiling, and set kp and ki within ±8 % of α/G and
β/G at the plant's own loop gain at the lock code. The harness reads the
ceilings, the floor and the SSA's wait from the logic itself. The last full run
(``signoff sim`` of the logic bench, commit 177bb50) gave the results below: 37 cases,
no failure, no unknown bit, 202 s of CPU on an eight-core machine at a load of
5.7 to 7.0. With band 3's ceiling at K = 7404, ``make logic`` at commit 9414df7 again
gave 37 cases with no failure and no unknown bit, in 176 s of CPU at a load of
about 4, and the cold starts, the late SSA, N = 10 with band 0 at 6.34 GHz and
the row-boundary case gave the gain errors and cycles to lock of the table.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Case
     - Result
   * - Cold start, N = 10 to 16 (tuning curves, 3 ps); N = 12 and 14 open the
       two mode-change cases below
     - Bands 0, 0, 1, 1, 2, 2, 2; G from 0.093 to 0.131; gain errors −1.4,
       +1.1, +1.2, −0.6, +2.0, −1.7 and −2.1 %; 19 584 to 23 479 cycles to lock
   * - Target no band reaches (curves at half frequency)
     - Band search failed, retried once through the start and the wait, failed
       again; cal_fail with step 1, DCR parked at K = 132 in band 0, no lock
   * - SSA's enable in reset and START of a calibrating start
     - Low in reset and for the 32 cycles of START, high from the wait's first
       cycle
   * - SSA's enable in a held reset of a preset start
     - High through 16 cycles of reset with the clock running and after release
   * - SSA_WAIT against the model's ``SSA_WAIT_CYCLES``
     - Equal, 1024
   * - SSA ready late: vg 0.3 V high at the enable's rise, settling with 2 µs
       (ring stalled for 2.1 µs, 1 % slow at 8 µs)
     - Read settled after 4096 cycles (the wait and three windows), no retry,
       calibrated and locked in band 2 with a gain error of +2.0 %, 23 674
       cycles from reset
   * - SSA never ready: vg 0.3 V high and held, ring stalled
     - Two starts, each followed by a wait that timed out after 9216 cycles;
       cal_fail with step 6, DCR parked at K = 132 in band 0, no band search, no
       lock
   * - N written 12 to 16 and 16 to 10 in lock
     - Lock dropped at the next edge, calibrated again and locked at each N
   * - Shunt enable off and on again in lock
     - Lock dropped at the next edge, calibrated again and locked each time, the
       SSA's enable low through the wait with the bit off
   * - Loop gain 0.25 and 4 times nominal (G = 0.05 and 0.80)
     - Gain errors +1.5 and +1.5 %
   * - TDC LSB of 2 and 4.5 ps
     - G = 0.149 and 0.066, gain errors −2.1 and −2.1 %
   * - Column of 400 ppm (250 kHz a fine code, G = 0.053), 0.41 of code
       search's resolution, with 5 GHz at K = 4000 and at K = 4007
     - Held at coarse 500, 499, 498, two nudges down, crossing after 1055 cycles,
       and at 501 with no nudge, crossing after 497; gain errors +1.5 % in both
   * - N = 10 with band 0 reaching 6.34 GHz at its ceiling
     - Band 0 taken from a count at 6.34 GHz, gain error −2.5 %
   * - Lock code at the first code of row 20, 2 fine codes of step a row
     - Gain error −1.6 %, no row line toggling in lock
   * - ±20 ps from a preset at LSB 2, 3 and 4.75 ps
     - Lock cycles 26, 27, 10, 11, 7 and 7, lock flag 31 cycles later, no loss of
       lock
   * - Preset ±1500 ppm off
     - Back within ±1 LSB for 32 cycles from cycles 98 and 99, worst edge 68 ps
   * - 1 % supply step in lock, up and down (0.139 %/%)
     - Back within ±1 LSB from cycles 86 and 89 after the step with lock held,
       code moved by −14.8 and +15.0 fine codes as the sensitivity predicts
   * - 4 % frequency jump in lock
     - Loss of lock after 16 saturated cycles the integrator can't act on, START
       with the SSA's enable low, the wait, calibrated again and locked
   * - vg kicked 0.15 V high in lock, ring stalled until the SSA pulls vg back
     - Loss of lock 48 cycles after the kick, START with the SSA's enable low,
       the wait, calibrated again and locked
   * - Preset lock rule
     - Lock 31 cycles after the TDC lock cycle from a preset; with calibrate then
       set, lock low until tracking
   * - 15 out-of-range writes in lock
     - Each refused with write_error, no register changed, lock held; a phase
       select write accepted with lock held; a write of N drops lock
   * - Reset, both builds
     - No unknown output bit

The bench's fault, ``tests/faults/logic_lock_late.patch``, makes lock_detect
compare the registered in-range count instead of the count that includes the
present cycle, so lock comes one cycle late. Applied to a copy of the project
with the SSA's wait it gave logic.failures = 7 of 37 cases (the six phase-step
cases and the preset lock rule, 248 s of CPU at a load of 6.4).

9.2 Model bench cold starts
---------------------------

The model bench runs a cold start at every N from 10 to 16 with the logic under
Icarus, around the plant it measures at the corner (schematic blocks). The table
gives its cold starts with the SSA's wait, from one ``signoff sim`` run of the
bench at each corner. The plant's SSA settles with the default time constant of
0.3 µs, so every cold start reads it settled after the wait and two windows.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 54

   * - Corner
     - Failures
     - Bands, N = 10 to 16
     - Gain errors and cycles to lock
   * - ss_125c
     - 0 of 7
     - 2, 2, 3, 3, 3, 3, 3
     - −0.5 to +4.1 % at G = 0.032 to 0.064; 21 993 to 24 612 cycles
   * - ss_m40c
     - 0 of 7
     - 1, 2, 2, 2, 3, 3, 3
     - +0.8 to +4.1 % at G = 0.074 to 0.119; 20 644 to 24 234 cycles
   * - tt_25c
     - 0 of 7
     - 0, 0, 1, 1, 1, 2, 2
     - +0.6 to +4.2 % at G = 0.079 to 0.117; 19 621 to 22 583 cycles
   * - ff_m40c
     - 0 of 7
     - 0 at every N
     - +0.7 to +3.4 % at G = 0.245 to 0.558; 19 882 to 21 526 cycles
   * - ff_125c
     - 0 of 7
     - 0, 0, 0, 0, 0, 0, 1
     - +0.7 to +3.3 % at G = 0.101 to 0.216; 20 048 to 21 965 cycles

At tt_25c the bench's cold starts took 76.7 s of CPU with the wait (19 621 to
22 583 cycles) against 69.2 s without it (16 641 to 19 909 cycles), and the whole
bench 338.8 s against 340.4 s, at loads of 5.5 and 1.1 to 4.6 on an eight-core
machine.

The model bench now also checks each cold start's band against the band rule
(datasheet, section 4). In its runs of 56bc7b4 band search took 2 at N = 14 at
tt_25c and ss_m40c, where the table above shows 1 and 3. The lower band's top
code reads 67.9 and 67.3 counts there on the bench's curves, within 1.5 of 68, so
either band is legal and outq's phase decides.
