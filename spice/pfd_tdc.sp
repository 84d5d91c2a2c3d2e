* ---------------------------------------------------------------------------
* pfd_tdc.sp    bang-bang PFD and seven-pair Vernier TDC
* ---------------------------------------------------------------------------
.subckt pfd_tdc ref div early tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 vdd vss

* ---------------------------------------------------------------------------
* Input inverters and centre pair (pair 3)
* ---------------------------------------------------------------------------
* Both inputs see the same inverters. The ref side carries a load that
* delays it by the sampler's capture window, about half a div line stage,
* so the centre threshold sits at zero. The load is l=20n gate area like
* the sampler, so the delay tracks the window over corners.
* Capacitors are wired channel side to the node, gate to the far rail,
* because a drain on a rail stalls the OSDI model at a 4 ps step.
Nri1p    refn   ref    vdd    vdd  pmos_rvt  l=20n  nfin=2   $ light load on the kit BUFx2
Nri1n    refn   ref    vss    vss  nmos_rvt  l=20n  nfin=2
Nrsp     refn   vss    refn   vdd  pmos_rvt  l=20n  nfin=10   $ window delay, set on the transfer sweep
Nrsn     refn   vdd    refn   vss  nmos_rvt  l=20n  nfin=11   $ 11 against rsp's 10 puts the delay between two whole sizes
Ndi1p    divn   div    vdd    vdd  pmos_rvt  l=20n  nfin=2   $ same as ri1
Ndi1n    divn   div    vss    vss  nmos_rvt  l=20n  nfin=2
Nri2p    r3     refn   vdd    vdd  pmos_rvt  l=20n  nfin=2   $ drives both lines and a sampler
Nri2n    r3     refn   vss    vss  nmos_rvt  l=20n  nfin=2
Ndi2p    d3     divn   vdd    vdd  pmos_rvt  l=20n  nfin=2   $ same as ri2
Ndi2n    d3     divn   vss    vss  nmos_rvt  l=20n  nfin=2
Nrt3p    r3     vss    r3     vdd  pmos_rvt  l=20n  nfin=1   $ matches d3's load of 8 gate fins
Nrt3n    r3     vdd    r3     vss  nmos_rvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Upper line, pairs 4 to 6 (ref slow, div fast)
* ---------------------------------------------------------------------------
* Every device is l=20n, so the LSB is set by fin ratios only. A slow
* stage is 1 then 1 fins, a fast stage 1 then 2 fins, both into taps of
* 6 gate fins, about 16 and 13 ps at tt_25c.
* pair 4
Nrl4ap   rm4    r3     vdd    vdd  pmos_rvt  l=20n  nfin=1   $ slow stage
Nrl4an   rm4    r3     vss    vss  nmos_rvt  l=20n  nfin=1
Nrl4bp   r4     rm4    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nrl4bn   r4     rm4    vss    vss  nmos_rvt  l=20n  nfin=1
Ndl4ap   dm4    d3     vdd    vdd  pmos_rvt  l=20n  nfin=1   $ fast stage
Ndl4an   dm4    d3     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl4bp   d4     dm4    vdd    vdd  pmos_rvt  l=20n  nfin=2   $ drives the sampler clock
Ndl4bn   d4     dm4    vss    vss  nmos_rvt  l=20n  nfin=2
Nrf4n    rm4    vdd    rm4    vss  nmos_rvt  l=20n  nfin=1   $ the sharp centre edge speeds the first slow stage

* pair 5
Nrl5ap   rm5    r4     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nrl5an   rm5    r4     vss    vss  nmos_rvt  l=20n  nfin=1
Nrl5bp   r5     rm5    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nrl5bn   r5     rm5    vss    vss  nmos_rvt  l=20n  nfin=1
Ndl5ap   dm5    d4     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl5an   dm5    d4     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl5bp   d5     dm5    vdd    vdd  pmos_rvt  l=20n  nfin=2
Ndl5bn   d5     dm5    vss    vss  nmos_rvt  l=20n  nfin=2

* pair 6
Nrl6ap   rm6    r5     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nrl6an   rm6    r5     vss    vss  nmos_rvt  l=20n  nfin=1
Nrl6bp   r6     rm6    vdd    vdd  pmos_rvt  l=20n  nfin=1
Nrl6bn   r6     rm6    vss    vss  nmos_rvt  l=20n  nfin=1
Ndl6ap   dm6    d5     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl6an   dm6    d5     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl6bp   d6     dm6    vdd    vdd  pmos_rvt  l=20n  nfin=2
Ndl6bn   d6     dm6    vss    vss  nmos_rvt  l=20n  nfin=2

* ---------------------------------------------------------------------------
* Lower line, pairs 2 to 0 (ref fast, div slow)
* ---------------------------------------------------------------------------
* The same stages with the roles swapped, so div falls one LSB further
* behind ref at every pair.
* pair 2
Nrl2ap   rn2    r3     vdd    vdd  pmos_rvt  l=20n  nfin=1   $ fast stage
Nrl2an   rn2    r3     vss    vss  nmos_rvt  l=20n  nfin=1
Nrl2bp   r2     rn2    vdd    vdd  pmos_rvt  l=20n  nfin=2
Nrl2bn   r2     rn2    vss    vss  nmos_rvt  l=20n  nfin=2
Ndl2ap   dn2    d3     vdd    vdd  pmos_rvt  l=20n  nfin=1   $ slow stage
Ndl2an   dn2    d3     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl2bp   d2     dn2    vdd    vdd  pmos_rvt  l=20n  nfin=1   $ drives the sampler clock
Ndl2bn   d2     dn2    vss    vss  nmos_rvt  l=20n  nfin=1
Ndf2n    dn2    vdd    dn2    vss  nmos_rvt  l=20n  nfin=1   $ as rf4, for the first slow stage of this line

* pair 1
Nrl1ap   rn1    r2     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nrl1an   rn1    r2     vss    vss  nmos_rvt  l=20n  nfin=1
Nrl1bp   r1     rn1    vdd    vdd  pmos_rvt  l=20n  nfin=2
Nrl1bn   r1     rn1    vss    vss  nmos_rvt  l=20n  nfin=2
Ndl1ap   dn1    d2     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl1an   dn1    d2     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl1bp   d1     dn1    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl1bn   d1     dn1    vss    vss  nmos_rvt  l=20n  nfin=1

* pair 0
Nrl0ap   rn0    r1     vdd    vdd  pmos_rvt  l=20n  nfin=1
Nrl0an   rn0    r1     vss    vss  nmos_rvt  l=20n  nfin=1
Nrl0bp   r0     rn0    vdd    vdd  pmos_rvt  l=20n  nfin=2
Nrl0bn   r0     rn0    vss    vss  nmos_rvt  l=20n  nfin=2
Ndl0ap   dn0    d1     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl0an   dn0    d1     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl0bp   d0     dn0    vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl0bn   d0     dn0    vss    vss  nmos_rvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Tap loads
* ---------------------------------------------------------------------------
* A ref tap feeds a sampler's data input (2 gate fins) where a div tap
* feeds its clock (4), so each ref tap carries 2 more fins. The end loads
* give taps 6 and 0 the next stage's input.
Nrt0p    r0     vss    r0     vdd  pmos_rvt  l=20n  nfin=1   $ 2 gate fins
Nrt0n    r0     vdd    r0     vss  nmos_rvt  l=20n  nfin=1
Nrt1p    r1     vss    r1     vdd  pmos_rvt  l=20n  nfin=1
Nrt1n    r1     vdd    r1     vss  nmos_rvt  l=20n  nfin=1
Nrt2p    r2     vss    r2     vdd  pmos_rvt  l=20n  nfin=1
Nrt2n    r2     vdd    r2     vss  nmos_rvt  l=20n  nfin=1
Nrt4p    r4     vss    r4     vdd  pmos_rvt  l=20n  nfin=1
Nrt4n    r4     vdd    r4     vss  nmos_rvt  l=20n  nfin=1
Nrt5p    r5     vss    r5     vdd  pmos_rvt  l=20n  nfin=1
Nrt5n    r5     vdd    r5     vss  nmos_rvt  l=20n  nfin=1
Nrt6p    r6     vss    r6     vdd  pmos_rvt  l=20n  nfin=1
Nrt6n    r6     vdd    r6     vss  nmos_rvt  l=20n  nfin=1
Nrl7ap   rm7    r6     vdd    vdd  pmos_rvt  l=20n  nfin=1   $ upper end loads
Nrl7an   rm7    r6     vss    vss  nmos_rvt  l=20n  nfin=1
Ndl7ap   dm7    d6     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndl7an   dm7    d6     vss    vss  nmos_rvt  l=20n  nfin=1
Nrlzap   rnz    r0     vdd    vdd  pmos_rvt  l=20n  nfin=1   $ lower end loads
Nrlzan   rnz    r0     vss    vss  nmos_rvt  l=20n  nfin=1
Ndlzap   dnz    d0     vdd    vdd  pmos_rvt  l=20n  nfin=1
Ndlzan   dnz    d0     vss    vss  nmos_rvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Retiming clock
* ---------------------------------------------------------------------------
* Taken from the end of the upper ref line, so the retiming edge follows
* the falling edge of ref by about 0.1 ns and the outputs change mid-period.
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
Cw1       refn    vss  {cwire}
Cw2       divn    vss  {cwire}
Cw3       r0      vss  {cwire}
Cw4       d0      vss  {cwire}
Cw5       r1      vss  {cwire}
Cw6       d1      vss  {cwire}
Cw7       r2      vss  {cwire}
Cw8       d2      vss  {cwire}
Cw9       r3      vss  {cwire}
Cw10      d3      vss  {cwire}
Cw11      r4      vss  {cwire}
Cw12      d4      vss  {cwire}
Cw13      r5      vss  {cwire}
Cw14      d5      vss  {cwire}
Cw15      r6      vss  {cwire}
Cw16      d6      vss  {cwire}
Cw17      rm4     vss  {cwire}
Cw18      dm4     vss  {cwire}
Cw19      rm5     vss  {cwire}
Cw20      dm5     vss  {cwire}
Cw21      rm6     vss  {cwire}
Cw22      dm6     vss  {cwire}
Cw23      rm7     vss  {cwire}
Cw24      dm7     vss  {cwire}
Cw25      rn2     vss  {cwire}
Cw26      dn2     vss  {cwire}
Cw27      rn1     vss  {cwire}
Cw28      dn1     vss  {cwire}
Cw29      rn0     vss  {cwire}
Cw30      dn0     vss  {cwire}
Cw31      rnz     vss  {cwire}
Cw32      dnz     vss  {cwire}
Cw33      rck1    vss  {cwire}
Cw34      rck     vss  {cwire}
Cw35      s0x     vss  {cwire}
Cw36      s0a     vss  {cwire}
Cw37      s0b     vss  {cwire}
Cw38      s0y     vss  {cwire}
Cw39      s0q     vss  {cwire}
Cw40      s0z     vss  {cwire}
Cw41      m0      vss  {cwire}
Cw42      s1x     vss  {cwire}
Cw43      s1a     vss  {cwire}
Cw44      s1b     vss  {cwire}
Cw45      s1y     vss  {cwire}
Cw46      s1q     vss  {cwire}
Cw47      s1z     vss  {cwire}
Cw48      m1      vss  {cwire}
Cw49      s2x     vss  {cwire}
Cw50      s2a     vss  {cwire}
Cw51      s2b     vss  {cwire}
Cw52      s2y     vss  {cwire}
Cw53      s2q     vss  {cwire}
Cw54      s2z     vss  {cwire}
Cw55      m2      vss  {cwire}
Cw56      s3x     vss  {cwire}
Cw57      s3a     vss  {cwire}
Cw58      s3b     vss  {cwire}
Cw59      s3y     vss  {cwire}
Cw60      s3q     vss  {cwire}
Cw61      s3z     vss  {cwire}
Cw62      m3      vss  {cwire}
Cw63      s4x     vss  {cwire}
Cw64      s4a     vss  {cwire}
Cw65      s4b     vss  {cwire}
Cw66      s4y     vss  {cwire}
Cw67      s4q     vss  {cwire}
Cw68      s4z     vss  {cwire}
Cw69      m4      vss  {cwire}
Cw70      s5x     vss  {cwire}
Cw71      s5a     vss  {cwire}
Cw72      s5b     vss  {cwire}
Cw73      s5y     vss  {cwire}
Cw74      s5q     vss  {cwire}
Cw75      s5z     vss  {cwire}
Cw76      m5      vss  {cwire}
Cw77      s6x     vss  {cwire}
Cw78      s6a     vss  {cwire}
Cw79      s6b     vss  {cwire}
Cw80      s6y     vss  {cwire}
Cw81      s6q     vss  {cwire}
Cw82      s6z     vss  {cwire}
Cw83      m6      vss  {cwire}
Cw84      t0x     vss  {cwire}
Cw85      t0a     vss  {cwire}
Cw86      t0b     vss  {cwire}
Cw87      t0y     vss  {cwire}
Cw88      t0q     vss  {cwire}
Cw89      t0z     vss  {cwire}
Cw90      t1x     vss  {cwire}
Cw91      t1a     vss  {cwire}
Cw92      t1b     vss  {cwire}
Cw93      t1y     vss  {cwire}
Cw94      t1q     vss  {cwire}
Cw95      t1z     vss  {cwire}
Cw96      t2x     vss  {cwire}
Cw97      t2a     vss  {cwire}
Cw98      t2b     vss  {cwire}
Cw99      t2y     vss  {cwire}
Cw100     t2q     vss  {cwire}
Cw101     t2z     vss  {cwire}
Cw102     t3x     vss  {cwire}
Cw103     t3a     vss  {cwire}
Cw104     t3b     vss  {cwire}
Cw105     t3y     vss  {cwire}
Cw106     t3q     vss  {cwire}
Cw107     t3z     vss  {cwire}
Cw108     t4x     vss  {cwire}
Cw109     t4a     vss  {cwire}
Cw110     t4b     vss  {cwire}
Cw111     t4y     vss  {cwire}
Cw112     t4q     vss  {cwire}
Cw113     t4z     vss  {cwire}
Cw114     t5x     vss  {cwire}
Cw115     t5a     vss  {cwire}
Cw116     t5b     vss  {cwire}
Cw117     t5y     vss  {cwire}
Cw118     t5q     vss  {cwire}
Cw119     t5z     vss  {cwire}
Cw120     t6x     vss  {cwire}
Cw121     t6a     vss  {cwire}
Cw122     t6b     vss  {cwire}
Cw123     t6y     vss  {cwire}
Cw124     t6q     vss  {cwire}
Cw125     t6z     vss  {cwire}
.ends
