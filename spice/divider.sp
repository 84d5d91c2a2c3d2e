* ---------------------------------------------------------------------------
* divider.sp    TSPC programmable divider, N = 10 to 16
* ---------------------------------------------------------------------------
.subckt divider clk n0 n1 n2 n3 n4 out outq vdd vss

* Three 2/3 cells, and a divide-by-2 cell that only n4 brings into the chain.
* n3 is left open because every ratio from 10 to 15 has it set.

* ===========================================================================
* Cell 1, clocked by clk
* ===========================================================================

* q1 flop, q1 <= not(q1 or mo1 and n0)
Nq1p1  q1a   q1    vdd   vdd  pmos_rvt  l=20n  nfin=2      $ full rate, two fins, over 9 GHz at ss_125c
Nq1p2  q1b   mo1   q1a   vdd  pmos_rvt  l=20n  nfin=2
Nq1p3  q1b   n0    q1a   vdd  pmos_rvt  l=20n  nfin=2
Nq1p4  q1x   clk   q1b   vdd  pmos_rvt  l=20n  nfin=2
Nq1n1  q1x   q1    vss   vss  nmos_rvt  l=20n  nfin=2
Nq1n2  q1x   n0    q1c   vss  nmos_rvt  l=20n  nfin=2      $ static line next to x, so charge left on q1c cannot reach x
Nq1n3  q1c   mo1   vss   vss  nmos_rvt  l=20n  nfin=2
Nq1p5  q1y   clk   vdd   vdd  pmos_rvt  l=20n  nfin=2
Nq1n4  q1y   q1x   q1d   vss  nmos_rvt  l=20n  nfin=3      $ discharges y ahead of the output stack
Nq1n5  q1d   clk   vss   vss  nmos_rvt  l=20n  nfin=3
Nq1p6  q1    q1y   vdd   vdd  pmos_rvt  l=20n  nfin=3      $ q1 clocks all of cell 2
Nq1n6  q1    clk   q1e   vss  nmos_rvt  l=20n  nfin=3
Nq1n7  q1e   q1y   vss   vss  nmos_rvt  l=20n  nfin=3

* mo1 flop, mo1 <= q1 and mo2
* The mod flops hold mo true, not inverted. A TSPC output that stays high dips
* at every clock edge, and mo is low for all but one cycle of the count.
Nm1p1  m1d   q1    vdd   vdd  pmos_rvt  l=20n  nfin=1      $ static NAND ahead of a plain TSPC flop
Nm1p2  m1d   mo2   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm1n1  m1d   q1    m1a   vss  nmos_rvt  l=20n  nfin=2
Nm1n2  m1a   mo2   vss   vss  nmos_rvt  l=20n  nfin=2
Nm1p3  m1b   m1d   vdd   vdd  pmos_rvt  l=20n  nfin=2
Nm1p4  m1x   clk   m1b   vdd  pmos_rvt  l=20n  nfin=2
Nm1n3  m1x   m1d   vss   vss  nmos_rvt  l=20n  nfin=2
Nm1p5  m1y   clk   vdd   vdd  pmos_rvt  l=20n  nfin=2
Nm1n4  m1y   m1x   m1c   vss  nmos_rvt  l=20n  nfin=3
Nm1n5  m1c   clk   vss   vss  nmos_rvt  l=20n  nfin=3
Nm1p6  mo1   m1y   vdd   vdd  pmos_rvt  l=20n  nfin=2
Nm1n6  mo1   clk   m1e   vss  nmos_rvt  l=20n  nfin=2
Nm1n7  m1e   m1y   vss   vss  nmos_rvt  l=20n  nfin=2

* ===========================================================================
* Cell 2, clocked by q1
* ===========================================================================

* q2 flop, q2 <= not(q2 or mo2 and n1)
Nq2p1  q2a   q2    vdd   vdd  pmos_rvt  l=20n  nfin=1      $ half rate, single fins keep the q1 load light
Nq2p2  q2b   mo2   q2a   vdd  pmos_rvt  l=20n  nfin=1
Nq2p3  q2b   n1    q2a   vdd  pmos_rvt  l=20n  nfin=1
Nq2p4  q2x   q1    q2b   vdd  pmos_rvt  l=20n  nfin=1
Nq2n1  q2x   q2    vss   vss  nmos_rvt  l=20n  nfin=1
Nq2n2  q2x   n1    q2c   vss  nmos_rvt  l=20n  nfin=1
Nq2n3  q2c   mo2   vss   vss  nmos_rvt  l=20n  nfin=1
Nq2p5  q2y   q1    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nq2n4  q2y   q2x   q2d   vss  nmos_rvt  l=20n  nfin=2
Nq2n5  q2d   q1    vss   vss  nmos_rvt  l=20n  nfin=2
Nq2p6  q2    q2y   vdd   vdd  pmos_rvt  l=20n  nfin=2
Nq2n6  q2    q1    q2e   vss  nmos_rvt  l=20n  nfin=2
Nq2n7  q2e   q2y   vss   vss  nmos_rvt  l=20n  nfin=2

* mo2 flop, mo2 <= q2 and mo3
Nm2p1  m2d   q2    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm2p2  m2d   mo3   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm2n1  m2d   q2    m2a   vss  nmos_rvt  l=20n  nfin=1
Nm2n2  m2a   mo3   vss   vss  nmos_rvt  l=20n  nfin=1
Nm2p3  m2b   m2d   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm2p4  m2x   q1    m2b   vdd  pmos_rvt  l=20n  nfin=1
Nm2n3  m2x   m2d   vss   vss  nmos_rvt  l=20n  nfin=1
Nm2p5  m2y   q1    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm2n4  m2y   m2x   m2c   vss  nmos_rvt  l=20n  nfin=2
Nm2n5  m2c   q1    vss   vss  nmos_rvt  l=20n  nfin=2
Nm2p6  mo2   m2y   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm2n6  mo2   q1    m2e   vss  nmos_rvt  l=20n  nfin=1
Nm2n7  m2e   m2y   vss   vss  nmos_rvt  l=20n  nfin=1

* ===========================================================================
* Cell 3, clocked by q2
* ===========================================================================

* q3 flop, q3 <= not(q3 or mo3 and n2)
Nq3p1  q3a   q3    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nq3p2  q3b   mo3   q3a   vdd  pmos_rvt  l=20n  nfin=1
Nq3p3  q3b   n2    q3a   vdd  pmos_rvt  l=20n  nfin=1
Nq3p4  q3x   q2    q3b   vdd  pmos_rvt  l=20n  nfin=1
Nq3n1  q3x   q3    vss   vss  nmos_rvt  l=20n  nfin=1
Nq3n2  q3x   n2    q3c   vss  nmos_rvt  l=20n  nfin=1
Nq3n3  q3c   mo3   vss   vss  nmos_rvt  l=20n  nfin=1
Nq3p5  q3y   q2    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nq3n4  q3y   q3x   q3d   vss  nmos_rvt  l=20n  nfin=2
Nq3n5  q3d   q2    vss   vss  nmos_rvt  l=20n  nfin=2
Nq3p6  q3    q3y   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nq3n6  q3    q2    q3e   vss  nmos_rvt  l=20n  nfin=1
Nq3n7  q3e   q3y   vss   vss  nmos_rvt  l=20n  nfin=1

* mod input, mi3 = not(q4 and n4), high when cell 4 is off
Nm3p0  mi3   q4    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm3p9  mi3   n4    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm3n0  mi3   q4    m3f   vss  nmos_rvt  l=20n  nfin=1
Nm3n9  m3f   n4    vss   vss  nmos_rvt  l=20n  nfin=1

* mo3 flop, mo3 <= q3 and mi3
Nm3p1  m3d   q3    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm3p2  m3d   mi3   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm3n1  m3d   q3    m3a   vss  nmos_rvt  l=20n  nfin=1
Nm3n2  m3a   mi3   vss   vss  nmos_rvt  l=20n  nfin=1
Nm3p3  m3b   m3d   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm3p4  m3x   q2    m3b   vdd  pmos_rvt  l=20n  nfin=1
Nm3n3  m3x   m3d   vss   vss  nmos_rvt  l=20n  nfin=1
Nm3p5  m3y   q2    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm3n4  m3y   m3x   m3c   vss  nmos_rvt  l=20n  nfin=2
Nm3n5  m3c   q2    vss   vss  nmos_rvt  l=20n  nfin=2
Nm3p6  mo3   m3y   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nm3n6  mo3   q2    m3e   vss  nmos_rvt  l=20n  nfin=1
Nm3n7  m3e   m3y   vss   vss  nmos_rvt  l=20n  nfin=1

* ===========================================================================
* Cell 4, clocked by q3, divide by 2
* ===========================================================================

Nq4p1  q4a   q4    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nq4p4  q4x   q3    q4a   vdd  pmos_rvt  l=20n  nfin=1
Nq4n1  q4x   q4    vss   vss  nmos_rvt  l=20n  nfin=1
Nq4p5  q4y   q3    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nq4n4  q4y   q4x   q4d   vss  nmos_rvt  l=20n  nfin=2
Nq4n5  q4d   q3    vss   vss  nmos_rvt  l=20n  nfin=2
Nq4p6  q4    q4y   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nq4n6  q4    q3    q4e   vss  nmos_rvt  l=20n  nfin=1
Nq4n7  q4e   q4y   vss   vss  nmos_rvt  l=20n  nfin=1

* ===========================================================================
* Output and band-search divider
* ===========================================================================

* out buffer
* out drives the PFD input alone. The first outq flop loads its clock
* differently in its two states, so it hangs on its own feed inverter, and
* the top drives ref through a copy of all three inverters.
Nobp1  outb  mo1   vdd   vdd  pmos_rvt  l=20n  nfin=2
Nobn1  outb  mo1   vss   vss  nmos_rvt  l=20n  nfin=2
Nobp2  out   outb  vdd   vdd  pmos_rvt  l=20n  nfin=4      $ 4 fins into the PFD input's 2+2, a 4 to 6 ps edge
Nobn2  out   outb  vss   vss  nmos_rvt  l=20n  nfin=4
Nocp   outc  outb  vdd   vdd  pmos_rvt  l=20n  nfin=1      $ outq feed, 1 fin into the flop's 5 fins of clock gate
Nocn   outc  outb  vss   vss  nmos_rvt  l=20n  nfin=1

* outq, four toggle flops in ripple
Nt1p1  t1a   t1    vdd   vdd  pmos_rvt  l=20n  nfin=1      $ out rate and below, minimum size
Nt1p4  t1x   outc  t1a   vdd  pmos_rvt  l=20n  nfin=1
Nt1n1  t1x   t1    vss   vss  nmos_rvt  l=20n  nfin=1
Nt1p5  t1y   outc  vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt1n4  t1y   t1x   t1d   vss  nmos_rvt  l=20n  nfin=2
Nt1n5  t1d   outc  vss   vss  nmos_rvt  l=20n  nfin=2
Nt1p6  t1    t1y   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt1n6  t1    outc  t1e   vss  nmos_rvt  l=20n  nfin=1
Nt1n7  t1e   t1y   vss   vss  nmos_rvt  l=20n  nfin=1

Nt2p1  t2a   t2    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt2p4  t2x   t1    t2a   vdd  pmos_rvt  l=20n  nfin=1
Nt2n1  t2x   t2    vss   vss  nmos_rvt  l=20n  nfin=1
Nt2p5  t2y   t1    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt2n4  t2y   t2x   t2d   vss  nmos_rvt  l=20n  nfin=2
Nt2n5  t2d   t1    vss   vss  nmos_rvt  l=20n  nfin=2
Nt2p6  t2    t2y   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt2n6  t2    t1    t2e   vss  nmos_rvt  l=20n  nfin=1
Nt2n7  t2e   t2y   vss   vss  nmos_rvt  l=20n  nfin=1

Nt3p1  t3a   t3    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt3p4  t3x   t2    t3a   vdd  pmos_rvt  l=20n  nfin=1
Nt3n1  t3x   t3    vss   vss  nmos_rvt  l=20n  nfin=1
Nt3p5  t3y   t2    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt3n4  t3y   t3x   t3d   vss  nmos_rvt  l=20n  nfin=2
Nt3n5  t3d   t2    vss   vss  nmos_rvt  l=20n  nfin=2
Nt3p6  t3    t3y   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt3n6  t3    t2    t3e   vss  nmos_rvt  l=20n  nfin=1
Nt3n7  t3e   t3y   vss   vss  nmos_rvt  l=20n  nfin=1

Nt4p1  t4a   t4    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt4p4  t4x   t3    t4a   vdd  pmos_rvt  l=20n  nfin=1
Nt4n1  t4x   t4    vss   vss  nmos_rvt  l=20n  nfin=1
Nt4p5  t4y   t3    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt4n4  t4y   t4x   t4d   vss  nmos_rvt  l=20n  nfin=2
Nt4n5  t4d   t3    vss   vss  nmos_rvt  l=20n  nfin=2
Nt4p6  t4    t4y   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt4n6  t4    t3    t4e   vss  nmos_rvt  l=20n  nfin=1
Nt4n7  t4e   t4y   vss   vss  nmos_rvt  l=20n  nfin=1

* outq buffer, keeps the last dynamic node off the logic's input
Noqp1  outq  t4    vdd   vdd  pmos_rvt  l=20n  nfin=2
Noqn1  outq  t4    vss   vss  nmos_rvt  l=20n  nfin=2

* ===========================================================================
* DC paths
* ===========================================================================
* A stack node between two devices that are both off at the operating point
* has only leakage, which at the cold corners is too little for the whole
* deck's operating point to converge. Each gets 1 Gohm to the rail of its
* own stack, under 1 nA against the stages' switching currents.

Rdc1    q1a   vdd   {1g*rscale}
Rdc2    q1b   vdd   {1g*rscale}
Rdc3    q2a   vdd   {1g*rscale}
Rdc4    q2b   vdd   {1g*rscale}
Rdc5    q3a   vdd   {1g*rscale}
Rdc6    q3b   vdd   {1g*rscale}
Rdc7    q4a   vdd   {1g*rscale}
Rdc8    m1b   vdd   {1g*rscale}
Rdc9    m2b   vdd   {1g*rscale}
Rdc10   m3b   vdd   {1g*rscale}
Rdc11   t1a   vdd   {1g*rscale}
Rdc12   t2a   vdd   {1g*rscale}
Rdc13   t3a   vdd   {1g*rscale}
Rdc14   t4a   vdd   {1g*rscale}
Rdc15   q1c   vss   {1g*rscale}
Rdc16   q1d   vss   {1g*rscale}
Rdc17   q1e   vss   {1g*rscale}
Rdc18   q2c   vss   {1g*rscale}
Rdc19   q2d   vss   {1g*rscale}
Rdc20   q2e   vss   {1g*rscale}
Rdc21   q3c   vss   {1g*rscale}
Rdc22   q3d   vss   {1g*rscale}
Rdc23   q3e   vss   {1g*rscale}
Rdc24   q4d   vss   {1g*rscale}
Rdc25   q4e   vss   {1g*rscale}
Rdc26   m1a   vss   {1g*rscale}
Rdc27   m1c   vss   {1g*rscale}
Rdc28   m1e   vss   {1g*rscale}
Rdc29   m2a   vss   {1g*rscale}
Rdc30   m2c   vss   {1g*rscale}
Rdc31   m2e   vss   {1g*rscale}
Rdc32   m3a   vss   {1g*rscale}
Rdc33   m3c   vss   {1g*rscale}
Rdc34   m3e   vss   {1g*rscale}
Rdc35   m3f   vss   {1g*rscale}
Rdc36   t1d   vss   {1g*rscale}
Rdc37   t1e   vss   {1g*rscale}
Rdc38   t2d   vss   {1g*rscale}
Rdc39   t2e   vss   {1g*rscale}
Rdc40   t3d   vss   {1g*rscale}
Rdc41   t3e   vss   {1g*rscale}
Rdc42   t4d   vss   {1g*rscale}
Rdc43   t4e   vss   {1g*rscale}

* ===========================================================================
* Wire load
* ===========================================================================

Cw1    q1a   vss   {cwire}
Cw2    q1    vss   {cwire}
Cw3    q1b   vss   {cwire}
Cw4    mo1   vss   {cwire}
Cw5    q1x   vss   {cwire}
Cw6    q1c   vss   {cwire}
Cw7    q1y   vss   {cwire}
Cw8    q1d   vss   {cwire}
Cw9    q1e   vss   {cwire}
Cw10   m1d   vss   {cwire}
Cw11   mo2   vss   {cwire}
Cw12   m1a   vss   {cwire}
Cw13   m1b   vss   {cwire}
Cw14   m1x   vss   {cwire}
Cw15   m1y   vss   {cwire}
Cw16   m1c   vss   {cwire}
Cw17   m1e   vss   {cwire}
Cw18   q2a   vss   {cwire}
Cw19   q2    vss   {cwire}
Cw20   q2b   vss   {cwire}
Cw21   q2x   vss   {cwire}
Cw22   q2c   vss   {cwire}
Cw23   q2y   vss   {cwire}
Cw24   q2d   vss   {cwire}
Cw25   q2e   vss   {cwire}
Cw26   m2d   vss   {cwire}
Cw27   mo3   vss   {cwire}
Cw28   m2a   vss   {cwire}
Cw29   m2b   vss   {cwire}
Cw30   m2x   vss   {cwire}
Cw31   m2y   vss   {cwire}
Cw32   m2c   vss   {cwire}
Cw33   m2e   vss   {cwire}
Cw34   q3a   vss   {cwire}
Cw35   q3    vss   {cwire}
Cw36   q3b   vss   {cwire}
Cw37   q3x   vss   {cwire}
Cw38   q3c   vss   {cwire}
Cw39   q3y   vss   {cwire}
Cw40   q3d   vss   {cwire}
Cw41   q3e   vss   {cwire}
Cw42   mi3   vss   {cwire}
Cw43   q4    vss   {cwire}
Cw44   m3f   vss   {cwire}
Cw45   m3d   vss   {cwire}
Cw46   m3a   vss   {cwire}
Cw47   m3b   vss   {cwire}
Cw48   m3x   vss   {cwire}
Cw49   m3y   vss   {cwire}
Cw50   m3c   vss   {cwire}
Cw51   m3e   vss   {cwire}
Cw52   q4a   vss   {cwire}
Cw53   q4x   vss   {cwire}
Cw54   q4y   vss   {cwire}
Cw55   q4d   vss   {cwire}
Cw56   q4e   vss   {cwire}
Cw57   outb  vss   {cwire}
Cw58   t1a   vss   {cwire}
Cw59   t1    vss   {cwire}
Cw60   t1x   vss   {cwire}
Cw61   t1y   vss   {cwire}
Cw62   t1d   vss   {cwire}
Cw63   t1e   vss   {cwire}
Cw64   t2a   vss   {cwire}
Cw65   t2    vss   {cwire}
Cw66   t2x   vss   {cwire}
Cw67   t2y   vss   {cwire}
Cw68   t2d   vss   {cwire}
Cw69   t2e   vss   {cwire}
Cw70   t3a   vss   {cwire}
Cw71   t3    vss   {cwire}
Cw72   t3x   vss   {cwire}
Cw73   t3y   vss   {cwire}
Cw74   t3d   vss   {cwire}
Cw75   t3e   vss   {cwire}
Cw76   t4a   vss   {cwire}
Cw77   t4    vss   {cwire}
Cw78   t4x   vss   {cwire}
Cw79   t4y   vss   {cwire}
Cw80   t4d   vss   {cwire}
Cw81   t4e   vss   {cwire}
Cw82   outc  vss   {cwire}
.ends
