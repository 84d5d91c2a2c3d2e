* ---------------------------------------------------------------------------
* ssa_op.sp    SSA alone at its operating point, every level printed
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

* The SSA's levels do not depend on its load at DC, and alone it reaches
* its operating point in a second at every corner, so these levels start
* the larger decks' operating point.
Vsup   vdd  0  {vdd}
Xen    0  vdd  vdd  en  BUFx2_ASAP7_75t_R
Xssa   vdd  vg  en  0  ssa
Cload  vg   0  {300f*cscale}

.control
op
print all
echo run_done
.endc
.end
