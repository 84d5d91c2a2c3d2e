* ---------------------------------------------------------------------------
* shunt.sp    behavioural shunt, load only
* ---------------------------------------------------------------------------
.subckt shunt vring vg en
+ row_n0  row_n1  row_n2  row_n3  row_n4  row_n5  row_n6  row_n7
+ row_n8  row_n9  row_n10 row_n11 row_n12 row_n13 row_n14 row_n15
+ row_n16 row_n17 row_n18 row_n19 row_n20 row_n21 row_n22 row_n23
+ row_n24 row_n25 row_n26 row_n27 row_n28 row_n29 row_n30
+ col_n0  col_n1  col_n2  col_n3  col_n4  col_n5  col_n6  col_n7
+ col_n8  col_n9  col_n10 col_n11 col_n12 col_n13 col_n14 col_n15
+ col_n16 col_n17 col_n18 col_n19 col_n20 col_n21 col_n22 col_n23
+ col_n24 col_n25 col_n26 col_n27 col_n28 col_n29 col_n30 vss
Cvg    vg    vss  1f
.ends
