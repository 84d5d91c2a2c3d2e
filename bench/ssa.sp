* ---------------------------------------------------------------------------
* ssa.sp    SSA ripple gain and replica match into a shunt and DCR
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice
.param row  = 27
.param drop = 0.2

* ---------------------------------------------------------------------------
* Supply and lines
* ---------------------------------------------------------------------------
* The ripple enters as the supply's AC source, so vg/vdd is the gain. Every
* line comes from a kit inverter on vdd, as the logic drives it, and rows
* below row are on. Columns and fine cells are off.
Vsup   vdd  0  dc {vdd} ac 1
Xoff   0  vdd  0    line_off  INVx1_ASAP7_75t_R
Xen    0  vdd  vdd  en        BUFx2_ASAP7_75t_R

Vr0   r0   0  {row > 0 ? vdd : 0}
Xr0   0  vdd  r0   row_n0   INVx1_ASAP7_75t_R
Vr1   r1   0  {row > 1 ? vdd : 0}
Xr1   0  vdd  r1   row_n1   INVx1_ASAP7_75t_R
Vr2   r2   0  {row > 2 ? vdd : 0}
Xr2   0  vdd  r2   row_n2   INVx1_ASAP7_75t_R
Vr3   r3   0  {row > 3 ? vdd : 0}
Xr3   0  vdd  r3   row_n3   INVx1_ASAP7_75t_R
Vr4   r4   0  {row > 4 ? vdd : 0}
Xr4   0  vdd  r4   row_n4   INVx1_ASAP7_75t_R
Vr5   r5   0  {row > 5 ? vdd : 0}
Xr5   0  vdd  r5   row_n5   INVx1_ASAP7_75t_R
Vr6   r6   0  {row > 6 ? vdd : 0}
Xr6   0  vdd  r6   row_n6   INVx1_ASAP7_75t_R
Vr7   r7   0  {row > 7 ? vdd : 0}
Xr7   0  vdd  r7   row_n7   INVx1_ASAP7_75t_R
Vr8   r8   0  {row > 8 ? vdd : 0}
Xr8   0  vdd  r8   row_n8   INVx1_ASAP7_75t_R
Vr9   r9   0  {row > 9 ? vdd : 0}
Xr9   0  vdd  r9   row_n9   INVx1_ASAP7_75t_R
Vr10  r10  0  {row > 10 ? vdd : 0}
Xr10  0  vdd  r10  row_n10  INVx1_ASAP7_75t_R
Vr11  r11  0  {row > 11 ? vdd : 0}
Xr11  0  vdd  r11  row_n11  INVx1_ASAP7_75t_R
Vr12  r12  0  {row > 12 ? vdd : 0}
Xr12  0  vdd  r12  row_n12  INVx1_ASAP7_75t_R
Vr13  r13  0  {row > 13 ? vdd : 0}
Xr13  0  vdd  r13  row_n13  INVx1_ASAP7_75t_R
Vr14  r14  0  {row > 14 ? vdd : 0}
Xr14  0  vdd  r14  row_n14  INVx1_ASAP7_75t_R
Vr15  r15  0  {row > 15 ? vdd : 0}
Xr15  0  vdd  r15  row_n15  INVx1_ASAP7_75t_R
Vr16  r16  0  {row > 16 ? vdd : 0}
Xr16  0  vdd  r16  row_n16  INVx1_ASAP7_75t_R
Vr17  r17  0  {row > 17 ? vdd : 0}
Xr17  0  vdd  r17  row_n17  INVx1_ASAP7_75t_R
Vr18  r18  0  {row > 18 ? vdd : 0}
Xr18  0  vdd  r18  row_n18  INVx1_ASAP7_75t_R
Vr19  r19  0  {row > 19 ? vdd : 0}
Xr19  0  vdd  r19  row_n19  INVx1_ASAP7_75t_R
Vr20  r20  0  {row > 20 ? vdd : 0}
Xr20  0  vdd  r20  row_n20  INVx1_ASAP7_75t_R
Vr21  r21  0  {row > 21 ? vdd : 0}
Xr21  0  vdd  r21  row_n21  INVx1_ASAP7_75t_R
Vr22  r22  0  {row > 22 ? vdd : 0}
Xr22  0  vdd  r22  row_n22  INVx1_ASAP7_75t_R
Vr23  r23  0  {row > 23 ? vdd : 0}
Xr23  0  vdd  r23  row_n23  INVx1_ASAP7_75t_R
Vr24  r24  0  {row > 24 ? vdd : 0}
Xr24  0  vdd  r24  row_n24  INVx1_ASAP7_75t_R
Vr25  r25  0  {row > 25 ? vdd : 0}
Xr25  0  vdd  r25  row_n25  INVx1_ASAP7_75t_R
Vr26  r26  0  {row > 26 ? vdd : 0}
Xr26  0  vdd  r26  row_n26  INVx1_ASAP7_75t_R
Vr27  r27  0  {row > 27 ? vdd : 0}
Xr27  0  vdd  r27  row_n27  INVx1_ASAP7_75t_R
Vr28  r28  0  {row > 28 ? vdd : 0}
Xr28  0  vdd  r28  row_n28  INVx1_ASAP7_75t_R
Vr29  r29  0  {row > 29 ? vdd : 0}
Xr29  0  vdd  r29  row_n29  INVx1_ASAP7_75t_R
Vr30  r30  0  {row > 30 ? vdd : 0}
Xr30  0  vdd  r30  row_n30  INVx1_ASAP7_75t_R

* ---------------------------------------------------------------------------
* Amplifier and its loads
* ---------------------------------------------------------------------------
* The shunt array is vg's load. Each array has its own VRING source at the
* drop, so i(vrs) is the shunt's current and i(vrd) the DCR's, and their
* ratio in the ripple band is the match A*g_m,sh*R_dcr. The two currents
* flow in opposite directions through their sources.
Vissa  vdd  vdd_ssa  0
Xssa   vdd_ssa  vg  en  0  ssa

Xshunt vring_s vg en
+ row_n0    row_n1    row_n2    row_n3    row_n4    row_n5    row_n6    row_n7
+ row_n8    row_n9    row_n10   row_n11   row_n12   row_n13   row_n14   row_n15
+ row_n16   row_n17   row_n18   row_n19   row_n20   row_n21   row_n22   row_n23
+ row_n24   row_n25   row_n26   row_n27   row_n28   row_n29   row_n30
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ 0 shunt
Vrs    vring_s  0  {vdd - drop}

Xdcr vdd vring_d
+ row_n0    row_n1    row_n2    row_n3    row_n4    row_n5    row_n6    row_n7
+ row_n8    row_n9    row_n10   row_n11   row_n12   row_n13   row_n14   row_n15
+ row_n16   row_n17   row_n18   row_n19   row_n20   row_n21   row_n22   row_n23
+ row_n24   row_n25   row_n26   row_n27   row_n28   row_n29   row_n30
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ line_off  line_off  line_off  line_off  line_off  line_off  line_off
+ dcr
Vrd    vring_d  0  {vdd - drop}

* one shunt unit and one DCR column fin, as the blocks size them, for the
* match of a unit against a fin
Nunit  vring_u  vg    su   0    nmos_slvt l=235n  nfin=1
Rsu    su       0  {18.8k*rscale}
Csu    su       0  {cwire}
Vru    vring_u  0  {vdd - drop}
Nfin   vring_f  0     vdd  vdd  pmos_rvt  l=138n  nfin=1
Vrf    vring_f  0  {vdd - drop}

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The operating point failed at ff_m40c from ngspice's own start, so the
* lines start at their levels and the SSA at the levels of ssa_op.sp,
* which the bench writes to nodeset.spice.
.include nodeset.spice
.nodeset v(line_off)={vdd} v(en)={vdd}
.nodeset v(row_n0)={row > 0 ? 0 : vdd}
.nodeset v(row_n1)={row > 1 ? 0 : vdd}
.nodeset v(row_n2)={row > 2 ? 0 : vdd}
.nodeset v(row_n3)={row > 3 ? 0 : vdd}
.nodeset v(row_n4)={row > 4 ? 0 : vdd}
.nodeset v(row_n5)={row > 5 ? 0 : vdd}
.nodeset v(row_n6)={row > 6 ? 0 : vdd}
.nodeset v(row_n7)={row > 7 ? 0 : vdd}
.nodeset v(row_n8)={row > 8 ? 0 : vdd}
.nodeset v(row_n9)={row > 9 ? 0 : vdd}
.nodeset v(row_n10)={row > 10 ? 0 : vdd}
.nodeset v(row_n11)={row > 11 ? 0 : vdd}
.nodeset v(row_n12)={row > 12 ? 0 : vdd}
.nodeset v(row_n13)={row > 13 ? 0 : vdd}
.nodeset v(row_n14)={row > 14 ? 0 : vdd}
.nodeset v(row_n15)={row > 15 ? 0 : vdd}
.nodeset v(row_n16)={row > 16 ? 0 : vdd}
.nodeset v(row_n17)={row > 17 ? 0 : vdd}
.nodeset v(row_n18)={row > 18 ? 0 : vdd}
.nodeset v(row_n19)={row > 19 ? 0 : vdd}
.nodeset v(row_n20)={row > 20 ? 0 : vdd}
.nodeset v(row_n21)={row > 21 ? 0 : vdd}
.nodeset v(row_n22)={row > 22 ? 0 : vdd}
.nodeset v(row_n23)={row > 23 ? 0 : vdd}
.nodeset v(row_n24)={row > 24 ? 0 : vdd}
.nodeset v(row_n25)={row > 25 ? 0 : vdd}
.nodeset v(row_n26)={row > 26 ? 0 : vdd}
.nodeset v(row_n27)={row > 27 ? 0 : vdd}
.nodeset v(row_n28)={row > 28 ? 0 : vdd}
.nodeset v(row_n29)={row > 29 ? 0 : vdd}
.nodeset v(row_n30)={row > 30 ? 0 : vdd}

.control
op
let vg_v    = v(vg)
let p_v     = v(xssa.p)
let vgi_v   = v(xssa.vgi)
let cmp_v   = v(xssa.cmp)
let dy_v    = v(xssa.dy)
let i_ssa_a = i(vissa)
print vg_v p_v vgi_v cmp_v dy_v i_ssa_a

ac dec 5 1k 10meg
let gain  = mag(v(vg))
let match = -real(i(vrs) / i(vrd))
let match_unit = -real(i(vru) / i(vrf))
meas ac gain_1k   find gain  at=1k
meas ac gain_1m   find gain  at=1meg
meas ac gain_10m  find gain  at=10meg
meas ac match_1m  find match at=1meg
meas ac unit_match_1m find match_unit at=1meg
set wr_vecnames
wrdata ssa_ac.txt v(vg) i(vrs) i(vrd)
echo run_done
.endc
.end
