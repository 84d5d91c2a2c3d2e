* ---------------------------------------------------------------------------
* ssa_start.sp    SSA start from a supply ramp with en raised
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice
.param drop   = 0.2
.param t_ramp = 1u
.param t_en   = 1u
.param t_stop = 5u

* ---------------------------------------------------------------------------
* Supply, lines and enable
* ---------------------------------------------------------------------------
* The supply ramps from zero and the line inverters ride on it. Every row
* is on, the heaviest load on vg, and en comes from a kit buffer whose
* input rises at t_en, as the logic's enable does.
Vsup   vdd  0  pwl(0 0 {t_ramp} {vdd})
Xon    0  vdd  vdd  line_on   INVx1_ASAP7_75t_R
Xoff   0  vdd  0    line_off  INVx1_ASAP7_75t_R
Ven    ein  0  pwl(0 0 {t_en} 0 {t_en + 20p} {vdd})
Xen    0  vdd  ein  en        BUFx2_ASAP7_75t_R

* ---------------------------------------------------------------------------
* Amplifier and its load
* ---------------------------------------------------------------------------
Xssa   vdd  vg  en  0  ssa

Xshunt vring_s vg en
+ line_on   line_on   line_on   line_on   line_on   line_on   line_on   line_on
+ line_on   line_on   line_on   line_on   line_on   line_on   line_on   line_on
+ line_on   line_on   line_on   line_on   line_on   line_on   line_on   line_on
+ line_on   line_on   line_on   line_on   line_on   line_on   line_on
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ 0 shunt
Vrs    vring_s  0  pwl(0 0 {t_ramp} {vdd - drop})

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Gear integration at a 1 ns step. Trap at this step stalled with a time
* step too small on the bias and line nodes at switching events.
.options method=gear
.tran 1n {t_stop} 0 1n

.control
run
let last     = length(v(vg)) - 1
let vg_end_v = v(vg)[last]
let p_end_v  = v(xssa.p)[last]
let vdd_v    = v(vdd)[last]
print vg_end_v p_end_v vdd_v
set wr_vecnames
wrdata ssa_start.txt v(vg) v(en)
echo run_done
.endc
.end
