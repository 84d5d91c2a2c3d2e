* ---------------------------------------------------------------------------
* dcr.sp    behavioural DCR, code carried on vring
* ---------------------------------------------------------------------------
* The code is passed to the behavioural ring as 100 uV a fine code on vring,
* so this stand-in must be used with the behavioural ring, shunt and SSA.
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

* cells switched on, active low
Brow   rows   0  V = 31 - (v(row_n0) + v(row_n1) + v(row_n2) + v(row_n3) + v(row_n4)
+                + v(row_n5) + v(row_n6) + v(row_n7) + v(row_n8) + v(row_n9) + v(row_n10)
+                + v(row_n11) + v(row_n12) + v(row_n13) + v(row_n14) + v(row_n15)
+                + v(row_n16) + v(row_n17) + v(row_n18) + v(row_n19) + v(row_n20)
+                + v(row_n21) + v(row_n22) + v(row_n23) + v(row_n24) + v(row_n25)
+                + v(row_n26) + v(row_n27) + v(row_n28) + v(row_n29) + v(row_n30)) / v(vdd)
Bcol   cols   0  V = 31 - (v(col_n0) + v(col_n1) + v(col_n2) + v(col_n3) + v(col_n4)
+                + v(col_n5) + v(col_n6) + v(col_n7) + v(col_n8) + v(col_n9) + v(col_n10)
+                + v(col_n11) + v(col_n12) + v(col_n13) + v(col_n14) + v(col_n15)
+                + v(col_n16) + v(col_n17) + v(col_n18) + v(col_n19) + v(col_n20)
+                + v(col_n21) + v(col_n22) + v(col_n23) + v(col_n24) + v(col_n25)
+                + v(col_n26) + v(col_n27) + v(col_n28) + v(col_n29) + v(col_n30)) / v(vdd)
Bfine  fines  0  V = 15 - (v(fine_n0) + v(fine_n1) + v(fine_n2) + v(fine_n3) + v(fine_n4)
+                + v(fine_n5) + v(fine_n6) + v(fine_n7) + v(fine_n8) + v(fine_n9) + v(fine_n10)
+                + v(fine_n11) + v(fine_n12) + v(fine_n13) + v(fine_n14)) / v(vdd)

* code on vring
Bcode  vring  0  V = 1e-4 * (256*v(rows) + 8*v(cols) + v(fines))
.ends
