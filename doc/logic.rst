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

Reset is asynchronous and active low. While it is asserted the lines show the
preset code and the integrator holds the preset integrator. The loop runs from the
first edge after release. Band search, gain
normalisation, the sequencer and lock detection are not yet part of the logic.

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
   * - we, addr[3:0], wdata[31:0]
     - in
     - Register write, taken at the rising edge while we is 1
   * - write_error
     - out
     - Last write was refused
   * - row[30:0], col[30:0], fine[14:0]
     - out
     - DCR thermometer lines, active high
   * - band[1:0], shunt_en, n[4:0]
     - out
     - Ring band, shunt enable and divider modulus N in binary
   * - sel_clk[2:0], sel_strobe[2:0]
     - out
     - Phase selects of the clock and strobe muxes
   * - code[13:0]
     - out
     - Registered conductance index K = 256·row + 8·column + fine, for benches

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

4 Registers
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

Writes to addresses 9 to 15, and writes with bits set above a field, are refused.
The default gains (16, 10) and (24, 5) give kp = 1.0 and ki = 0.047 fine codes per
LSB, the design values at G = 0.2.

5 Fixed-point formats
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

6 Co-simulation wrapper
=======================

``bench/cosim/kavrel_cosim.sv`` wraps the logic for ngspice's d_cosim model with
Icarus Verilog. It has one 10-bit input vector, din, and carries a 97-bit output
vector, dout. Register writes are tied off, and the preset arrives as the
wrapper's parameters, which have the names of the reset parameters above
(N, BAND, PRESET_CODE, PRESET_INTEGRATOR, KP_MANTISSA, KP_SHIFT, KI_MANTISSA,
KI_SHIFT, SHUNT_EN, SEL_CLK, SEL_STROBE). The layout of both vectors is given
below.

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
   * - dout[30:0]
     - row[30:0]
   * - dout[61:31]
     - col[30:0]
   * - dout[68:62]
     - fine[6:0]
   * - dout[70:69]
     - band[1:0]
   * - dout[71]
     - shunt_en
   * - dout[76:72]
     - n[4:0]
   * - dout[79:77]
     - sel_clk[2:0]
   * - dout[82:80]
     - sel_strobe[2:0]
   * - dout[95:83]
     - code[12:0]
   * - dout[96]
     - Reserved for lock, 0

The Icarus shim of d_cosim passes at most 32 bits a port, and a wider port reads
as zeros. dout therefore leaves the wrapper as four ports in descending order,
dout3[96], dout2[95:64], dout1[63:32] and dout0[31:0], which keep its bit
numbering. d_cosim maps the instance's nodes onto the ports most significant bit
first, so the deck lists din[9] and dout[96] first.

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
   + delay=10p queue_size=1024
   Alogic [d_tdc6 d_tdc5 d_tdc4 d_tdc3 d_tdc2 d_tdc1 d_tdc0 d_early d_rst_n d_clk]
   + [dout96 dout95 ... dout0] logic

The input bridges must have equal thresholds. Between unequal thresholds the
bridge gives an unknown state, and Verilog counts both 0 to x and x to 1 as rising
edges, so the logic would be clocked twice a cycle.

7 Verification
==============

The checks below run under pytest (cocotb 2.1 with Icarus Verilog 13, Yosys 0.69
with read_slang, ngspice 45). All passed except the lines check of
test_rtl_cosim, which reads the wrapper's 7 fine lines and 13-bit code and fails
until the wrapper carries the 15 fine lines and the 14-bit code.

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
     - No x or z on any output in and after reset, one cycle from comparison to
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
       modulator's window and hysteresis, and a held integrator running away
   * - test_rtl_cosim
     - ngspice with the wrapper in d_cosim: static fields, code 2000, 2007, 2003
       after reset, a saturated late sample and a sample of +1.5 LSB, and lines
       that match the code
   * - test_rtl_synth
     - Yosys elaboration of every file, no latch and no logic loop after proc and
       after synthesis
   * - test_rtl_registers
     - Gain and preset encodings of ``model/registers.py``

Synthesis with the PDK's cells, timing and the closed-loop bench around the model
have not been run on this logic yet.
