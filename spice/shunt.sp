* ---------------------------------------------------------------------------
* shunt.sp    NMOS shunt array from VRING to ground
* ---------------------------------------------------------------------------
.subckt shunt vring vg en
+ row_n0   row_n1   row_n2   row_n3   row_n4   row_n5   row_n6   row_n7
+ row_n8   row_n9   row_n10  row_n11  row_n12  row_n13  row_n14  row_n15
+ row_n16  row_n17  row_n18  row_n19  row_n20  row_n21  row_n22  row_n23
+ row_n24  row_n25  row_n26  row_n27  row_n28  row_n29  row_n30
+ col_n0   col_n1   col_n2   col_n3   col_n4   col_n5   col_n6   col_n7
+ col_n8   col_n9   col_n10  col_n11  col_n12  col_n13  col_n14  col_n15
+ col_n16  col_n17  col_n18  col_n19  col_n20  col_n21  col_n22  col_n23
+ col_n24  col_n25  col_n26  col_n27  col_n28  col_n29  col_n30
+ vss

* Every unit is one nmos_slvt fin at l=235n over its own 18.8 kohm source
* resistor, beside one DCR column fin. Its transconductance is held near half
* the fin's supply transconductance (17 uS at tt_25c and a 0.18 V drop), and
* the degeneration divides its curvature by about (1 + g_m*Rs)^2, so the
* shunt current follows vg, which moves by 2*dVDD, almost linearly. A cell
* of n units takes 18.8k/n, so a row still equals 32 columns exactly.
* The kit's devices are drawn at l=20n, so every other length here is an
* extrapolation of the models. The SSA's replica uses the same unit, so the
* match does not rest on the extrapolated level itself.

* ---------------------------------------------------------------------------
* Base cell
* ---------------------------------------------------------------------------
* en is inverted locally from vring, so the array needs no vdd port.
Nmpen    enb      en       vring  vring  pmos_rvt  l=20n  nfin=1
Nmnen    enb      en       vss    vss    nmos_rvt  l=20n  nfin=1
Nmpbase  gbase    enb      vg     vring  pmos_rvt  l=20n  nfin=4    $ pass gate for the largest gate on vg
Nmnbase  gbase    enb      vss    vss    nmos_rvt  l=20n  nfin=1
Nmbase    vring    gbase    sbase  vss    nmos_slvt l=235n nfin=183  $ one unit for each fin's worth of the 158 ohm base
Rsbase    sbase    vss      {18.8k/183*rscale}
Cwsbase   sbase    vss      {cwire}
Cwbase   gbase    vss      {cwire}
Cwen     enb      vss      {cwire}

* ---------------------------------------------------------------------------
* Row cells
* ---------------------------------------------------------------------------
* row_n is low for an active row. The pass gate then puts vg on the cell, and
* a high row_n grounds the cell gate through the pull-down.
Nmprow0   grow0    row_n0   vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow0   grow0    row_n0   vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow0    vring    grow0    srow0  vss    nmos_slvt l=235n nfin=32   $ exactly 32 column units
Rsrow0    srow0    vss      {18.8k/32*rscale}
Cwsrow0   srow0    vss      {cwire}
Cwrow0    grow0    vss      {cwire}

Nmprow1   grow1    row_n1   vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow1   grow1    row_n1   vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow1    vring    grow1    srow1  vss    nmos_slvt l=235n nfin=32
Rsrow1    srow1    vss      {18.8k/32*rscale}
Cwsrow1   srow1    vss      {cwire}
Cwrow1    grow1    vss      {cwire}

Nmprow2   grow2    row_n2   vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow2   grow2    row_n2   vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow2    vring    grow2    srow2  vss    nmos_slvt l=235n nfin=32
Rsrow2    srow2    vss      {18.8k/32*rscale}
Cwsrow2   srow2    vss      {cwire}
Cwrow2    grow2    vss      {cwire}

Nmprow3   grow3    row_n3   vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow3   grow3    row_n3   vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow3    vring    grow3    srow3  vss    nmos_slvt l=235n nfin=32
Rsrow3    srow3    vss      {18.8k/32*rscale}
Cwsrow3   srow3    vss      {cwire}
Cwrow3    grow3    vss      {cwire}

Nmprow4   grow4    row_n4   vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow4   grow4    row_n4   vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow4    vring    grow4    srow4  vss    nmos_slvt l=235n nfin=32
Rsrow4    srow4    vss      {18.8k/32*rscale}
Cwsrow4   srow4    vss      {cwire}
Cwrow4    grow4    vss      {cwire}

Nmprow5   grow5    row_n5   vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow5   grow5    row_n5   vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow5    vring    grow5    srow5  vss    nmos_slvt l=235n nfin=32
Rsrow5    srow5    vss      {18.8k/32*rscale}
Cwsrow5   srow5    vss      {cwire}
Cwrow5    grow5    vss      {cwire}

Nmprow6   grow6    row_n6   vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow6   grow6    row_n6   vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow6    vring    grow6    srow6  vss    nmos_slvt l=235n nfin=32
Rsrow6    srow6    vss      {18.8k/32*rscale}
Cwsrow6   srow6    vss      {cwire}
Cwrow6    grow6    vss      {cwire}

Nmprow7   grow7    row_n7   vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow7   grow7    row_n7   vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow7    vring    grow7    srow7  vss    nmos_slvt l=235n nfin=32
Rsrow7    srow7    vss      {18.8k/32*rscale}
Cwsrow7   srow7    vss      {cwire}
Cwrow7    grow7    vss      {cwire}

Nmprow8   grow8    row_n8   vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow8   grow8    row_n8   vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow8    vring    grow8    srow8  vss    nmos_slvt l=235n nfin=32
Rsrow8    srow8    vss      {18.8k/32*rscale}
Cwsrow8   srow8    vss      {cwire}
Cwrow8    grow8    vss      {cwire}

Nmprow9   grow9    row_n9   vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow9   grow9    row_n9   vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow9    vring    grow9    srow9  vss    nmos_slvt l=235n nfin=32
Rsrow9    srow9    vss      {18.8k/32*rscale}
Cwsrow9   srow9    vss      {cwire}
Cwrow9    grow9    vss      {cwire}

Nmprow10  grow10   row_n10  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow10  grow10   row_n10  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow10   vring    grow10   srow10 vss    nmos_slvt l=235n nfin=32
Rsrow10   srow10   vss      {18.8k/32*rscale}
Cwsrow10  srow10   vss      {cwire}
Cwrow10   grow10   vss      {cwire}

Nmprow11  grow11   row_n11  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow11  grow11   row_n11  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow11   vring    grow11   srow11 vss    nmos_slvt l=235n nfin=32
Rsrow11   srow11   vss      {18.8k/32*rscale}
Cwsrow11  srow11   vss      {cwire}
Cwrow11   grow11   vss      {cwire}

Nmprow12  grow12   row_n12  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow12  grow12   row_n12  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow12   vring    grow12   srow12 vss    nmos_slvt l=235n nfin=32
Rsrow12   srow12   vss      {18.8k/32*rscale}
Cwsrow12  srow12   vss      {cwire}
Cwrow12   grow12   vss      {cwire}

Nmprow13  grow13   row_n13  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow13  grow13   row_n13  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow13   vring    grow13   srow13 vss    nmos_slvt l=235n nfin=32
Rsrow13   srow13   vss      {18.8k/32*rscale}
Cwsrow13  srow13   vss      {cwire}
Cwrow13   grow13   vss      {cwire}

Nmprow14  grow14   row_n14  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow14  grow14   row_n14  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow14   vring    grow14   srow14 vss    nmos_slvt l=235n nfin=32
Rsrow14   srow14   vss      {18.8k/32*rscale}
Cwsrow14  srow14   vss      {cwire}
Cwrow14   grow14   vss      {cwire}

Nmprow15  grow15   row_n15  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow15  grow15   row_n15  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow15   vring    grow15   srow15 vss    nmos_slvt l=235n nfin=32
Rsrow15   srow15   vss      {18.8k/32*rscale}
Cwsrow15  srow15   vss      {cwire}
Cwrow15   grow15   vss      {cwire}

Nmprow16  grow16   row_n16  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow16  grow16   row_n16  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow16   vring    grow16   srow16 vss    nmos_slvt l=235n nfin=32
Rsrow16   srow16   vss      {18.8k/32*rscale}
Cwsrow16  srow16   vss      {cwire}
Cwrow16   grow16   vss      {cwire}

Nmprow17  grow17   row_n17  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow17  grow17   row_n17  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow17   vring    grow17   srow17 vss    nmos_slvt l=235n nfin=32
Rsrow17   srow17   vss      {18.8k/32*rscale}
Cwsrow17  srow17   vss      {cwire}
Cwrow17   grow17   vss      {cwire}

Nmprow18  grow18   row_n18  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow18  grow18   row_n18  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow18   vring    grow18   srow18 vss    nmos_slvt l=235n nfin=32
Rsrow18   srow18   vss      {18.8k/32*rscale}
Cwsrow18  srow18   vss      {cwire}
Cwrow18   grow18   vss      {cwire}

Nmprow19  grow19   row_n19  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow19  grow19   row_n19  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow19   vring    grow19   srow19 vss    nmos_slvt l=235n nfin=32
Rsrow19   srow19   vss      {18.8k/32*rscale}
Cwsrow19  srow19   vss      {cwire}
Cwrow19   grow19   vss      {cwire}

Nmprow20  grow20   row_n20  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow20  grow20   row_n20  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow20   vring    grow20   srow20 vss    nmos_slvt l=235n nfin=32
Rsrow20   srow20   vss      {18.8k/32*rscale}
Cwsrow20  srow20   vss      {cwire}
Cwrow20   grow20   vss      {cwire}

Nmprow21  grow21   row_n21  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow21  grow21   row_n21  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow21   vring    grow21   srow21 vss    nmos_slvt l=235n nfin=32
Rsrow21   srow21   vss      {18.8k/32*rscale}
Cwsrow21  srow21   vss      {cwire}
Cwrow21   grow21   vss      {cwire}

Nmprow22  grow22   row_n22  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow22  grow22   row_n22  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow22   vring    grow22   srow22 vss    nmos_slvt l=235n nfin=32
Rsrow22   srow22   vss      {18.8k/32*rscale}
Cwsrow22  srow22   vss      {cwire}
Cwrow22   grow22   vss      {cwire}

Nmprow23  grow23   row_n23  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow23  grow23   row_n23  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow23   vring    grow23   srow23 vss    nmos_slvt l=235n nfin=32
Rsrow23   srow23   vss      {18.8k/32*rscale}
Cwsrow23  srow23   vss      {cwire}
Cwrow23   grow23   vss      {cwire}

Nmprow24  grow24   row_n24  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow24  grow24   row_n24  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow24   vring    grow24   srow24 vss    nmos_slvt l=235n nfin=32
Rsrow24   srow24   vss      {18.8k/32*rscale}
Cwsrow24  srow24   vss      {cwire}
Cwrow24   grow24   vss      {cwire}

Nmprow25  grow25   row_n25  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow25  grow25   row_n25  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow25   vring    grow25   srow25 vss    nmos_slvt l=235n nfin=32
Rsrow25   srow25   vss      {18.8k/32*rscale}
Cwsrow25  srow25   vss      {cwire}
Cwrow25   grow25   vss      {cwire}

Nmprow26  grow26   row_n26  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow26  grow26   row_n26  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow26   vring    grow26   srow26 vss    nmos_slvt l=235n nfin=32
Rsrow26   srow26   vss      {18.8k/32*rscale}
Cwsrow26  srow26   vss      {cwire}
Cwrow26   grow26   vss      {cwire}

Nmprow27  grow27   row_n27  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow27  grow27   row_n27  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow27   vring    grow27   srow27 vss    nmos_slvt l=235n nfin=32
Rsrow27   srow27   vss      {18.8k/32*rscale}
Cwsrow27  srow27   vss      {cwire}
Cwrow27   grow27   vss      {cwire}

Nmprow28  grow28   row_n28  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow28  grow28   row_n28  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow28   vring    grow28   srow28 vss    nmos_slvt l=235n nfin=32
Rsrow28   srow28   vss      {18.8k/32*rscale}
Cwsrow28  srow28   vss      {cwire}
Cwrow28   grow28   vss      {cwire}

Nmprow29  grow29   row_n29  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow29  grow29   row_n29  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow29   vring    grow29   srow29 vss    nmos_slvt l=235n nfin=32
Rsrow29   srow29   vss      {18.8k/32*rscale}
Cwsrow29  srow29   vss      {cwire}
Cwrow29   grow29   vss      {cwire}

Nmprow30  grow30   row_n30  vg     vring  pmos_rvt  l=20n  nfin=1
Nmnrow30  grow30   row_n30  vss    vss    nmos_rvt  l=20n  nfin=1
Nmrow30   vring    grow30   srow30 vss    nmos_slvt l=235n nfin=32
Rsrow30   srow30   vss      {18.8k/32*rscale}
Cwsrow30  srow30   vss      {cwire}
Cwrow30   grow30   vss      {cwire}

* ---------------------------------------------------------------------------
* Column cells
* ---------------------------------------------------------------------------
* Each column carries its own unit, switched by its own DCR column line.
Nmpcol0   gcol0    col_n0   vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol0   gcol0    col_n0   vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol0    vring    gcol0    scol0  vss    nmos_slvt l=235n nfin=1    $ one unit
Rscol0    scol0    vss      {18.8k*rscale}
Cwscol0   scol0    vss      {cwire}
Cwcol0    gcol0    vss      {cwire}

Nmpcol1   gcol1    col_n1   vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol1   gcol1    col_n1   vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol1    vring    gcol1    scol1  vss    nmos_slvt l=235n nfin=1
Rscol1    scol1    vss      {18.8k*rscale}
Cwscol1   scol1    vss      {cwire}
Cwcol1    gcol1    vss      {cwire}

Nmpcol2   gcol2    col_n2   vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol2   gcol2    col_n2   vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol2    vring    gcol2    scol2  vss    nmos_slvt l=235n nfin=1
Rscol2    scol2    vss      {18.8k*rscale}
Cwscol2   scol2    vss      {cwire}
Cwcol2    gcol2    vss      {cwire}

Nmpcol3   gcol3    col_n3   vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol3   gcol3    col_n3   vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol3    vring    gcol3    scol3  vss    nmos_slvt l=235n nfin=1
Rscol3    scol3    vss      {18.8k*rscale}
Cwscol3   scol3    vss      {cwire}
Cwcol3    gcol3    vss      {cwire}

Nmpcol4   gcol4    col_n4   vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol4   gcol4    col_n4   vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol4    vring    gcol4    scol4  vss    nmos_slvt l=235n nfin=1
Rscol4    scol4    vss      {18.8k*rscale}
Cwscol4   scol4    vss      {cwire}
Cwcol4    gcol4    vss      {cwire}

Nmpcol5   gcol5    col_n5   vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol5   gcol5    col_n5   vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol5    vring    gcol5    scol5  vss    nmos_slvt l=235n nfin=1
Rscol5    scol5    vss      {18.8k*rscale}
Cwscol5   scol5    vss      {cwire}
Cwcol5    gcol5    vss      {cwire}

Nmpcol6   gcol6    col_n6   vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol6   gcol6    col_n6   vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol6    vring    gcol6    scol6  vss    nmos_slvt l=235n nfin=1
Rscol6    scol6    vss      {18.8k*rscale}
Cwscol6   scol6    vss      {cwire}
Cwcol6    gcol6    vss      {cwire}

Nmpcol7   gcol7    col_n7   vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol7   gcol7    col_n7   vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol7    vring    gcol7    scol7  vss    nmos_slvt l=235n nfin=1
Rscol7    scol7    vss      {18.8k*rscale}
Cwscol7   scol7    vss      {cwire}
Cwcol7    gcol7    vss      {cwire}

Nmpcol8   gcol8    col_n8   vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol8   gcol8    col_n8   vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol8    vring    gcol8    scol8  vss    nmos_slvt l=235n nfin=1
Rscol8    scol8    vss      {18.8k*rscale}
Cwscol8   scol8    vss      {cwire}
Cwcol8    gcol8    vss      {cwire}

Nmpcol9   gcol9    col_n9   vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol9   gcol9    col_n9   vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol9    vring    gcol9    scol9  vss    nmos_slvt l=235n nfin=1
Rscol9    scol9    vss      {18.8k*rscale}
Cwscol9   scol9    vss      {cwire}
Cwcol9    gcol9    vss      {cwire}

Nmpcol10  gcol10   col_n10  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol10  gcol10   col_n10  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol10   vring    gcol10   scol10 vss    nmos_slvt l=235n nfin=1
Rscol10   scol10   vss      {18.8k*rscale}
Cwscol10  scol10   vss      {cwire}
Cwcol10   gcol10   vss      {cwire}

Nmpcol11  gcol11   col_n11  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol11  gcol11   col_n11  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol11   vring    gcol11   scol11 vss    nmos_slvt l=235n nfin=1
Rscol11   scol11   vss      {18.8k*rscale}
Cwscol11  scol11   vss      {cwire}
Cwcol11   gcol11   vss      {cwire}

Nmpcol12  gcol12   col_n12  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol12  gcol12   col_n12  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol12   vring    gcol12   scol12 vss    nmos_slvt l=235n nfin=1
Rscol12   scol12   vss      {18.8k*rscale}
Cwscol12  scol12   vss      {cwire}
Cwcol12   gcol12   vss      {cwire}

Nmpcol13  gcol13   col_n13  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol13  gcol13   col_n13  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol13   vring    gcol13   scol13 vss    nmos_slvt l=235n nfin=1
Rscol13   scol13   vss      {18.8k*rscale}
Cwscol13  scol13   vss      {cwire}
Cwcol13   gcol13   vss      {cwire}

Nmpcol14  gcol14   col_n14  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol14  gcol14   col_n14  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol14   vring    gcol14   scol14 vss    nmos_slvt l=235n nfin=1
Rscol14   scol14   vss      {18.8k*rscale}
Cwscol14  scol14   vss      {cwire}
Cwcol14   gcol14   vss      {cwire}

Nmpcol15  gcol15   col_n15  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol15  gcol15   col_n15  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol15   vring    gcol15   scol15 vss    nmos_slvt l=235n nfin=1
Rscol15   scol15   vss      {18.8k*rscale}
Cwscol15  scol15   vss      {cwire}
Cwcol15   gcol15   vss      {cwire}

Nmpcol16  gcol16   col_n16  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol16  gcol16   col_n16  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol16   vring    gcol16   scol16 vss    nmos_slvt l=235n nfin=1
Rscol16   scol16   vss      {18.8k*rscale}
Cwscol16  scol16   vss      {cwire}
Cwcol16   gcol16   vss      {cwire}

Nmpcol17  gcol17   col_n17  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol17  gcol17   col_n17  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol17   vring    gcol17   scol17 vss    nmos_slvt l=235n nfin=1
Rscol17   scol17   vss      {18.8k*rscale}
Cwscol17  scol17   vss      {cwire}
Cwcol17   gcol17   vss      {cwire}

Nmpcol18  gcol18   col_n18  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol18  gcol18   col_n18  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol18   vring    gcol18   scol18 vss    nmos_slvt l=235n nfin=1
Rscol18   scol18   vss      {18.8k*rscale}
Cwscol18  scol18   vss      {cwire}
Cwcol18   gcol18   vss      {cwire}

Nmpcol19  gcol19   col_n19  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol19  gcol19   col_n19  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol19   vring    gcol19   scol19 vss    nmos_slvt l=235n nfin=1
Rscol19   scol19   vss      {18.8k*rscale}
Cwscol19  scol19   vss      {cwire}
Cwcol19   gcol19   vss      {cwire}

Nmpcol20  gcol20   col_n20  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol20  gcol20   col_n20  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol20   vring    gcol20   scol20 vss    nmos_slvt l=235n nfin=1
Rscol20   scol20   vss      {18.8k*rscale}
Cwscol20  scol20   vss      {cwire}
Cwcol20   gcol20   vss      {cwire}

Nmpcol21  gcol21   col_n21  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol21  gcol21   col_n21  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol21   vring    gcol21   scol21 vss    nmos_slvt l=235n nfin=1
Rscol21   scol21   vss      {18.8k*rscale}
Cwscol21  scol21   vss      {cwire}
Cwcol21   gcol21   vss      {cwire}

Nmpcol22  gcol22   col_n22  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol22  gcol22   col_n22  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol22   vring    gcol22   scol22 vss    nmos_slvt l=235n nfin=1
Rscol22   scol22   vss      {18.8k*rscale}
Cwscol22  scol22   vss      {cwire}
Cwcol22   gcol22   vss      {cwire}

Nmpcol23  gcol23   col_n23  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol23  gcol23   col_n23  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol23   vring    gcol23   scol23 vss    nmos_slvt l=235n nfin=1
Rscol23   scol23   vss      {18.8k*rscale}
Cwscol23  scol23   vss      {cwire}
Cwcol23   gcol23   vss      {cwire}

Nmpcol24  gcol24   col_n24  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol24  gcol24   col_n24  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol24   vring    gcol24   scol24 vss    nmos_slvt l=235n nfin=1
Rscol24   scol24   vss      {18.8k*rscale}
Cwscol24  scol24   vss      {cwire}
Cwcol24   gcol24   vss      {cwire}

Nmpcol25  gcol25   col_n25  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol25  gcol25   col_n25  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol25   vring    gcol25   scol25 vss    nmos_slvt l=235n nfin=1
Rscol25   scol25   vss      {18.8k*rscale}
Cwscol25  scol25   vss      {cwire}
Cwcol25   gcol25   vss      {cwire}

Nmpcol26  gcol26   col_n26  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol26  gcol26   col_n26  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol26   vring    gcol26   scol26 vss    nmos_slvt l=235n nfin=1
Rscol26   scol26   vss      {18.8k*rscale}
Cwscol26  scol26   vss      {cwire}
Cwcol26   gcol26   vss      {cwire}

Nmpcol27  gcol27   col_n27  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol27  gcol27   col_n27  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol27   vring    gcol27   scol27 vss    nmos_slvt l=235n nfin=1
Rscol27   scol27   vss      {18.8k*rscale}
Cwscol27  scol27   vss      {cwire}
Cwcol27   gcol27   vss      {cwire}

Nmpcol28  gcol28   col_n28  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol28  gcol28   col_n28  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol28   vring    gcol28   scol28 vss    nmos_slvt l=235n nfin=1
Rscol28   scol28   vss      {18.8k*rscale}
Cwscol28  scol28   vss      {cwire}
Cwcol28   gcol28   vss      {cwire}

Nmpcol29  gcol29   col_n29  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol29  gcol29   col_n29  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol29   vring    gcol29   scol29 vss    nmos_slvt l=235n nfin=1
Rscol29   scol29   vss      {18.8k*rscale}
Cwscol29  scol29   vss      {cwire}
Cwcol29   gcol29   vss      {cwire}

Nmpcol30  gcol30   col_n30  vg     vring  pmos_rvt  l=20n  nfin=1
Nmncol30  gcol30   col_n30  vss    vss    nmos_rvt  l=20n  nfin=1
Nmcol30   vring    gcol30   scol30 vss    nmos_slvt l=235n nfin=1
Rscol30   scol30   vss      {18.8k*rscale}
Cwscol30  scol30   vss      {cwire}
Cwcol30   gcol30   vss      {cwire}
.ends
