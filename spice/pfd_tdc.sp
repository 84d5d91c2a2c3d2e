* ---------------------------------------------------------------------------
* pfd_tdc.sp    bang-bang PFD and seven-pair Vernier TDC
* ---------------------------------------------------------------------------
.subckt pfd_tdc ref div early tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 vdd vss

* ---------------------------------------------------------------------------
* Input pair (pair 0)
* ---------------------------------------------------------------------------
* ref side
Nri1p    refn   ref    vdd    vdd  pmos_rvt  l=20n  nfin=2   $ light load on the kit BUFx2
Nri1n    refn   ref    vss    vss  nmos_rvt  l=20n  nfin=2
Nri2p    r0     refn   vdd    vdd  pmos_rvt  l=25n  nfin=1   $ same as a ref line stage, so r0 has a line edge
Nri2n    r0     refn   vss    vss  nmos_rvt  l=25n  nfin=1

* div side
Ndi1p    divn   div    vdd    vdd  pmos_rvt  l=30n  nfin=1   $ half of ri1 at l=30n, delays div by the line offset
Ndi1n    divn   div    vss    vss  nmos_rvt  l=30n  nfin=1
Ndi2p    d0     divn   vdd    vdd  pmos_rvt  l=20n  nfin=2   $ same as a div line stage
Ndi2n    d0     divn   vss    vss  nmos_rvt  l=20n  nfin=2

* ---------------------------------------------------------------------------
* Vernier line, pairs 1 to 6
* ---------------------------------------------------------------------------
* pair 1
Nrl1ap   rm1    r0     vdd    vdd  pmos_rvt  l=25n  nfin=1   $ slow line, 16 ps a stage at l=25n
Nrl1an   rm1    r0     vss    vss  nmos_rvt  l=25n  nfin=1
Nrl1bp   r1     rm1    vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl1bn   r1     rm1    vss    vss  nmos_rvt  l=25n  nfin=1
Ndl1ap   dm1    d0     vdd    vdd  pmos_rvt  l=20n  nfin=1   $ fast line, 13 ps a stage, about 3 ps ahead
Ndl1an   dm1    d0     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl1bp   d1     dm1    vdd    vdd  pmos_rvt  l=20n  nfin=2   $ drives the sampler clock
Ndl1bn   d1     dm1    vss    vss  nmos_rvt  l=20n  nfin=2

* pair 2
Nrl2ap   rm2    r1     vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl2an   rm2    r1     vss    vss  nmos_rvt  l=25n  nfin=1
Nrl2bp   r2     rm2    vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl2bn   r2     rm2    vss    vss  nmos_rvt  l=25n  nfin=1
Ndl2ap   dm2    d1     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl2an   dm2    d1     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl2bp   d2     dm2    vdd    vdd  pmos_rvt  l=20n  nfin=2
Ndl2bn   d2     dm2    vss    vss  nmos_rvt  l=20n  nfin=2

* pair 3
Nrl3ap   rm3    r2     vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl3an   rm3    r2     vss    vss  nmos_rvt  l=25n  nfin=1
Nrl3bp   r3     rm3    vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl3bn   r3     rm3    vss    vss  nmos_rvt  l=25n  nfin=1
Ndl3ap   dm3    d2     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl3an   dm3    d2     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl3bp   d3     dm3    vdd    vdd  pmos_rvt  l=20n  nfin=2
Ndl3bn   d3     dm3    vss    vss  nmos_rvt  l=20n  nfin=2

* pair 4
Nrl4ap   rm4    r3     vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl4an   rm4    r3     vss    vss  nmos_rvt  l=25n  nfin=1
Nrl4bp   r4     rm4    vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl4bn   r4     rm4    vss    vss  nmos_rvt  l=25n  nfin=1
Ndl4ap   dm4    d3     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl4an   dm4    d3     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl4bp   d4     dm4    vdd    vdd  pmos_rvt  l=20n  nfin=2
Ndl4bn   d4     dm4    vss    vss  nmos_rvt  l=20n  nfin=2

* pair 5
Nrl5ap   rm5    r4     vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl5an   rm5    r4     vss    vss  nmos_rvt  l=25n  nfin=1
Nrl5bp   r5     rm5    vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl5bn   r5     rm5    vss    vss  nmos_rvt  l=25n  nfin=1
Ndl5ap   dm5    d4     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl5an   dm5    d4     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl5bp   d5     dm5    vdd    vdd  pmos_rvt  l=20n  nfin=2
Ndl5bn   d5     dm5    vss    vss  nmos_rvt  l=20n  nfin=2

* pair 6
Nrl6ap   rm6    r5     vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl6an   rm6    r5     vss    vss  nmos_rvt  l=25n  nfin=1
Nrl6bp   r6     rm6    vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl6bn   r6     rm6    vss    vss  nmos_rvt  l=25n  nfin=1
Ndl6ap   dm6    d5     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl6an   dm6    d5     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl6bp   d6     dm6    vdd    vdd  pmos_rvt  l=20n  nfin=2
Ndl6bn   d6     dm6    vss    vss  nmos_rvt  l=20n  nfin=2

* tap 6 loads, matching the next stage on every other tap
Nrl7ap   rm7    r6     vdd    vdd  pmos_rvt  l=25n  nfin=1
Nrl7an   rm7    r6     vss    vss  nmos_rvt  l=25n  nfin=1
Ndl7ap   dm7    d6     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl7an   dm7    d6     vss    vss  nmos_rvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Retiming clock
* ---------------------------------------------------------------------------
* Taken from the end of the ref line, so the retiming edge follows the
* falling edge of ref by about 0.1 ns and the outputs change mid-period.
Nrc1p    rck1   rm7    vdd    vdd  pmos_rvt  l=20n  nfin=2
Nrc1n    rck1   rm7    vss    vss  nmos_rvt  l=20n  nfin=2
Nrc2p    rck    rck1   vdd    vdd  pmos_rvt  l=20n  nfin=4   $ seven TSPC clocks, 28 gate fins
Nrc2n    rck    rck1   vss    vss  nmos_rvt  l=20n  nfin=4

* ---------------------------------------------------------------------------
* Samplers, TSPC clocked by the div line
* ---------------------------------------------------------------------------
* The div tap clocks the ref tap in, so mk = 1 when div is late at pair k.
* Pair 3 also gives early (early = not tdc3), so the bang-bang sign and the
* middle threshold can never disagree. skq is dynamic while div is low and
* must hold until the retiming edge, up to 1.7 ns later.

* pair 0
Ns0p1    s0x    r0     vdd    vdd  pmos_rvt  l=20n  nfin=1   $ nfin=1 throughout, ref tap sees 2 gate fins, div tap 4
Ns0p2    s0a    d0     s0x    vdd  pmos_rvt  l=20n  nfin=1
Ns0n1    s0a    r0     vss    vss  nmos_rvt  l=20n  nfin=1
Ns0p3    s0b    d0     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns0n2    s0b    s0a    s0y    vss  nmos_rvt  l=20n  nfin=1
Ns0n3    s0y    d0     vss    vss  nmos_rvt  l=20n  nfin=1
Ns0p4    s0q    s0b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns0n4    s0q    d0     s0z    vss  nmos_rvt  l=20n  nfin=1
Ns0n5    s0z    s0b    vss    vss  nmos_rvt  l=20n  nfin=1
Ns0ip    m0     s0q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns0in    m0     s0q    vss    vss  nmos_rvt  l=20n  nfin=1

* pair 1
Ns1p1    s1x    r1     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns1p2    s1a    d1     s1x    vdd  pmos_rvt  l=20n  nfin=1
Ns1n1    s1a    r1     vss    vss  nmos_rvt  l=20n  nfin=1
Ns1p3    s1b    d1     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns1n2    s1b    s1a    s1y    vss  nmos_rvt  l=20n  nfin=1
Ns1n3    s1y    d1     vss    vss  nmos_rvt  l=20n  nfin=1
Ns1p4    s1q    s1b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns1n4    s1q    d1     s1z    vss  nmos_rvt  l=20n  nfin=1
Ns1n5    s1z    s1b    vss    vss  nmos_rvt  l=20n  nfin=1
Ns1ip    m1     s1q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns1in    m1     s1q    vss    vss  nmos_rvt  l=20n  nfin=1

* pair 2
Ns2p1    s2x    r2     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns2p2    s2a    d2     s2x    vdd  pmos_rvt  l=20n  nfin=1
Ns2n1    s2a    r2     vss    vss  nmos_rvt  l=20n  nfin=1
Ns2p3    s2b    d2     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns2n2    s2b    s2a    s2y    vss  nmos_rvt  l=20n  nfin=1
Ns2n3    s2y    d2     vss    vss  nmos_rvt  l=20n  nfin=1
Ns2p4    s2q    s2b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns2n4    s2q    d2     s2z    vss  nmos_rvt  l=20n  nfin=1
Ns2n5    s2z    s2b    vss    vss  nmos_rvt  l=20n  nfin=1
Ns2ip    m2     s2q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns2in    m2     s2q    vss    vss  nmos_rvt  l=20n  nfin=1

* pair 3
Ns3p1    s3x    r3     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns3p2    s3a    d3     s3x    vdd  pmos_rvt  l=20n  nfin=1
Ns3n1    s3a    r3     vss    vss  nmos_rvt  l=20n  nfin=1
Ns3p3    s3b    d3     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns3n2    s3b    s3a    s3y    vss  nmos_rvt  l=20n  nfin=1
Ns3n3    s3y    d3     vss    vss  nmos_rvt  l=20n  nfin=1
Ns3p4    s3q    s3b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns3n4    s3q    d3     s3z    vss  nmos_rvt  l=20n  nfin=1
Ns3n5    s3z    s3b    vss    vss  nmos_rvt  l=20n  nfin=1
Ns3ip    m3     s3q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns3in    m3     s3q    vss    vss  nmos_rvt  l=20n  nfin=1

* pair 4
Ns4p1    s4x    r4     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns4p2    s4a    d4     s4x    vdd  pmos_rvt  l=20n  nfin=1
Ns4n1    s4a    r4     vss    vss  nmos_rvt  l=20n  nfin=1
Ns4p3    s4b    d4     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns4n2    s4b    s4a    s4y    vss  nmos_rvt  l=20n  nfin=1
Ns4n3    s4y    d4     vss    vss  nmos_rvt  l=20n  nfin=1
Ns4p4    s4q    s4b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns4n4    s4q    d4     s4z    vss  nmos_rvt  l=20n  nfin=1
Ns4n5    s4z    s4b    vss    vss  nmos_rvt  l=20n  nfin=1
Ns4ip    m4     s4q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns4in    m4     s4q    vss    vss  nmos_rvt  l=20n  nfin=1

* pair 5
Ns5p1    s5x    r5     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns5p2    s5a    d5     s5x    vdd  pmos_rvt  l=20n  nfin=1
Ns5n1    s5a    r5     vss    vss  nmos_rvt  l=20n  nfin=1
Ns5p3    s5b    d5     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns5n2    s5b    s5a    s5y    vss  nmos_rvt  l=20n  nfin=1
Ns5n3    s5y    d5     vss    vss  nmos_rvt  l=20n  nfin=1
Ns5p4    s5q    s5b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns5n4    s5q    d5     s5z    vss  nmos_rvt  l=20n  nfin=1
Ns5n5    s5z    s5b    vss    vss  nmos_rvt  l=20n  nfin=1
Ns5ip    m5     s5q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns5in    m5     s5q    vss    vss  nmos_rvt  l=20n  nfin=1

* pair 6
Ns6p1    s6x    r6     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns6p2    s6a    d6     s6x    vdd  pmos_rvt  l=20n  nfin=1
Ns6n1    s6a    r6     vss    vss  nmos_rvt  l=20n  nfin=1
Ns6p3    s6b    d6     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns6n2    s6b    s6a    s6y    vss  nmos_rvt  l=20n  nfin=1
Ns6n3    s6y    d6     vss    vss  nmos_rvt  l=20n  nfin=1
Ns6p4    s6q    s6b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns6n4    s6q    d6     s6z    vss  nmos_rvt  l=20n  nfin=1
Ns6n5    s6z    s6b    vss    vss  nmos_rvt  l=20n  nfin=1
Ns6ip    m6     s6q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ns6in    m6     s6q    vss    vss  nmos_rvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Retiming flops, TSPC clocked on the falling edge of ref
* ---------------------------------------------------------------------------
* bit 0
Nt0p1    t0x    m0     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt0p2    t0a    rck    t0x    vdd  pmos_rvt  l=20n  nfin=1
Nt0n1    t0a    m0     vss    vss  nmos_rvt  l=20n  nfin=1
Nt0p3    t0b    rck    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt0n2    t0b    t0a    t0y    vss  nmos_rvt  l=20n  nfin=1
Nt0n3    t0y    rck    vss    vss  nmos_rvt  l=20n  nfin=1
Nt0p4    t0q    t0b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt0n4    t0q    rck    t0z    vss  nmos_rvt  l=20n  nfin=1
Nt0n5    t0z    t0b    vss    vss  nmos_rvt  l=20n  nfin=1
Nt0ip    tdc0   t0q    vdd    vdd  pmos_rvt  l=20n  nfin=1   $ drives one INVx1 input
Nt0in    tdc0   t0q    vss    vss  nmos_rvt  l=20n  nfin=1
Nt0kp    t0q    tdc0   vdd    vdd  pmos_rvt  l=40n  nfin=1   $ weak keeper, holds the output while ref is high
Nt0kn    t0q    tdc0   vss    vss  nmos_rvt  l=40n  nfin=1

* bit 1
Nt1p1    t1x    m1     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt1p2    t1a    rck    t1x    vdd  pmos_rvt  l=20n  nfin=1
Nt1n1    t1a    m1     vss    vss  nmos_rvt  l=20n  nfin=1
Nt1p3    t1b    rck    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt1n2    t1b    t1a    t1y    vss  nmos_rvt  l=20n  nfin=1
Nt1n3    t1y    rck    vss    vss  nmos_rvt  l=20n  nfin=1
Nt1p4    t1q    t1b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt1n4    t1q    rck    t1z    vss  nmos_rvt  l=20n  nfin=1
Nt1n5    t1z    t1b    vss    vss  nmos_rvt  l=20n  nfin=1
Nt1ip    tdc1   t1q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt1in    tdc1   t1q    vss    vss  nmos_rvt  l=20n  nfin=1
Nt1kp    t1q    tdc1   vdd    vdd  pmos_rvt  l=40n  nfin=1
Nt1kn    t1q    tdc1   vss    vss  nmos_rvt  l=40n  nfin=1

* bit 2
Nt2p1    t2x    m2     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt2p2    t2a    rck    t2x    vdd  pmos_rvt  l=20n  nfin=1
Nt2n1    t2a    m2     vss    vss  nmos_rvt  l=20n  nfin=1
Nt2p3    t2b    rck    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt2n2    t2b    t2a    t2y    vss  nmos_rvt  l=20n  nfin=1
Nt2n3    t2y    rck    vss    vss  nmos_rvt  l=20n  nfin=1
Nt2p4    t2q    t2b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt2n4    t2q    rck    t2z    vss  nmos_rvt  l=20n  nfin=1
Nt2n5    t2z    t2b    vss    vss  nmos_rvt  l=20n  nfin=1
Nt2ip    tdc2   t2q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt2in    tdc2   t2q    vss    vss  nmos_rvt  l=20n  nfin=1
Nt2kp    t2q    tdc2   vdd    vdd  pmos_rvt  l=40n  nfin=1
Nt2kn    t2q    tdc2   vss    vss  nmos_rvt  l=40n  nfin=1

* bit 3
Nt3p1    t3x    m3     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt3p2    t3a    rck    t3x    vdd  pmos_rvt  l=20n  nfin=1
Nt3n1    t3a    m3     vss    vss  nmos_rvt  l=20n  nfin=1
Nt3p3    t3b    rck    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt3n2    t3b    t3a    t3y    vss  nmos_rvt  l=20n  nfin=1
Nt3n3    t3y    rck    vss    vss  nmos_rvt  l=20n  nfin=1
Nt3p4    t3q    t3b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt3n4    t3q    rck    t3z    vss  nmos_rvt  l=20n  nfin=1
Nt3n5    t3z    t3b    vss    vss  nmos_rvt  l=20n  nfin=1
Nt3ip    tdc3   t3q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt3in    tdc3   t3q    vss    vss  nmos_rvt  l=20n  nfin=1
Nt3kp    t3q    tdc3   vdd    vdd  pmos_rvt  l=40n  nfin=1
Nt3kn    t3q    tdc3   vss    vss  nmos_rvt  l=40n  nfin=1

* bit 4
Nt4p1    t4x    m4     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt4p2    t4a    rck    t4x    vdd  pmos_rvt  l=20n  nfin=1
Nt4n1    t4a    m4     vss    vss  nmos_rvt  l=20n  nfin=1
Nt4p3    t4b    rck    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt4n2    t4b    t4a    t4y    vss  nmos_rvt  l=20n  nfin=1
Nt4n3    t4y    rck    vss    vss  nmos_rvt  l=20n  nfin=1
Nt4p4    t4q    t4b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt4n4    t4q    rck    t4z    vss  nmos_rvt  l=20n  nfin=1
Nt4n5    t4z    t4b    vss    vss  nmos_rvt  l=20n  nfin=1
Nt4ip    tdc4   t4q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt4in    tdc4   t4q    vss    vss  nmos_rvt  l=20n  nfin=1
Nt4kp    t4q    tdc4   vdd    vdd  pmos_rvt  l=40n  nfin=1
Nt4kn    t4q    tdc4   vss    vss  nmos_rvt  l=40n  nfin=1

* bit 5
Nt5p1    t5x    m5     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt5p2    t5a    rck    t5x    vdd  pmos_rvt  l=20n  nfin=1
Nt5n1    t5a    m5     vss    vss  nmos_rvt  l=20n  nfin=1
Nt5p3    t5b    rck    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt5n2    t5b    t5a    t5y    vss  nmos_rvt  l=20n  nfin=1
Nt5n3    t5y    rck    vss    vss  nmos_rvt  l=20n  nfin=1
Nt5p4    t5q    t5b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt5n4    t5q    rck    t5z    vss  nmos_rvt  l=20n  nfin=1
Nt5n5    t5z    t5b    vss    vss  nmos_rvt  l=20n  nfin=1
Nt5ip    tdc5   t5q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt5in    tdc5   t5q    vss    vss  nmos_rvt  l=20n  nfin=1
Nt5kp    t5q    tdc5   vdd    vdd  pmos_rvt  l=40n  nfin=1
Nt5kn    t5q    tdc5   vss    vss  nmos_rvt  l=40n  nfin=1

* bit 6
Nt6p1    t6x    m6     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt6p2    t6a    rck    t6x    vdd  pmos_rvt  l=20n  nfin=1
Nt6n1    t6a    m6     vss    vss  nmos_rvt  l=20n  nfin=1
Nt6p3    t6b    rck    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt6n2    t6b    t6a    t6y    vss  nmos_rvt  l=20n  nfin=1
Nt6n3    t6y    rck    vss    vss  nmos_rvt  l=20n  nfin=1
Nt6p4    t6q    t6b    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt6n4    t6q    rck    t6z    vss  nmos_rvt  l=20n  nfin=1
Nt6n5    t6z    t6b    vss    vss  nmos_rvt  l=20n  nfin=1
Nt6ip    tdc6   t6q    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nt6in    tdc6   t6q    vss    vss  nmos_rvt  l=20n  nfin=1
Nt6kp    t6q    tdc6   vdd    vdd  pmos_rvt  l=40n  nfin=1
Nt6kn    t6q    tdc6   vss    vss  nmos_rvt  l=40n  nfin=1

* early
Neip     early  tdc3   vdd    vdd  pmos_rvt  l=20n  nfin=1
Nein     early  tdc3   vss    vss  nmos_rvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cw1      refn    vss  {cwire}
Cw2      r0      vss  {cwire}
Cw3      divn    vss  {cwire}
Cw4      d0      vss  {cwire}
Cw5      rm1     vss  {cwire}
Cw6      r1      vss  {cwire}
Cw7      dm1     vss  {cwire}
Cw8      d1      vss  {cwire}
Cw9      rm2     vss  {cwire}
Cw10     r2      vss  {cwire}
Cw11     dm2     vss  {cwire}
Cw12     d2      vss  {cwire}
Cw13     rm3     vss  {cwire}
Cw14     r3      vss  {cwire}
Cw15     dm3     vss  {cwire}
Cw16     d3      vss  {cwire}
Cw17     rm4     vss  {cwire}
Cw18     r4      vss  {cwire}
Cw19     dm4     vss  {cwire}
Cw20     d4      vss  {cwire}
Cw21     rm5     vss  {cwire}
Cw22     r5      vss  {cwire}
Cw23     dm5     vss  {cwire}
Cw24     d5      vss  {cwire}
Cw25     rm6     vss  {cwire}
Cw26     r6      vss  {cwire}
Cw27     dm6     vss  {cwire}
Cw28     d6      vss  {cwire}
Cw29     rm7     vss  {cwire}
Cw30     dm7     vss  {cwire}
Cw31     rck1    vss  {cwire}
Cw32     rck     vss  {cwire}
Cw33     s0x     vss  {cwire}
Cw34     s0a     vss  {cwire}
Cw35     s0b     vss  {cwire}
Cw36     s0y     vss  {cwire}
Cw37     s0q     vss  {cwire}
Cw38     s0z     vss  {cwire}
Cw39     m0      vss  {cwire}
Cw40     s1x     vss  {cwire}
Cw41     s1a     vss  {cwire}
Cw42     s1b     vss  {cwire}
Cw43     s1y     vss  {cwire}
Cw44     s1q     vss  {cwire}
Cw45     s1z     vss  {cwire}
Cw46     m1      vss  {cwire}
Cw47     s2x     vss  {cwire}
Cw48     s2a     vss  {cwire}
Cw49     s2b     vss  {cwire}
Cw50     s2y     vss  {cwire}
Cw51     s2q     vss  {cwire}
Cw52     s2z     vss  {cwire}
Cw53     m2      vss  {cwire}
Cw54     s3x     vss  {cwire}
Cw55     s3a     vss  {cwire}
Cw56     s3b     vss  {cwire}
Cw57     s3y     vss  {cwire}
Cw58     s3q     vss  {cwire}
Cw59     s3z     vss  {cwire}
Cw60     m3      vss  {cwire}
Cw61     s4x     vss  {cwire}
Cw62     s4a     vss  {cwire}
Cw63     s4b     vss  {cwire}
Cw64     s4y     vss  {cwire}
Cw65     s4q     vss  {cwire}
Cw66     s4z     vss  {cwire}
Cw67     m4      vss  {cwire}
Cw68     s5x     vss  {cwire}
Cw69     s5a     vss  {cwire}
Cw70     s5b     vss  {cwire}
Cw71     s5y     vss  {cwire}
Cw72     s5q     vss  {cwire}
Cw73     s5z     vss  {cwire}
Cw74     m5      vss  {cwire}
Cw75     s6x     vss  {cwire}
Cw76     s6a     vss  {cwire}
Cw77     s6b     vss  {cwire}
Cw78     s6y     vss  {cwire}
Cw79     s6q     vss  {cwire}
Cw80     s6z     vss  {cwire}
Cw81     m6      vss  {cwire}
Cw82     t0x     vss  {cwire}
Cw83     t0a     vss  {cwire}
Cw84     t0b     vss  {cwire}
Cw85     t0y     vss  {cwire}
Cw86     t0q     vss  {cwire}
Cw87     t0z     vss  {cwire}
Cw88     t1x     vss  {cwire}
Cw89     t1a     vss  {cwire}
Cw90     t1b     vss  {cwire}
Cw91     t1y     vss  {cwire}
Cw92     t1q     vss  {cwire}
Cw93     t1z     vss  {cwire}
Cw94     t2x     vss  {cwire}
Cw95     t2a     vss  {cwire}
Cw96     t2b     vss  {cwire}
Cw97     t2y     vss  {cwire}
Cw98     t2q     vss  {cwire}
Cw99     t2z     vss  {cwire}
Cw100    t3x     vss  {cwire}
Cw101    t3a     vss  {cwire}
Cw102    t3b     vss  {cwire}
Cw103    t3y     vss  {cwire}
Cw104    t3q     vss  {cwire}
Cw105    t3z     vss  {cwire}
Cw106    t4x     vss  {cwire}
Cw107    t4a     vss  {cwire}
Cw108    t4b     vss  {cwire}
Cw109    t4y     vss  {cwire}
Cw110    t4q     vss  {cwire}
Cw111    t4z     vss  {cwire}
Cw112    t5x     vss  {cwire}
Cw113    t5a     vss  {cwire}
Cw114    t5b     vss  {cwire}
Cw115    t5y     vss  {cwire}
Cw116    t5q     vss  {cwire}
Cw117    t5z     vss  {cwire}
Cw118    t6x     vss  {cwire}
Cw119    t6a     vss  {cwire}
Cw120    t6b     vss  {cwire}
Cw121    t6y     vss  {cwire}
Cw122    t6q     vss  {cwire}
Cw123    t6z     vss  {cwire}
.ends
