* ---------------------------------------------------------------------------
* dcr.sp    PMOS digitally controlled resistor, row, column and fine
* ---------------------------------------------------------------------------
.subckt dcr vdd vring
+ row_n0  row_n1  row_n2  row_n3  row_n4  row_n5  row_n6  row_n7
+ row_n8  row_n9  row_n10 row_n11 row_n12 row_n13 row_n14 row_n15
+ row_n16 row_n17 row_n18 row_n19 row_n20 row_n21 row_n22 row_n23
+ row_n24 row_n25 row_n26 row_n27 row_n28 row_n29 row_n30
+ col_n0  col_n1  col_n2  col_n3  col_n4  col_n5  col_n6  col_n7
+ col_n8  col_n9  col_n10 col_n11 col_n12 col_n13 col_n14 col_n15
+ col_n16 col_n17 col_n18 col_n19 col_n20 col_n21 col_n22 col_n23
+ col_n24 col_n25 col_n26 col_n27 col_n28 col_n29 col_n30
+ fine_n0 fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 fine_n6 fine_n7
+ fine_n8 fine_n9 fine_n10 fine_n11 fine_n12 fine_n13 fine_n14

* The kit's devices are drawn at l=20n, so the figures of these 138 nm and
* 2.1 um switches are extrapolations of the models.

* ---------------------------------------------------------------------------
* Base segment
* ---------------------------------------------------------------------------
* The block has no ground pin to hold a PMOS gate low, so the always-on
* base is a resistor.
Rbase  vdd  vring  {158*rscale}    $ floors under band search's floor count at ss_125c and ff_125c

* ---------------------------------------------------------------------------
* Row cells
* ---------------------------------------------------------------------------
* A row cell is exactly 32 column fins, and its shunt cell exactly 32 column
* shunt units, so a row step equals 32 column steps at every drop.
Nrow0   vring  row_n0   vdd  vdd  pmos_rvt  l=138n  nfin=32  $ 32 column units
Nrow1   vring  row_n1   vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow2   vring  row_n2   vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow3   vring  row_n3   vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow4   vring  row_n4   vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow5   vring  row_n5   vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow6   vring  row_n6   vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow7   vring  row_n7   vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow8   vring  row_n8   vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow9   vring  row_n9   vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow10  vring  row_n10  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow11  vring  row_n11  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow12  vring  row_n12  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow13  vring  row_n13  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow14  vring  row_n14  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow15  vring  row_n15  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow16  vring  row_n16  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow17  vring  row_n17  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow18  vring  row_n18  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow19  vring  row_n19  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow20  vring  row_n20  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow21  vring  row_n21  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow22  vring  row_n22  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow23  vring  row_n23  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow24  vring  row_n24  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow25  vring  row_n25  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow26  vring  row_n26  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow27  vring  row_n27  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow28  vring  row_n28  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow29  vring  row_n29  vdd  vdd  pmos_rvt  l=138n  nfin=32
Nrow30  vring  row_n30  vdd  vdd  pmos_rvt  l=138n  nfin=32

* ---------------------------------------------------------------------------
* Column cells
* ---------------------------------------------------------------------------
Ncol0   vring  col_n0   vdd  vdd  pmos_rvt  l=138n  nfin=1  $ 34 uS of supply transconductance at a 0.18 V drop at tt_25c, for the ring plus a shunt of 38 to 48 %
Ncol1   vring  col_n1   vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol2   vring  col_n2   vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol3   vring  col_n3   vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol4   vring  col_n4   vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol5   vring  col_n5   vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol6   vring  col_n6   vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol7   vring  col_n7   vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol8   vring  col_n8   vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol9   vring  col_n9   vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol10  vring  col_n10  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol11  vring  col_n11  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol12  vring  col_n12  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol13  vring  col_n13  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol14  vring  col_n14  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol15  vring  col_n15  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol16  vring  col_n16  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol17  vring  col_n17  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol18  vring  col_n18  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol19  vring  col_n19  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol20  vring  col_n20  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol21  vring  col_n21  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol22  vring  col_n22  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol23  vring  col_n23  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol24  vring  col_n24  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol25  vring  col_n25  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol26  vring  col_n26  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol27  vring  col_n27  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol28  vring  col_n28  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol29  vring  col_n29  vdd  vdd  pmos_rvt  l=138n  nfin=1
Ncol30  vring  col_n30  vdd  vdd  pmos_rvt  l=138n  nfin=1

* ---------------------------------------------------------------------------
* Fine cells
* ---------------------------------------------------------------------------
Nfine0  vring  fine_n0  vdd  vdd  pmos_rvt  l=2.1u  nfin=1  $ 0.074 to 0.081 of a column fin, about 1/8 of a column less its shunt unit
Nfine1  vring  fine_n1  vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine2  vring  fine_n2  vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine3  vring  fine_n3  vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine4  vring  fine_n4  vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine5  vring  fine_n5  vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine6  vring  fine_n6  vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine7  vring  fine_n7  vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine8  vring  fine_n8  vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine9  vring  fine_n9  vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine10 vring  fine_n10 vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine11 vring  fine_n11 vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine12 vring  fine_n12 vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine13 vring  fine_n13 vdd  vdd  pmos_rvt  l=2.1u  nfin=1
Nfine14 vring  fine_n14 vdd  vdd  pmos_rvt  l=2.1u  nfin=1
.ends
