* ---------------------------------------------------------------------------
* pfd_tdc.sp    bang-bang PFD and seven-pair Vernier TDC
* ---------------------------------------------------------------------------
.subckt pfd_tdc ref div early tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 vdd vss

* ===========================================================================
* Input stages
* ===========================================================================
* Each input sets a latch on its rising edge, so div's 200 ps pulse is held
* until the reset after retiming and the sign holds for any phase error
* within half a reference period. r3 and d3 are the centre pair's taps and
* the starts of both lines.

* ref side
Nrip     rn      ref     vdd     vdd  pmos_rvt  l=20n  nfin=2  $ 2+2 fins, FO1 into the latch and the clock tap
Nrin     rn      ref     vss     vss  nmos_rvt  l=20n  nfin=2
Nrqpa    r3      rn      vdd     vdd  pmos_rvt  l=20n  nfin=2  $ set on the rising pin; drives both lines, its tap and the latch
Nrqpb    r3      rqb     vdd     vdd  pmos_rvt  l=20n  nfin=2
Nrqna    r3      rn      rqx     vss  nmos_rvt  l=20n  nfin=2
Nrqnb    rqx     rqb     vss     vss  nmos_rvt  l=20n  nfin=2
Nrbpa    rqb     rst_n   vdd     vdd  pmos_rvt  l=20n  nfin=1  $ reset by the pulse after retiming
Nrbpb    rqb     r3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrbna    rqb     rst_n   rbx     vss  nmos_rvt  l=20n  nfin=1
Nrbnb    rbx     r3      vss     vss  nmos_rvt  l=20n  nfin=1
Nrcp     rc1     rn      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ clock tap
Nrcn     rc1     rn      vss     vss  nmos_rvt  l=20n  nfin=1
Nrkp     rck     rc1     vdd     vdd  pmos_rvt  l=20n  nfin=4  $ into 28 flop clock fins
Nrkn     rck     rc1     vss     vss  nmos_rvt  l=20n  nfin=4

* div side, a copy of the ref side
Ndip     dn      div     vdd     vdd  pmos_rvt  l=20n  nfin=2
Ndin     dn      div     vss     vss  nmos_rvt  l=20n  nfin=2
Ndqpa    d3      dn      vdd     vdd  pmos_rvt  l=20n  nfin=2
Ndqpb    d3      dqb     vdd     vdd  pmos_rvt  l=20n  nfin=2
Ndqna    d3      dn      dqx     vss  nmos_rvt  l=20n  nfin=2
Ndqnb    dqx     dqb     vss     vss  nmos_rvt  l=20n  nfin=2
Ndbpa    dqb     rst_n   vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndbpb    dqb     d3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndbna    dqb     rst_n   dbx     vss  nmos_rvt  l=20n  nfin=1
Ndbnb    dbx     d3      vss     vss  nmos_rvt  l=20n  nfin=1
Ndcp     dc1     dn      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ load copy of the clock tap, so refn and divn see equal loads
Ndcn     dc1     dn      vss     vss  nmos_rvt  l=20n  nfin=1
Ndkp     dck     dc1     vdd     vdd  pmos_rvt  l=20n  nfin=4
Ndkn     dck     dc1     vss     vss  nmos_rvt  l=20n  nfin=4

* ===========================================================================
* Retiming clock and reset
* ===========================================================================
* rck rises after the falling edge of ref, so the flops take the decisions
* in the middle of the reference period. The reset pulse follows it and
* ends before any later div edge, and a div edge that comes during it still
* sets its latch, because the set input wins.

Nck3p    rckn    rck     vdd     vdd  pmos_rvt  l=20n  nfin=4  $ second clock phase, 28 flop clock fins
Nck3n    rckn    rck     vss     vss  nmos_rvt  l=20n  nfin=4

* reset pulse, from the rise of rck for four gate delays past rckn
Npg1p    pg1     rckn    vdd     vdd  pmos_rvt  l=20n  nfin=1
Npg1n    pg1     rckn    vss     vss  nmos_rvt  l=20n  nfin=1
Npg2p    pg2     pg1     vdd     vdd  pmos_rvt  l=20n  nfin=1
Npg2n    pg2     pg1     vss     vss  nmos_rvt  l=20n  nfin=1
Npg3p    pg3     pg2     vdd     vdd  pmos_rvt  l=20n  nfin=1
Npg3n    pg3     pg2     vss     vss  nmos_rvt  l=20n  nfin=1
Npg4p    pg4     pg3     vdd     vdd  pmos_rvt  l=20n  nfin=1
Npg4n    pg4     pg3     vss     vss  nmos_rvt  l=20n  nfin=1
Nrspa    rst_n   rck     vdd     vdd  pmos_rvt  l=20n  nfin=1  $ low 28 ps at tt_25c; two inverters fewer left the latches half reset
Nrspb    rst_n   pg4     vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrsna    rst_n   rck     rsx     vss  nmos_rvt  l=20n  nfin=1
Nrsnb    rsx     pg4     vss     vss  nmos_rvt  l=20n  nfin=1

* ===========================================================================
* Vernier lines
* ===========================================================================
* Every stage is the same pair of one-fin l=20n inverters. A slow stage
* differs only by the gate load on its mid node, so the LSB is that load over
* one fin's drive: it follows the gate delay over corners, and a wire load
* added to every node slows both lines alike. Above the centre ref takes the
* slow stages, below it div does, so the centre needs no offset at all.

* upper ref line, pairs 4 to 6, slow
Nra4p    rm4     r3      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ line stage, one fin throughout
Nra4n    rm4     r3      vss     vss  nmos_rvt  l=20n  nfin=1
Nrb4p    r4      rm4     vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrb4n    r4      rm4     vss     vss  nmos_rvt  l=20n  nfin=1
Nrx4p    ry4     rm4     vdd     vdd  pmos_rvt  l=20n  nfin=2  $ 2+1 fins of gate on the slow stage's mid node set the LSB
Nrx4n    ry4     rm4     vss     vss  nmos_rvt  l=20n  nfin=1
Nra5p    rm5     r4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nra5n    rm5     r4      vss     vss  nmos_rvt  l=20n  nfin=1
Nrb5p    r5      rm5     vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrb5n    r5      rm5     vss     vss  nmos_rvt  l=20n  nfin=1
Nrx5p    ry5     rm5     vdd     vdd  pmos_rvt  l=20n  nfin=2
Nrx5n    ry5     rm5     vss     vss  nmos_rvt  l=20n  nfin=1
Nra6p    rm6     r5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nra6n    rm6     r5      vss     vss  nmos_rvt  l=20n  nfin=1
Nrb6p    r6      rm6     vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrb6n    r6      rm6     vss     vss  nmos_rvt  l=20n  nfin=1
Nrx6p    ry6     rm6     vdd     vdd  pmos_rvt  l=20n  nfin=2
Nrx6n    ry6     rm6     vss     vss  nmos_rvt  l=20n  nfin=1

* upper div line, pairs 4 to 6, fast
Nda4p    dm4     d3      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ line stage, one fin throughout
Nda4n    dm4     d3      vss     vss  nmos_rvt  l=20n  nfin=1
Ndb4p    d4      dm4     vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndb4n    d4      dm4     vss     vss  nmos_rvt  l=20n  nfin=1
Nda5p    dm5     d4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nda5n    dm5     d4      vss     vss  nmos_rvt  l=20n  nfin=1
Ndb5p    d5      dm5     vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndb5n    d5      dm5     vss     vss  nmos_rvt  l=20n  nfin=1
Nda6p    dm6     d5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nda6n    dm6     d5      vss     vss  nmos_rvt  l=20n  nfin=1
Ndb6p    d6      dm6     vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndb6n    d6      dm6     vss     vss  nmos_rvt  l=20n  nfin=1

* lower ref line, pairs 2 to 0, fast
Nra2p    rm2     r3      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ line stage, one fin throughout
Nra2n    rm2     r3      vss     vss  nmos_rvt  l=20n  nfin=1
Nrb2p    r2      rm2     vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrb2n    r2      rm2     vss     vss  nmos_rvt  l=20n  nfin=1
Nra1p    rm1     r2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nra1n    rm1     r2      vss     vss  nmos_rvt  l=20n  nfin=1
Nrb1p    r1      rm1     vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrb1n    r1      rm1     vss     vss  nmos_rvt  l=20n  nfin=1
Nra0p    rm0     r1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nra0n    rm0     r1      vss     vss  nmos_rvt  l=20n  nfin=1
Nrb0p    r0      rm0     vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrb0n    r0      rm0     vss     vss  nmos_rvt  l=20n  nfin=1

* lower div line, pairs 2 to 0, slow
Nda2p    dm2     d3      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ line stage, one fin throughout
Nda2n    dm2     d3      vss     vss  nmos_rvt  l=20n  nfin=1
Ndb2p    d2      dm2     vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndb2n    d2      dm2     vss     vss  nmos_rvt  l=20n  nfin=1
Ndx2p    dy2     dm2     vdd     vdd  pmos_rvt  l=20n  nfin=2  $ 2+1 fins of gate on the slow stage's mid node set the LSB
Ndx2n    dy2     dm2     vss     vss  nmos_rvt  l=20n  nfin=1
Nda1p    dm1     d2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nda1n    dm1     d2      vss     vss  nmos_rvt  l=20n  nfin=1
Ndb1p    d1      dm1     vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndb1n    d1      dm1     vss     vss  nmos_rvt  l=20n  nfin=1
Ndx1p    dy1     dm1     vdd     vdd  pmos_rvt  l=20n  nfin=2
Ndx1n    dy1     dm1     vss     vss  nmos_rvt  l=20n  nfin=1
Nda0p    dm0     d1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nda0n    dm0     d1      vss     vss  nmos_rvt  l=20n  nfin=1
Ndb0p    d0      dm0     vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndb0n    d0      dm0     vss     vss  nmos_rvt  l=20n  nfin=1
Ndx0p    dy0     dm0     vdd     vdd  pmos_rvt  l=20n  nfin=2
Ndx0n    dy0     dm0     vss     vss  nmos_rvt  l=20n  nfin=1

* ===========================================================================
* Arbiters and retiming flops
* ===========================================================================
* tdc[k] = 1 when ref reaches pair k first, that is when div is late by more
* than threshold k + 1. Each arbiter's decision is held until the reset, and
* a static flop on rck hands it to the logic from the middle of the period.

* pair 0
Nrt0p    rt0     r0      vdd     vdd  pmos_rvt  l=20n  nfin=2  $ 2 fins, the load of the line stage this tap lacks
Nrt0n    rt0     r0      vss     vss  nmos_rvt  l=20n  nfin=2
Ndt0p    dt0     d0      vdd     vdd  pmos_rvt  l=20n  nfin=2
Ndt0n    dt0     d0      vss     vss  nmos_rvt  l=20n  nfin=2
Na0pa    a0      rt0     a0x     vdd  pmos_rvt  l=20n  nfin=1  $ symmetric arbiter, a rises when ref is first
Na0pb    a0x     b0      vdd     vdd  pmos_rvt  l=20n  nfin=1
Na0na    a0      rt0     vss     vss  nmos_rvt  l=20n  nfin=1
Na0nb    a0      b0      vss     vss  nmos_rvt  l=20n  nfin=1
Nb0pa    b0      dt0     b0x     vdd  pmos_rvt  l=20n  nfin=1
Nb0pb    b0x     a0      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nb0na    b0      dt0     vss     vss  nmos_rvt  l=20n  nfin=1
Nb0nb    b0      a0      vss     vss  nmos_rvt  l=20n  nfin=1
Nh0p     h0      a0      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ reader into the flop
Nh0n     h0      a0      vss     vss  nmos_rvt  l=20n  nfin=1
Ng0p     g0      b0      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ copy of the reader, so a and b carry equal loads
Ng0n     g0      b0      vss     vss  nmos_rvt  l=20n  nfin=1
Nfa0p1   fa0u    h0      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ master, open while rck is low
Nfa0p2   m0      rck     fa0u    vdd  pmos_rvt  l=20n  nfin=1
Nfa0n2   m0      rckn    fa0v    vss  nmos_rvt  l=20n  nfin=1
Nfa0n1   fa0v    h0      vss     vss  nmos_rvt  l=20n  nfin=1
Nfi0p    n0      m0      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfi0n    n0      m0      vss     vss  nmos_rvt  l=20n  nfin=1
Nfb0p1   fb0u    n0      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfb0p2   m0      rckn    fb0u    vdd  pmos_rvt  l=20n  nfin=1
Nfb0n2   m0      rck     fb0v    vss  nmos_rvt  l=20n  nfin=1
Nfb0n1   fb0v    n0      vss     vss  nmos_rvt  l=20n  nfin=1
Nfc0p1   fc0u    n0      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ slave, open while rck is high
Nfc0p2   tdc0    rckn    fc0u    vdd  pmos_rvt  l=20n  nfin=1
Nfc0n2   tdc0    rck     fc0v    vss  nmos_rvt  l=20n  nfin=1
Nfc0n1   fc0v    n0      vss     vss  nmos_rvt  l=20n  nfin=1
Nfo0p    o0      tdc0    vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfo0n    o0      tdc0    vss     vss  nmos_rvt  l=20n  nfin=1
Nfd0p1   fd0u    o0      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfd0p2   tdc0    rck     fd0u    vdd  pmos_rvt  l=20n  nfin=1
Nfd0n2   tdc0    rckn    fd0v    vss  nmos_rvt  l=20n  nfin=1
Nfd0n1   fd0v    o0      vss     vss  nmos_rvt  l=20n  nfin=1

* pair 1
Nrt1p    rt1     r1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrt1n    rt1     r1      vss     vss  nmos_rvt  l=20n  nfin=1
Ndt1p    dt1     d1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndt1n    dt1     d1      vss     vss  nmos_rvt  l=20n  nfin=1
Na1pa    a1      rt1     a1x     vdd  pmos_rvt  l=20n  nfin=1
Na1pb    a1x     b1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Na1na    a1      rt1     vss     vss  nmos_rvt  l=20n  nfin=1
Na1nb    a1      b1      vss     vss  nmos_rvt  l=20n  nfin=1
Nb1pa    b1      dt1     b1x     vdd  pmos_rvt  l=20n  nfin=1
Nb1pb    b1x     a1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nb1na    b1      dt1     vss     vss  nmos_rvt  l=20n  nfin=1
Nb1nb    b1      a1      vss     vss  nmos_rvt  l=20n  nfin=1
Nh1p     h1      a1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nh1n     h1      a1      vss     vss  nmos_rvt  l=20n  nfin=1
Ng1p     g1      b1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ng1n     g1      b1      vss     vss  nmos_rvt  l=20n  nfin=1
Nfa1p1   fa1u    h1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfa1p2   m1      rck     fa1u    vdd  pmos_rvt  l=20n  nfin=1
Nfa1n2   m1      rckn    fa1v    vss  nmos_rvt  l=20n  nfin=1
Nfa1n1   fa1v    h1      vss     vss  nmos_rvt  l=20n  nfin=1
Nfi1p    n1      m1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfi1n    n1      m1      vss     vss  nmos_rvt  l=20n  nfin=1
Nfb1p1   fb1u    n1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfb1p2   m1      rckn    fb1u    vdd  pmos_rvt  l=20n  nfin=1
Nfb1n2   m1      rck     fb1v    vss  nmos_rvt  l=20n  nfin=1
Nfb1n1   fb1v    n1      vss     vss  nmos_rvt  l=20n  nfin=1
Nfc1p1   fc1u    n1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfc1p2   tdc1    rckn    fc1u    vdd  pmos_rvt  l=20n  nfin=1
Nfc1n2   tdc1    rck     fc1v    vss  nmos_rvt  l=20n  nfin=1
Nfc1n1   fc1v    n1      vss     vss  nmos_rvt  l=20n  nfin=1
Nfo1p    o1      tdc1    vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfo1n    o1      tdc1    vss     vss  nmos_rvt  l=20n  nfin=1
Nfd1p1   fd1u    o1      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfd1p2   tdc1    rck     fd1u    vdd  pmos_rvt  l=20n  nfin=1
Nfd1n2   tdc1    rckn    fd1v    vss  nmos_rvt  l=20n  nfin=1
Nfd1n1   fd1v    o1      vss     vss  nmos_rvt  l=20n  nfin=1

* pair 2
Nrt2p    rt2     r2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrt2n    rt2     r2      vss     vss  nmos_rvt  l=20n  nfin=1
Ndt2p    dt2     d2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndt2n    dt2     d2      vss     vss  nmos_rvt  l=20n  nfin=1
Na2pa    a2      rt2     a2x     vdd  pmos_rvt  l=20n  nfin=1
Na2pb    a2x     b2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Na2na    a2      rt2     vss     vss  nmos_rvt  l=20n  nfin=1
Na2nb    a2      b2      vss     vss  nmos_rvt  l=20n  nfin=1
Nb2pa    b2      dt2     b2x     vdd  pmos_rvt  l=20n  nfin=1
Nb2pb    b2x     a2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nb2na    b2      dt2     vss     vss  nmos_rvt  l=20n  nfin=1
Nb2nb    b2      a2      vss     vss  nmos_rvt  l=20n  nfin=1
Nh2p     h2      a2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nh2n     h2      a2      vss     vss  nmos_rvt  l=20n  nfin=1
Ng2p     g2      b2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ng2n     g2      b2      vss     vss  nmos_rvt  l=20n  nfin=1
Nfa2p1   fa2u    h2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfa2p2   m2      rck     fa2u    vdd  pmos_rvt  l=20n  nfin=1
Nfa2n2   m2      rckn    fa2v    vss  nmos_rvt  l=20n  nfin=1
Nfa2n1   fa2v    h2      vss     vss  nmos_rvt  l=20n  nfin=1
Nfi2p    n2      m2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfi2n    n2      m2      vss     vss  nmos_rvt  l=20n  nfin=1
Nfb2p1   fb2u    n2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfb2p2   m2      rckn    fb2u    vdd  pmos_rvt  l=20n  nfin=1
Nfb2n2   m2      rck     fb2v    vss  nmos_rvt  l=20n  nfin=1
Nfb2n1   fb2v    n2      vss     vss  nmos_rvt  l=20n  nfin=1
Nfc2p1   fc2u    n2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfc2p2   tdc2    rckn    fc2u    vdd  pmos_rvt  l=20n  nfin=1
Nfc2n2   tdc2    rck     fc2v    vss  nmos_rvt  l=20n  nfin=1
Nfc2n1   fc2v    n2      vss     vss  nmos_rvt  l=20n  nfin=1
Nfo2p    o2      tdc2    vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfo2n    o2      tdc2    vss     vss  nmos_rvt  l=20n  nfin=1
Nfd2p1   fd2u    o2      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfd2p2   tdc2    rck     fd2u    vdd  pmos_rvt  l=20n  nfin=1
Nfd2n2   tdc2    rckn    fd2v    vss  nmos_rvt  l=20n  nfin=1
Nfd2n1   fd2v    o2      vss     vss  nmos_rvt  l=20n  nfin=1

* pair 3
Nrt3p    rt3     r3      vdd     vdd  pmos_rvt  l=20n  nfin=1  $ tap inverter keeps the arbiter's kickback off the line
Nrt3n    rt3     r3      vss     vss  nmos_rvt  l=20n  nfin=1
Ndt3p    dt3     d3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndt3n    dt3     d3      vss     vss  nmos_rvt  l=20n  nfin=1
Na3pa    a3      rt3     a3x     vdd  pmos_rvt  l=20n  nfin=1
Na3pb    a3x     b3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Na3na    a3      rt3     vss     vss  nmos_rvt  l=20n  nfin=1
Na3nb    a3      b3      vss     vss  nmos_rvt  l=20n  nfin=1
Nb3pa    b3      dt3     b3x     vdd  pmos_rvt  l=20n  nfin=1
Nb3pb    b3x     a3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nb3na    b3      dt3     vss     vss  nmos_rvt  l=20n  nfin=1
Nb3nb    b3      a3      vss     vss  nmos_rvt  l=20n  nfin=1
Nh3p     h3      a3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nh3n     h3      a3      vss     vss  nmos_rvt  l=20n  nfin=1
Ng3p     g3      b3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ng3n     g3      b3      vss     vss  nmos_rvt  l=20n  nfin=1
Nfa3p1   fa3u    h3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfa3p2   m3      rck     fa3u    vdd  pmos_rvt  l=20n  nfin=1
Nfa3n2   m3      rckn    fa3v    vss  nmos_rvt  l=20n  nfin=1
Nfa3n1   fa3v    h3      vss     vss  nmos_rvt  l=20n  nfin=1
Nfi3p    n3      m3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfi3n    n3      m3      vss     vss  nmos_rvt  l=20n  nfin=1
Nfb3p1   fb3u    n3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfb3p2   m3      rckn    fb3u    vdd  pmos_rvt  l=20n  nfin=1
Nfb3n2   m3      rck     fb3v    vss  nmos_rvt  l=20n  nfin=1
Nfb3n1   fb3v    n3      vss     vss  nmos_rvt  l=20n  nfin=1
Nfc3p1   fc3u    n3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfc3p2   tdc3    rckn    fc3u    vdd  pmos_rvt  l=20n  nfin=1
Nfc3n2   tdc3    rck     fc3v    vss  nmos_rvt  l=20n  nfin=1
Nfc3n1   fc3v    n3      vss     vss  nmos_rvt  l=20n  nfin=1
Nfo3p    o3      tdc3    vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfo3n    o3      tdc3    vss     vss  nmos_rvt  l=20n  nfin=1
Nfd3p1   fd3u    o3      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfd3p2   tdc3    rck     fd3u    vdd  pmos_rvt  l=20n  nfin=1
Nfd3n2   tdc3    rckn    fd3v    vss  nmos_rvt  l=20n  nfin=1
Nfd3n1   fd3v    o3      vss     vss  nmos_rvt  l=20n  nfin=1

* pair 4
Nrt4p    rt4     r4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrt4n    rt4     r4      vss     vss  nmos_rvt  l=20n  nfin=1
Ndt4p    dt4     d4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndt4n    dt4     d4      vss     vss  nmos_rvt  l=20n  nfin=1
Na4pa    a4      rt4     a4x     vdd  pmos_rvt  l=20n  nfin=1
Na4pb    a4x     b4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Na4na    a4      rt4     vss     vss  nmos_rvt  l=20n  nfin=1
Na4nb    a4      b4      vss     vss  nmos_rvt  l=20n  nfin=1
Nb4pa    b4      dt4     b4x     vdd  pmos_rvt  l=20n  nfin=1
Nb4pb    b4x     a4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nb4na    b4      dt4     vss     vss  nmos_rvt  l=20n  nfin=1
Nb4nb    b4      a4      vss     vss  nmos_rvt  l=20n  nfin=1
Nh4p     h4      a4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nh4n     h4      a4      vss     vss  nmos_rvt  l=20n  nfin=1
Ng4p     g4      b4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ng4n     g4      b4      vss     vss  nmos_rvt  l=20n  nfin=1
Nfa4p1   fa4u    h4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfa4p2   m4      rck     fa4u    vdd  pmos_rvt  l=20n  nfin=1
Nfa4n2   m4      rckn    fa4v    vss  nmos_rvt  l=20n  nfin=1
Nfa4n1   fa4v    h4      vss     vss  nmos_rvt  l=20n  nfin=1
Nfi4p    n4      m4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfi4n    n4      m4      vss     vss  nmos_rvt  l=20n  nfin=1
Nfb4p1   fb4u    n4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfb4p2   m4      rckn    fb4u    vdd  pmos_rvt  l=20n  nfin=1
Nfb4n2   m4      rck     fb4v    vss  nmos_rvt  l=20n  nfin=1
Nfb4n1   fb4v    n4      vss     vss  nmos_rvt  l=20n  nfin=1
Nfc4p1   fc4u    n4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfc4p2   tdc4    rckn    fc4u    vdd  pmos_rvt  l=20n  nfin=1
Nfc4n2   tdc4    rck     fc4v    vss  nmos_rvt  l=20n  nfin=1
Nfc4n1   fc4v    n4      vss     vss  nmos_rvt  l=20n  nfin=1
Nfo4p    o4      tdc4    vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfo4n    o4      tdc4    vss     vss  nmos_rvt  l=20n  nfin=1
Nfd4p1   fd4u    o4      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfd4p2   tdc4    rck     fd4u    vdd  pmos_rvt  l=20n  nfin=1
Nfd4n2   tdc4    rckn    fd4v    vss  nmos_rvt  l=20n  nfin=1
Nfd4n1   fd4v    o4      vss     vss  nmos_rvt  l=20n  nfin=1

* pair 5
Nrt5p    rt5     r5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nrt5n    rt5     r5      vss     vss  nmos_rvt  l=20n  nfin=1
Ndt5p    dt5     d5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ndt5n    dt5     d5      vss     vss  nmos_rvt  l=20n  nfin=1
Na5pa    a5      rt5     a5x     vdd  pmos_rvt  l=20n  nfin=1
Na5pb    a5x     b5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Na5na    a5      rt5     vss     vss  nmos_rvt  l=20n  nfin=1
Na5nb    a5      b5      vss     vss  nmos_rvt  l=20n  nfin=1
Nb5pa    b5      dt5     b5x     vdd  pmos_rvt  l=20n  nfin=1
Nb5pb    b5x     a5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nb5na    b5      dt5     vss     vss  nmos_rvt  l=20n  nfin=1
Nb5nb    b5      a5      vss     vss  nmos_rvt  l=20n  nfin=1
Nh5p     h5      a5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nh5n     h5      a5      vss     vss  nmos_rvt  l=20n  nfin=1
Ng5p     g5      b5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ng5n     g5      b5      vss     vss  nmos_rvt  l=20n  nfin=1
Nfa5p1   fa5u    h5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfa5p2   m5      rck     fa5u    vdd  pmos_rvt  l=20n  nfin=1
Nfa5n2   m5      rckn    fa5v    vss  nmos_rvt  l=20n  nfin=1
Nfa5n1   fa5v    h5      vss     vss  nmos_rvt  l=20n  nfin=1
Nfi5p    n5      m5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfi5n    n5      m5      vss     vss  nmos_rvt  l=20n  nfin=1
Nfb5p1   fb5u    n5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfb5p2   m5      rckn    fb5u    vdd  pmos_rvt  l=20n  nfin=1
Nfb5n2   m5      rck     fb5v    vss  nmos_rvt  l=20n  nfin=1
Nfb5n1   fb5v    n5      vss     vss  nmos_rvt  l=20n  nfin=1
Nfc5p1   fc5u    n5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfc5p2   tdc5    rckn    fc5u    vdd  pmos_rvt  l=20n  nfin=1
Nfc5n2   tdc5    rck     fc5v    vss  nmos_rvt  l=20n  nfin=1
Nfc5n1   fc5v    n5      vss     vss  nmos_rvt  l=20n  nfin=1
Nfo5p    o5      tdc5    vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfo5n    o5      tdc5    vss     vss  nmos_rvt  l=20n  nfin=1
Nfd5p1   fd5u    o5      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfd5p2   tdc5    rck     fd5u    vdd  pmos_rvt  l=20n  nfin=1
Nfd5n2   tdc5    rckn    fd5v    vss  nmos_rvt  l=20n  nfin=1
Nfd5n1   fd5v    o5      vss     vss  nmos_rvt  l=20n  nfin=1

* pair 6
Nrt6p    rt6     r6      vdd     vdd  pmos_rvt  l=20n  nfin=2
Nrt6n    rt6     r6      vss     vss  nmos_rvt  l=20n  nfin=2
Ndt6p    dt6     d6      vdd     vdd  pmos_rvt  l=20n  nfin=2
Ndt6n    dt6     d6      vss     vss  nmos_rvt  l=20n  nfin=2
Na6pa    a6      rt6     a6x     vdd  pmos_rvt  l=20n  nfin=1
Na6pb    a6x     b6      vdd     vdd  pmos_rvt  l=20n  nfin=1
Na6na    a6      rt6     vss     vss  nmos_rvt  l=20n  nfin=1
Na6nb    a6      b6      vss     vss  nmos_rvt  l=20n  nfin=1
Nb6pa    b6      dt6     b6x     vdd  pmos_rvt  l=20n  nfin=1
Nb6pb    b6x     a6      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nb6na    b6      dt6     vss     vss  nmos_rvt  l=20n  nfin=1
Nb6nb    b6      a6      vss     vss  nmos_rvt  l=20n  nfin=1
Nh6p     h6      a6      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nh6n     h6      a6      vss     vss  nmos_rvt  l=20n  nfin=1
Ng6p     g6      b6      vdd     vdd  pmos_rvt  l=20n  nfin=1
Ng6n     g6      b6      vss     vss  nmos_rvt  l=20n  nfin=1
Nfa6p1   fa6u    h6      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfa6p2   m6      rck     fa6u    vdd  pmos_rvt  l=20n  nfin=1
Nfa6n2   m6      rckn    fa6v    vss  nmos_rvt  l=20n  nfin=1
Nfa6n1   fa6v    h6      vss     vss  nmos_rvt  l=20n  nfin=1
Nfi6p    n6      m6      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfi6n    n6      m6      vss     vss  nmos_rvt  l=20n  nfin=1
Nfb6p1   fb6u    n6      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfb6p2   m6      rckn    fb6u    vdd  pmos_rvt  l=20n  nfin=1
Nfb6n2   m6      rck     fb6v    vss  nmos_rvt  l=20n  nfin=1
Nfb6n1   fb6v    n6      vss     vss  nmos_rvt  l=20n  nfin=1
Nfc6p1   fc6u    n6      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfc6p2   tdc6    rckn    fc6u    vdd  pmos_rvt  l=20n  nfin=1
Nfc6n2   tdc6    rck     fc6v    vss  nmos_rvt  l=20n  nfin=1
Nfc6n1   fc6v    n6      vss     vss  nmos_rvt  l=20n  nfin=1
Nfo6p    o6      tdc6    vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfo6n    o6      tdc6    vss     vss  nmos_rvt  l=20n  nfin=1
Nfd6p1   fd6u    o6      vdd     vdd  pmos_rvt  l=20n  nfin=1
Nfd6p2   tdc6    rck     fd6u    vdd  pmos_rvt  l=20n  nfin=1
Nfd6n2   tdc6    rckn    fd6v    vss  nmos_rvt  l=20n  nfin=1
Nfd6n1   fd6v    o6      vss     vss  nmos_rvt  l=20n  nfin=1

* early, the bang-bang sign from the centre pair's decision
Neip     early   tdc3    vdd     vdd  pmos_rvt  l=20n  nfin=1
Nein     early   tdc3    vss     vss  nmos_rvt  l=20n  nfin=1

* ===========================================================================
* DC paths
* ===========================================================================
* Stack nodes between two devices that are both off at the operating point
* have no DC path of their own, and the operating point failed at the cold
* corners without these. 1 Gohm leaks under 1 nA.
Rdc1    rqx     vss  {1g*rscale}
Rdc2    rbx     vss  {1g*rscale}
Rdc3    dqx     vss  {1g*rscale}
Rdc4    dbx     vss  {1g*rscale}
Rdc5    rsx     vss  {1g*rscale}
Rdc6    a0x     vss  {1g*rscale}
Rdc7    b0x     vss  {1g*rscale}
Rdc8    fa0u    vss  {1g*rscale}
Rdc9    fa0v    vss  {1g*rscale}
Rdc10   fb0u    vss  {1g*rscale}
Rdc11   fb0v    vss  {1g*rscale}
Rdc12   fc0u    vss  {1g*rscale}
Rdc13   fc0v    vss  {1g*rscale}
Rdc14   fd0u    vss  {1g*rscale}
Rdc15   fd0v    vss  {1g*rscale}
Rdc16   a1x     vss  {1g*rscale}
Rdc17   b1x     vss  {1g*rscale}
Rdc18   fa1u    vss  {1g*rscale}
Rdc19   fa1v    vss  {1g*rscale}
Rdc20   fb1u    vss  {1g*rscale}
Rdc21   fb1v    vss  {1g*rscale}
Rdc22   fc1u    vss  {1g*rscale}
Rdc23   fc1v    vss  {1g*rscale}
Rdc24   fd1u    vss  {1g*rscale}
Rdc25   fd1v    vss  {1g*rscale}
Rdc26   a2x     vss  {1g*rscale}
Rdc27   b2x     vss  {1g*rscale}
Rdc28   fa2u    vss  {1g*rscale}
Rdc29   fa2v    vss  {1g*rscale}
Rdc30   fb2u    vss  {1g*rscale}
Rdc31   fb2v    vss  {1g*rscale}
Rdc32   fc2u    vss  {1g*rscale}
Rdc33   fc2v    vss  {1g*rscale}
Rdc34   fd2u    vss  {1g*rscale}
Rdc35   fd2v    vss  {1g*rscale}
Rdc36   a3x     vss  {1g*rscale}
Rdc37   b3x     vss  {1g*rscale}
Rdc38   fa3u    vss  {1g*rscale}
Rdc39   fa3v    vss  {1g*rscale}
Rdc40   fb3u    vss  {1g*rscale}
Rdc41   fb3v    vss  {1g*rscale}
Rdc42   fc3u    vss  {1g*rscale}
Rdc43   fc3v    vss  {1g*rscale}
Rdc44   fd3u    vss  {1g*rscale}
Rdc45   fd3v    vss  {1g*rscale}
Rdc46   a4x     vss  {1g*rscale}
Rdc47   b4x     vss  {1g*rscale}
Rdc48   fa4u    vss  {1g*rscale}
Rdc49   fa4v    vss  {1g*rscale}
Rdc50   fb4u    vss  {1g*rscale}
Rdc51   fb4v    vss  {1g*rscale}
Rdc52   fc4u    vss  {1g*rscale}
Rdc53   fc4v    vss  {1g*rscale}
Rdc54   fd4u    vss  {1g*rscale}
Rdc55   fd4v    vss  {1g*rscale}
Rdc56   a5x     vss  {1g*rscale}
Rdc57   b5x     vss  {1g*rscale}
Rdc58   fa5u    vss  {1g*rscale}
Rdc59   fa5v    vss  {1g*rscale}
Rdc60   fb5u    vss  {1g*rscale}
Rdc61   fb5v    vss  {1g*rscale}
Rdc62   fc5u    vss  {1g*rscale}
Rdc63   fc5v    vss  {1g*rscale}
Rdc64   fd5u    vss  {1g*rscale}
Rdc65   fd5v    vss  {1g*rscale}
Rdc66   a6x     vss  {1g*rscale}
Rdc67   b6x     vss  {1g*rscale}
Rdc68   fa6u    vss  {1g*rscale}
Rdc69   fa6v    vss  {1g*rscale}
Rdc70   fb6u    vss  {1g*rscale}
Rdc71   fb6v    vss  {1g*rscale}
Rdc72   fc6u    vss  {1g*rscale}
Rdc73   fc6v    vss  {1g*rscale}
Rdc74   fd6u    vss  {1g*rscale}
Rdc75   fd6v    vss  {1g*rscale}

* The latches and flops have more than one operating point. These guesses
* give the state a reset leaves, so a deck without rshunt converges.
.nodeset v(r3)=0 v(d3)=0 v(rqb)={vdd} v(dqb)={vdd} v(m0)=0 v(n0)={vdd} v(o0)=0 v(tdc0)={vdd} v(m1)=0
+ v(n1)={vdd} v(o1)=0 v(tdc1)={vdd} v(m2)=0 v(n2)={vdd} v(o2)=0 v(tdc2)={vdd} v(m3)=0 v(n3)={vdd}
+ v(o3)=0 v(tdc3)={vdd} v(m4)=0 v(n4)={vdd} v(o4)=0 v(tdc4)={vdd} v(m5)=0 v(n5)={vdd} v(o5)=0
+ v(tdc5)={vdd} v(m6)=0 v(n6)={vdd} v(o6)=0 v(tdc6)={vdd}

* ===========================================================================
* Wire load
* ===========================================================================
Cw1     rn      vss  {cwire}
Cw2     r3      vss  {cwire}
Cw3     rqb     vss  {cwire}
Cw4     rst_n   vss  {cwire}
Cw5     rc1     vss  {cwire}
Cw6     rck     vss  {cwire}
Cw7     dn      vss  {cwire}
Cw8     d3      vss  {cwire}
Cw9     dqb     vss  {cwire}
Cw10    dc1     vss  {cwire}
Cw11    dck     vss  {cwire}
Cw12    rckn    vss  {cwire}
Cw13    pg1     vss  {cwire}
Cw14    pg2     vss  {cwire}
Cw15    pg3     vss  {cwire}
Cw16    pg4     vss  {cwire}
Cw17    rm4     vss  {cwire}
Cw18    r4      vss  {cwire}
Cw19    ry4     vss  {cwire}
Cw20    rm5     vss  {cwire}
Cw21    r5      vss  {cwire}
Cw22    ry5     vss  {cwire}
Cw23    rm6     vss  {cwire}
Cw24    r6      vss  {cwire}
Cw25    ry6     vss  {cwire}
Cw26    dm4     vss  {cwire}
Cw27    d4      vss  {cwire}
Cw28    dm5     vss  {cwire}
Cw29    d5      vss  {cwire}
Cw30    dm6     vss  {cwire}
Cw31    d6      vss  {cwire}
Cw32    rm2     vss  {cwire}
Cw33    r2      vss  {cwire}
Cw34    rm1     vss  {cwire}
Cw35    r1      vss  {cwire}
Cw36    rm0     vss  {cwire}
Cw37    r0      vss  {cwire}
Cw38    dm2     vss  {cwire}
Cw39    d2      vss  {cwire}
Cw40    dy2     vss  {cwire}
Cw41    dm1     vss  {cwire}
Cw42    d1      vss  {cwire}
Cw43    dy1     vss  {cwire}
Cw44    dm0     vss  {cwire}
Cw45    d0      vss  {cwire}
Cw46    dy0     vss  {cwire}
Cw47    rt0     vss  {cwire}
Cw48    dt0     vss  {cwire}
Cw49    a0      vss  {cwire}
Cw50    b0      vss  {cwire}
Cw51    h0      vss  {cwire}
Cw52    g0      vss  {cwire}
Cw53    m0      vss  {cwire}
Cw54    n0      vss  {cwire}
Cw55    o0      vss  {cwire}
Cw56    rt1     vss  {cwire}
Cw57    dt1     vss  {cwire}
Cw58    a1      vss  {cwire}
Cw59    b1      vss  {cwire}
Cw60    h1      vss  {cwire}
Cw61    g1      vss  {cwire}
Cw62    m1      vss  {cwire}
Cw63    n1      vss  {cwire}
Cw64    o1      vss  {cwire}
Cw65    rt2     vss  {cwire}
Cw66    dt2     vss  {cwire}
Cw67    a2      vss  {cwire}
Cw68    b2      vss  {cwire}
Cw69    h2      vss  {cwire}
Cw70    g2      vss  {cwire}
Cw71    m2      vss  {cwire}
Cw72    n2      vss  {cwire}
Cw73    o2      vss  {cwire}
Cw74    rt3     vss  {cwire}
Cw75    dt3     vss  {cwire}
Cw76    a3      vss  {cwire}
Cw77    b3      vss  {cwire}
Cw78    h3      vss  {cwire}
Cw79    g3      vss  {cwire}
Cw80    m3      vss  {cwire}
Cw81    n3      vss  {cwire}
Cw82    o3      vss  {cwire}
Cw83    rt4     vss  {cwire}
Cw84    dt4     vss  {cwire}
Cw85    a4      vss  {cwire}
Cw86    b4      vss  {cwire}
Cw87    h4      vss  {cwire}
Cw88    g4      vss  {cwire}
Cw89    m4      vss  {cwire}
Cw90    n4      vss  {cwire}
Cw91    o4      vss  {cwire}
Cw92    rt5     vss  {cwire}
Cw93    dt5     vss  {cwire}
Cw94    a5      vss  {cwire}
Cw95    b5      vss  {cwire}
Cw96    h5      vss  {cwire}
Cw97    g5      vss  {cwire}
Cw98    m5      vss  {cwire}
Cw99    n5      vss  {cwire}
Cw100   o5      vss  {cwire}
Cw101   rt6     vss  {cwire}
Cw102   dt6     vss  {cwire}
Cw103   a6      vss  {cwire}
Cw104   b6      vss  {cwire}
Cw105   h6      vss  {cwire}
Cw106   g6      vss  {cwire}
Cw107   m6      vss  {cwire}
Cw108   n6      vss  {cwire}
Cw109   o6      vss  {cwire}
Cw110   rqx     vss  {cwire}
Cw111   rbx     vss  {cwire}
Cw112   dqx     vss  {cwire}
Cw113   dbx     vss  {cwire}
Cw114   rsx     vss  {cwire}
Cw115   a0x     vss  {cwire}
Cw116   b0x     vss  {cwire}
Cw117   fa0u    vss  {cwire}
Cw118   fa0v    vss  {cwire}
Cw119   fb0u    vss  {cwire}
Cw120   fb0v    vss  {cwire}
Cw121   fc0u    vss  {cwire}
Cw122   fc0v    vss  {cwire}
Cw123   fd0u    vss  {cwire}
Cw124   fd0v    vss  {cwire}
Cw125   a1x     vss  {cwire}
Cw126   b1x     vss  {cwire}
Cw127   fa1u    vss  {cwire}
Cw128   fa1v    vss  {cwire}
Cw129   fb1u    vss  {cwire}
Cw130   fb1v    vss  {cwire}
Cw131   fc1u    vss  {cwire}
Cw132   fc1v    vss  {cwire}
Cw133   fd1u    vss  {cwire}
Cw134   fd1v    vss  {cwire}
Cw135   a2x     vss  {cwire}
Cw136   b2x     vss  {cwire}
Cw137   fa2u    vss  {cwire}
Cw138   fa2v    vss  {cwire}
Cw139   fb2u    vss  {cwire}
Cw140   fb2v    vss  {cwire}
Cw141   fc2u    vss  {cwire}
Cw142   fc2v    vss  {cwire}
Cw143   fd2u    vss  {cwire}
Cw144   fd2v    vss  {cwire}
Cw145   a3x     vss  {cwire}
Cw146   b3x     vss  {cwire}
Cw147   fa3u    vss  {cwire}
Cw148   fa3v    vss  {cwire}
Cw149   fb3u    vss  {cwire}
Cw150   fb3v    vss  {cwire}
Cw151   fc3u    vss  {cwire}
Cw152   fc3v    vss  {cwire}
Cw153   fd3u    vss  {cwire}
Cw154   fd3v    vss  {cwire}
Cw155   a4x     vss  {cwire}
Cw156   b4x     vss  {cwire}
Cw157   fa4u    vss  {cwire}
Cw158   fa4v    vss  {cwire}
Cw159   fb4u    vss  {cwire}
Cw160   fb4v    vss  {cwire}
Cw161   fc4u    vss  {cwire}
Cw162   fc4v    vss  {cwire}
Cw163   fd4u    vss  {cwire}
Cw164   fd4v    vss  {cwire}
Cw165   a5x     vss  {cwire}
Cw166   b5x     vss  {cwire}
Cw167   fa5u    vss  {cwire}
Cw168   fa5v    vss  {cwire}
Cw169   fb5u    vss  {cwire}
Cw170   fb5v    vss  {cwire}
Cw171   fc5u    vss  {cwire}
Cw172   fc5v    vss  {cwire}
Cw173   fd5u    vss  {cwire}
Cw174   fd5v    vss  {cwire}
Cw175   a6x     vss  {cwire}
Cw176   b6x     vss  {cwire}
Cw177   fa6u    vss  {cwire}
Cw178   fa6v    vss  {cwire}
Cw179   fb6u    vss  {cwire}
Cw180   fb6v    vss  {cwire}
Cw181   fc6u    vss  {cwire}
Cw182   fc6v    vss  {cwire}
Cw183   fd6u    vss  {cwire}
Cw184   fd6v    vss  {cwire}
.ends
