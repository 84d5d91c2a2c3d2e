* ---------------------------------------------------------------------------
* kavrel_top.sp    ADPLL analog top with its logic interface
* ---------------------------------------------------------------------------
* The supply is split four ways only so that the benches can measure each
* group's power. All four are one VDD net in the product.
.subckt kavrel_top
+ refin         row0          row1          row2          row3          row4          row5          row6
+ row7          row8          row9          row10         row11         row12         row13         row14
+ row15         row16         row17         row18         row19         row20         row21         row22
+ row23         row24         row25         row26         row27         row28         row29         row30
+ col0          col1          col2          col3          col4          col5          col6          col7
+ col8          col9          col10         col11         col12         col13         col14         col15
+ col16         col17         col18         col19         col20         col21         col22         col23
+ col24         col25         col26         col27         col28         col29         col30         fine0
+ fine1         fine2         fine3         fine4         fine5         fine6         fine7         fine8
+ fine9         fine10        fine11        fine12        fine13        fine14        band0         band1
+ en            n0            n1            n2            n3            n4            sel_clk0      sel_clk1
+ sel_clk2      sel_strobe0   sel_strobe1   sel_strobe2   ref           div           outq          early
+ tdc0          tdc1          tdc2          tdc3          tdc4          tdc5          tdc6          clk
+ strobe        vdd_osc       vdd_clk       vdd_tdc       vdd_if        vss

* ===========================================================================
* Interface
* ===========================================================================

* reference input stage
* A copy of the divider's output stage, outq feed included, so that ref and
* div reach the PFD from equal drivers with equal loads. A kit buffer here
* put the TDC's centre 0.1 to 0.2 LSB below zero.
Nrbp1        refb         refin   vdd_if  vdd_if  pmos_rvt  l=20n  nfin=2  $ as the divider's outb inverter
Nrbn1        refb         refin   vss     vss     nmos_rvt  l=20n  nfin=2
Nrbp2        ref          refb    vdd_if  vdd_if  pmos_rvt  l=20n  nfin=4  $ as the divider's out inverter, into the same PFD input
Nrbn2        ref          refb    vss     vss     nmos_rvt  l=20n  nfin=4
Nrcp         refc         refb    vdd_if  vdd_if  pmos_rvt  l=20n  nfin=1  $ load copy of the outq feed, so refb and outb see equal loads
Nrcn         refc         refb    vss     vss     nmos_rvt  l=20n  nfin=1

* DCR lines, active low
Xinv_row0    vss  vdd_if  row0         row_n0       INVx1_ASAP7_75t_R
Xinv_row1    vss  vdd_if  row1         row_n1       INVx1_ASAP7_75t_R
Xinv_row2    vss  vdd_if  row2         row_n2       INVx1_ASAP7_75t_R
Xinv_row3    vss  vdd_if  row3         row_n3       INVx1_ASAP7_75t_R
Xinv_row4    vss  vdd_if  row4         row_n4       INVx1_ASAP7_75t_R
Xinv_row5    vss  vdd_if  row5         row_n5       INVx1_ASAP7_75t_R
Xinv_row6    vss  vdd_if  row6         row_n6       INVx1_ASAP7_75t_R
Xinv_row7    vss  vdd_if  row7         row_n7       INVx1_ASAP7_75t_R
Xinv_row8    vss  vdd_if  row8         row_n8       INVx1_ASAP7_75t_R
Xinv_row9    vss  vdd_if  row9         row_n9       INVx1_ASAP7_75t_R
Xinv_row10   vss  vdd_if  row10        row_n10      INVx1_ASAP7_75t_R
Xinv_row11   vss  vdd_if  row11        row_n11      INVx1_ASAP7_75t_R
Xinv_row12   vss  vdd_if  row12        row_n12      INVx1_ASAP7_75t_R
Xinv_row13   vss  vdd_if  row13        row_n13      INVx1_ASAP7_75t_R
Xinv_row14   vss  vdd_if  row14        row_n14      INVx1_ASAP7_75t_R
Xinv_row15   vss  vdd_if  row15        row_n15      INVx1_ASAP7_75t_R
Xinv_row16   vss  vdd_if  row16        row_n16      INVx1_ASAP7_75t_R
Xinv_row17   vss  vdd_if  row17        row_n17      INVx1_ASAP7_75t_R
Xinv_row18   vss  vdd_if  row18        row_n18      INVx1_ASAP7_75t_R
Xinv_row19   vss  vdd_if  row19        row_n19      INVx1_ASAP7_75t_R
Xinv_row20   vss  vdd_if  row20        row_n20      INVx1_ASAP7_75t_R
Xinv_row21   vss  vdd_if  row21        row_n21      INVx1_ASAP7_75t_R
Xinv_row22   vss  vdd_if  row22        row_n22      INVx1_ASAP7_75t_R
Xinv_row23   vss  vdd_if  row23        row_n23      INVx1_ASAP7_75t_R
Xinv_row24   vss  vdd_if  row24        row_n24      INVx1_ASAP7_75t_R
Xinv_row25   vss  vdd_if  row25        row_n25      INVx1_ASAP7_75t_R
Xinv_row26   vss  vdd_if  row26        row_n26      INVx1_ASAP7_75t_R
Xinv_row27   vss  vdd_if  row27        row_n27      INVx1_ASAP7_75t_R
Xinv_row28   vss  vdd_if  row28        row_n28      INVx1_ASAP7_75t_R
Xinv_row29   vss  vdd_if  row29        row_n29      INVx1_ASAP7_75t_R
Xinv_row30   vss  vdd_if  row30        row_n30      INVx1_ASAP7_75t_R

Xinv_col0    vss  vdd_if  col0         col_n0       INVx1_ASAP7_75t_R
Xinv_col1    vss  vdd_if  col1         col_n1       INVx1_ASAP7_75t_R
Xinv_col2    vss  vdd_if  col2         col_n2       INVx1_ASAP7_75t_R
Xinv_col3    vss  vdd_if  col3         col_n3       INVx1_ASAP7_75t_R
Xinv_col4    vss  vdd_if  col4         col_n4       INVx1_ASAP7_75t_R
Xinv_col5    vss  vdd_if  col5         col_n5       INVx1_ASAP7_75t_R
Xinv_col6    vss  vdd_if  col6         col_n6       INVx1_ASAP7_75t_R
Xinv_col7    vss  vdd_if  col7         col_n7       INVx1_ASAP7_75t_R
Xinv_col8    vss  vdd_if  col8         col_n8       INVx1_ASAP7_75t_R
Xinv_col9    vss  vdd_if  col9         col_n9       INVx1_ASAP7_75t_R
Xinv_col10   vss  vdd_if  col10        col_n10      INVx1_ASAP7_75t_R
Xinv_col11   vss  vdd_if  col11        col_n11      INVx1_ASAP7_75t_R
Xinv_col12   vss  vdd_if  col12        col_n12      INVx1_ASAP7_75t_R
Xinv_col13   vss  vdd_if  col13        col_n13      INVx1_ASAP7_75t_R
Xinv_col14   vss  vdd_if  col14        col_n14      INVx1_ASAP7_75t_R
Xinv_col15   vss  vdd_if  col15        col_n15      INVx1_ASAP7_75t_R
Xinv_col16   vss  vdd_if  col16        col_n16      INVx1_ASAP7_75t_R
Xinv_col17   vss  vdd_if  col17        col_n17      INVx1_ASAP7_75t_R
Xinv_col18   vss  vdd_if  col18        col_n18      INVx1_ASAP7_75t_R
Xinv_col19   vss  vdd_if  col19        col_n19      INVx1_ASAP7_75t_R
Xinv_col20   vss  vdd_if  col20        col_n20      INVx1_ASAP7_75t_R
Xinv_col21   vss  vdd_if  col21        col_n21      INVx1_ASAP7_75t_R
Xinv_col22   vss  vdd_if  col22        col_n22      INVx1_ASAP7_75t_R
Xinv_col23   vss  vdd_if  col23        col_n23      INVx1_ASAP7_75t_R
Xinv_col24   vss  vdd_if  col24        col_n24      INVx1_ASAP7_75t_R
Xinv_col25   vss  vdd_if  col25        col_n25      INVx1_ASAP7_75t_R
Xinv_col26   vss  vdd_if  col26        col_n26      INVx1_ASAP7_75t_R
Xinv_col27   vss  vdd_if  col27        col_n27      INVx1_ASAP7_75t_R
Xinv_col28   vss  vdd_if  col28        col_n28      INVx1_ASAP7_75t_R
Xinv_col29   vss  vdd_if  col29        col_n29      INVx1_ASAP7_75t_R
Xinv_col30   vss  vdd_if  col30        col_n30      INVx1_ASAP7_75t_R

Xinv_fine0   vss  vdd_if  fine0        fine_n0      INVx1_ASAP7_75t_R
Xinv_fine1   vss  vdd_if  fine1        fine_n1      INVx1_ASAP7_75t_R
Xinv_fine2   vss  vdd_if  fine2        fine_n2      INVx1_ASAP7_75t_R
Xinv_fine3   vss  vdd_if  fine3        fine_n3      INVx1_ASAP7_75t_R
Xinv_fine4   vss  vdd_if  fine4        fine_n4      INVx1_ASAP7_75t_R
Xinv_fine5   vss  vdd_if  fine5        fine_n5      INVx1_ASAP7_75t_R
Xinv_fine6   vss  vdd_if  fine6        fine_n6      INVx1_ASAP7_75t_R
Xinv_fine7   vss  vdd_if  fine7        fine_n7      INVx1_ASAP7_75t_R
Xinv_fine8   vss  vdd_if  fine8        fine_n8      INVx1_ASAP7_75t_R
Xinv_fine9   vss  vdd_if  fine9        fine_n9      INVx1_ASAP7_75t_R
Xinv_fine10  vss  vdd_if  fine10       fine_n10     INVx1_ASAP7_75t_R
Xinv_fine11  vss  vdd_if  fine11       fine_n11     INVx1_ASAP7_75t_R
Xinv_fine12  vss  vdd_if  fine12       fine_n12     INVx1_ASAP7_75t_R
Xinv_fine13  vss  vdd_if  fine13       fine_n13     INVx1_ASAP7_75t_R
Xinv_fine14  vss  vdd_if  fine14       fine_n14     INVx1_ASAP7_75t_R

* static controls
Xbuf_band0   vss  vdd_if  band0        band_b0      BUFx2_ASAP7_75t_R
Xbuf_band1   vss  vdd_if  band1        band_b1      BUFx2_ASAP7_75t_R
Xbuf_en      vss  vdd_if  en           en_b         BUFx2_ASAP7_75t_R
Xbuf_n0      vss  vdd_if  n0           n_b0         BUFx2_ASAP7_75t_R
Xbuf_n1      vss  vdd_if  n1           n_b1         BUFx2_ASAP7_75t_R
Xbuf_n2      vss  vdd_if  n2           n_b2         BUFx2_ASAP7_75t_R
Xbuf_n3      vss  vdd_if  n3           n_b3         BUFx2_ASAP7_75t_R
Xbuf_n4      vss  vdd_if  n4           n_b4         BUFx2_ASAP7_75t_R
Xbuf_sel_clk0 vss  vdd_if  sel_clk0     sel_clk_b0   BUFx2_ASAP7_75t_R
Xbuf_sel_clk1 vss  vdd_if  sel_clk1     sel_clk_b1   BUFx2_ASAP7_75t_R
Xbuf_sel_clk2 vss  vdd_if  sel_clk2     sel_clk_b2   BUFx2_ASAP7_75t_R
Xbuf_sel_strobe0 vss  vdd_if  sel_strobe0  sel_strobe_b0 BUFx2_ASAP7_75t_R
Xbuf_sel_strobe1 vss  vdd_if  sel_strobe1  sel_strobe_b1 BUFx2_ASAP7_75t_R
Xbuf_sel_strobe2 vss  vdd_if  sel_strobe2  sel_strobe_b2 BUFx2_ASAP7_75t_R

* ===========================================================================
* Oscillator
* ===========================================================================

Xdcr vdd_osc vring
+ row_n0        row_n1        row_n2        row_n3        row_n4        row_n5        row_n6        row_n7
+ row_n8        row_n9        row_n10       row_n11       row_n12       row_n13       row_n14       row_n15
+ row_n16       row_n17       row_n18       row_n19       row_n20       row_n21       row_n22       row_n23
+ row_n24       row_n25       row_n26       row_n27       row_n28       row_n29       row_n30       col_n0
+ col_n1        col_n2        col_n3        col_n4        col_n5        col_n6        col_n7        col_n8
+ col_n9        col_n10       col_n11       col_n12       col_n13       col_n14       col_n15       col_n16
+ col_n17       col_n18       col_n19       col_n20       col_n21       col_n22       col_n23       col_n24
+ col_n25       col_n26       col_n27       col_n28       col_n29       col_n30       fine_n0       fine_n1
+ fine_n2       fine_n3       fine_n4       fine_n5       fine_n6       fine_n7       fine_n8       fine_n9
+ fine_n10      fine_n11      fine_n12      fine_n13      fine_n14
+ dcr

Xshunt vring vg en_b
+ row_n0        row_n1        row_n2        row_n3        row_n4        row_n5        row_n6        row_n7
+ row_n8        row_n9        row_n10       row_n11       row_n12       row_n13       row_n14       row_n15
+ row_n16       row_n17       row_n18       row_n19       row_n20       row_n21       row_n22       row_n23
+ row_n24       row_n25       row_n26       row_n27       row_n28       row_n29       row_n30       col_n0
+ col_n1        col_n2        col_n3        col_n4        col_n5        col_n6        col_n7        col_n8
+ col_n9        col_n10       col_n11       col_n12       col_n13       col_n14       col_n15       col_n16
+ col_n17       col_n18       col_n19       col_n20       col_n21       col_n22       col_n23       col_n24
+ col_n25       col_n26       col_n27       col_n28       col_n29       col_n30       vss
+ shunt

Xssa vdd_osc vg en_b vss ssa

Xring vring band_b0 band_b1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_osc vss ring

* ===========================================================================
* Phase load and selection
* ===========================================================================

* Every phase sees two mux inputs and one buffer, so the spacing is set by
* mismatch alone. ph0's buffer clocks the divider and the others are dummies.
Xmux_clk    ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel_clk_b0 sel_clk_b1 sel_clk_b2 mux_clk vdd_clk vss phase_mux
Xmux_strobe ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel_strobe_b0 sel_strobe_b1 sel_strobe_b2 mux_strobe vdd_clk vss phase_mux

Xbuf_ph0     ph0  dclk     vdd_clk  vss  acbuf
Xbuf_ph1     ph1  dummy1   vdd_clk  vss  acbuf
Xbuf_ph2     ph2  dummy2   vdd_clk  vss  acbuf
Xbuf_ph3     ph3  dummy3   vdd_clk  vss  acbuf
Xbuf_ph4     ph4  dummy4   vdd_clk  vss  acbuf
Xbuf_ph5     ph5  dummy5   vdd_clk  vss  acbuf
Xbuf_ph6     ph6  dummy6   vdd_clk  vss  acbuf
Xbuf_ph7     ph7  dummy7   vdd_clk  vss  acbuf

Xbuf_clk     mux_clk     clk     vdd_clk  vss  acbuf
Xbuf_strobe  mux_strobe  strobe  vdd_clk  vss  acbuf

* ===========================================================================
* Divider and phase detector
* ===========================================================================

Xdivider dclk n_b0 n_b1 n_b2 n_b3 n_b4 div outq vdd_clk vss divider

Xpfd_tdc ref div early tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 vdd_tdc vss pfd_tdc

* ===========================================================================
* Wire load
* ===========================================================================

Cw1     ref          vss  {cwire}
Cw2     row_n0       vss  {cwire}
Cw3     row_n1       vss  {cwire}
Cw4     row_n2       vss  {cwire}
Cw5     row_n3       vss  {cwire}
Cw6     row_n4       vss  {cwire}
Cw7     row_n5       vss  {cwire}
Cw8     row_n6       vss  {cwire}
Cw9     row_n7       vss  {cwire}
Cw10    row_n8       vss  {cwire}
Cw11    row_n9       vss  {cwire}
Cw12    row_n10      vss  {cwire}
Cw13    row_n11      vss  {cwire}
Cw14    row_n12      vss  {cwire}
Cw15    row_n13      vss  {cwire}
Cw16    row_n14      vss  {cwire}
Cw17    row_n15      vss  {cwire}
Cw18    row_n16      vss  {cwire}
Cw19    row_n17      vss  {cwire}
Cw20    row_n18      vss  {cwire}
Cw21    row_n19      vss  {cwire}
Cw22    row_n20      vss  {cwire}
Cw23    row_n21      vss  {cwire}
Cw24    row_n22      vss  {cwire}
Cw25    row_n23      vss  {cwire}
Cw26    row_n24      vss  {cwire}
Cw27    row_n25      vss  {cwire}
Cw28    row_n26      vss  {cwire}
Cw29    row_n27      vss  {cwire}
Cw30    row_n28      vss  {cwire}
Cw31    row_n29      vss  {cwire}
Cw32    row_n30      vss  {cwire}
Cw33    col_n0       vss  {cwire}
Cw34    col_n1       vss  {cwire}
Cw35    col_n2       vss  {cwire}
Cw36    col_n3       vss  {cwire}
Cw37    col_n4       vss  {cwire}
Cw38    col_n5       vss  {cwire}
Cw39    col_n6       vss  {cwire}
Cw40    col_n7       vss  {cwire}
Cw41    col_n8       vss  {cwire}
Cw42    col_n9       vss  {cwire}
Cw43    col_n10      vss  {cwire}
Cw44    col_n11      vss  {cwire}
Cw45    col_n12      vss  {cwire}
Cw46    col_n13      vss  {cwire}
Cw47    col_n14      vss  {cwire}
Cw48    col_n15      vss  {cwire}
Cw49    col_n16      vss  {cwire}
Cw50    col_n17      vss  {cwire}
Cw51    col_n18      vss  {cwire}
Cw52    col_n19      vss  {cwire}
Cw53    col_n20      vss  {cwire}
Cw54    col_n21      vss  {cwire}
Cw55    col_n22      vss  {cwire}
Cw56    col_n23      vss  {cwire}
Cw57    col_n24      vss  {cwire}
Cw58    col_n25      vss  {cwire}
Cw59    col_n26      vss  {cwire}
Cw60    col_n27      vss  {cwire}
Cw61    col_n28      vss  {cwire}
Cw62    col_n29      vss  {cwire}
Cw63    col_n30      vss  {cwire}
Cw64    fine_n0      vss  {cwire}
Cw65    fine_n1      vss  {cwire}
Cw66    fine_n2      vss  {cwire}
Cw67    fine_n3      vss  {cwire}
Cw68    fine_n4      vss  {cwire}
Cw69    fine_n5      vss  {cwire}
Cw70    fine_n6      vss  {cwire}
Cw71    fine_n7      vss  {cwire}
Cw72    fine_n8      vss  {cwire}
Cw73    fine_n9      vss  {cwire}
Cw74    fine_n10     vss  {cwire}
Cw75    fine_n11     vss  {cwire}
Cw76    fine_n12     vss  {cwire}
Cw77    fine_n13     vss  {cwire}
Cw78    fine_n14     vss  {cwire}
Cw79    band_b0      vss  {cwire}
Cw80    band_b1      vss  {cwire}
Cw81    en_b         vss  {cwire}
Cw82    n_b0         vss  {cwire}
Cw83    n_b1         vss  {cwire}
Cw84    n_b2         vss  {cwire}
Cw85    n_b3         vss  {cwire}
Cw86    n_b4         vss  {cwire}
Cw87    sel_clk_b0   vss  {cwire}
Cw88    sel_clk_b1   vss  {cwire}
Cw89    sel_clk_b2   vss  {cwire}
Cw90    sel_strobe_b0 vss  {cwire}
Cw91    sel_strobe_b1 vss  {cwire}
Cw92    sel_strobe_b2 vss  {cwire}
Cw93    vring        vss  {cwire}
Cw94    vg           vss  {cwire}
Cw95    ph0          vss  {cwire}
Cw96    ph1          vss  {cwire}
Cw97    ph2          vss  {cwire}
Cw98    ph3          vss  {cwire}
Cw99    ph4          vss  {cwire}
Cw100   ph5          vss  {cwire}
Cw101   ph6          vss  {cwire}
Cw102   ph7          vss  {cwire}
Cw103   mux_clk      vss  {cwire}
Cw104   mux_strobe   vss  {cwire}
Cw105   dclk         vss  {cwire}
Cw106   dummy1       vss  {cwire}
Cw107   dummy2       vss  {cwire}
Cw108   dummy3       vss  {cwire}
Cw109   dummy4       vss  {cwire}
Cw110   dummy5       vss  {cwire}
Cw111   dummy6       vss  {cwire}
Cw112   dummy7       vss  {cwire}
Cw113   clk          vss  {cwire}
Cw114   strobe       vss  {cwire}
Cw115   div          vss  {cwire}
Cw116   outq         vss  {cwire}
Cw117   early        vss  {cwire}
Cw118   tdc0         vss  {cwire}
Cw119   tdc1         vss  {cwire}
Cw120   tdc2         vss  {cwire}
Cw121   tdc3         vss  {cwire}
Cw122   tdc4         vss  {cwire}
Cw123   tdc5         vss  {cwire}
Cw124   tdc6         vss  {cwire}
Cw125   refb         vss  {cwire}
Cw126   refc         vss  {cwire}
.ends
