# Model bench: TDC LSB from the Vernier line

The model bench needs the TDC's LSB at each corner, for the loop gain that normalisation sees and for the TDC's quantization noise. The transfer bench (bench/tdc.py) sweeps the phase error in 0.5 ps steps over 69 reference cycles, and one run of it took 410 s of CPU at tt_25c (schematic, eight-core machine at a load of about 5). That is more than the model bench's whole budget of 6 CPU-minutes a corner.

The model bench therefore drives one edge into both inputs of pfd_tdc, each through a kit BUFx2 with 100 Ω of source resistance, and reads when the edge reaches each tap of the two lines. A sampler flips where the reference tap leads the divided tap by its setup time, so each threshold is the arrival difference at its pair plus one common offset, and the LSB follows from the first and last pairs. At tt_25c this gave a mean LSB of 3.01 ps (3.07 ps over the two bins about zero) in 4 s of CPU, against 2.92 ps from the transfer sweep, whose 0.5 ps steps leave about ±0.08 ps on its LSB. At ss_125c it gave 4.88 ps against the review's 4.75 ps. The common offset is not measured, and it does not enter the loop's gain or its noise.
