* ---------------------------------------------------------------------------
* ssa.sp    supply-sensing amplifier with replica-trimmed level
* ---------------------------------------------------------------------------
.subckt ssa vdd vg en vss

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* Self-biased reference, I = n*Ut*ln(8)/Rb, about 2 uA at TT.
Nmbias1   nbias  nbias  vss    vss  nmos_rvt   l=40n   nfin=1    $ unit diode
Nmbias2   pbias  nbias  nsrc   vss  nmos_rvt   l=40n   nfin=8    $ ratio of 8 sets the drop on Rb
Nmpbias1  pbias  pbias  vdd    vdd  pmos_rvt   l=40n   nfin=2
Nmpbias2  nbias  pbias  vdd    vdd  pmos_rvt   l=40n   nfin=2
Rb        nsrc   vss    {36k*rscale}
Cnb       nbias  vss    {100f*cscale}                             $ holds the bias lines against switching kicks
Cpb       vdd    pbias  {100f*cscale}

* start-up: while nbias is low, st is high and pulls pbias down
Rsu       vdd    st     {5meg*rscale}                             $ 0.14 uA once the reference runs
Nmsu1     st     nbias  vss    vss  nmos_rvt   l=20n   nfin=1
Nmsu2     pbias  st     vss    vss  nmos_rvt   l=20n   nfin=1

* The OTA's sources mirror 50 times the reference, whose own noise would
* then dominate vg, so their gates take pbias through a 40 kHz low-pass to
* vdd. The filter is shorted while fast is high, because it needs 20 us to
* settle from power-up.
Rpf       pbias  pbf    {2meg*rscale}
Cpf       vdd    pbf    {2p*cscale}
Nmbyp     pbf    fast   pbias  vss  nmos_lvt   l=20n   nfin=2    $ 20 ns with Cpf
Nmpbyp    pbf    fastb  pbias  vdd  pmos_lvt   l=20n   nfin=2

* ---------------------------------------------------------------------------
* Gain stage
* ---------------------------------------------------------------------------
* vdd reaches p through C1 alone, so vgi = 2*p carries twice the ripple by
* the ratio of Rf and Rg. The level of p is the trim integrator's, below.
C1        vdd    p      {40p*cscale}                              $ integrator capacitor of the trim loop
Nmptail   tail   pbf    vdd    vdd  pmos_rvt   l=40n   nfin=100  $ 110 uA, sets the input pair's noise
Nmpin1    mir    fb     tail   vdd  pmos_rvt   l=20n   nfin=32   $ gm/ID near 18, 1 mS at TT
Nmpin2    ota1   p      tail   vdd  pmos_rvt   l=20n   nfin=32
Nmmir1    mir    mir    vss    vss  nmos_slvt  l=40n   nfin=24   $ slvt keeps the input pair saturated with p near 0.15 V
Nmmir2    ota1   mir    vss    vss  nmos_slvt  l=40n   nfin=24
Nmpout    o      pbf    vdd    vdd  pmos_rvt   l=40n   nfin=16   $ 18 uA, weak inversion leaves o 0.1 V from vdd at ss_m40c
Nmout     o      ota1   vss    vss  nmos_slvt  l=40n   nfin=8    $ mirror's current density, no systematic offset
Cc        ota1   comp   {300f*cscale}                             $ GBW near 500 MHz at TT
Rz        comp   vgi    {1k*rscale}

* The follower drives the divider and the shunt gates, and the divider is
* its only pull-down.
Nmsf      vdd    o      vgi    vss  nmos_slvt  l=20n   nfin=1536 $ deep weak inversion, o 0.109 V under vdd at ss_m40c and ff_m40c

Rf        vgi    fb     {3.04k*rscale}                            $ gain of 2 after the OTA loss
Rg        fb     vss    {3k*rscale}

* ---------------------------------------------------------------------------
* Replica step
* ---------------------------------------------------------------------------
* One bias current sets every step of delta = 2*Iq*Rq, 35 mV at TT:
* the shunt replica gates at vgi +/- delta/2, the DCR replica gate at
* delta, and the cascode gates delta apart.
Nmpq1     vgh    pbias  vdd    vdd  pmos_rvt   l=40n   nfin=2
Rq1       vgh    vgi    {7.5k*rscale}
Rq2       vgi    vgl    {7.5k*rscale}
Nmnq1     vgl    nbias  vss    vss  nmos_rvt   l=40n   nfin=1

Nmpq2     gtop   pbias  vdd    vdd  pmos_rvt   l=40n   nfin=2
Nmlift    gtop   gtop   gstep  vss  nmos_rvt   l=20n   nfin=1    $ lifts the copy's drain to the level of vgh
Rgs       gstep  vss    {15k*rscale}

Rcas1     vdd    gcx    {490k*rscale}                             $ gcx at 0.3*VDD, replica drop 0.10 to 0.19 V
Rcas2     gcx    vss    {210k*rscale}
Nmpq3     gcy    pbias  vdd    vdd  pmos_rvt   l=40n   nfin=2
Rcas3     gcy    gcx    {15k*rscale}
Nmnq2     gcx    nbias  vss    vss  nmos_rvt   l=40n   nfin=1

* ---------------------------------------------------------------------------
* Replica cells
* ---------------------------------------------------------------------------
* Side x is the DCR with VDD raised by delta (gate at 0, drain delta lower),
* side y the DCR at VDD. The shunt replica on x sits delta above the one on
* y. The two cascode currents meet at cmp, which is balanced where the shunt
* fins' g_m equals the DCR replica's supply transconductance.
Nmrpx     x      vss    vdd    vdd  pmos_rvt   l=138n  nfin=4    $ DCR row cell device, gate at ground
Rrx       vdd    x      {15.65k*rscale}                           $ base share, centres the match at the 5 GHz codes
Nmrnx     x      vgh    sx     vss  nmos_slvt  l=235n  nfin=12   $ shunt units, each with its own source resistor
Rrnx      sx     vss    {18.8k/12*rscale}
Nmrpy     y      gstep  vdd    vdd  pmos_rvt   l=138n  nfin=4
Rry       vdd    y      {15.65k*rscale}
Nmrny     y      vgl    sy     vss  nmos_slvt  l=235n  nfin=12
Rrny      sy     vss    {18.8k/12*rscale}

Nmcasx    cmp    gcx    x      vdd  pmos_lvt   l=40n   nfin=20   $ source-gate 0.23 to 0.33 V over corners
Nmcasy    dy     gcy    y      vdd  pmos_lvt   l=40n   nfin=20
Nmcmpy    dy     dy     vss    vss  nmos_rvt   l=100n  nfin=40   $ diode near V0
Nmcmpx    cmp    dy     vss    vss  nmos_rvt   l=100n  nfin=40
Rc        cmp    dy     {3meg*rscale}                             $ the linear units leave little slope, so the fast and slow levels meet within 0.9 mV of vg

* ---------------------------------------------------------------------------
* Trim integrator
* ---------------------------------------------------------------------------
* A pair compares cmp with dy and charges C1, so p settles where the two
* cascode currents are equal. At 0.3 nA its loop bandwidth is near 100 Hz.
* The mirror is sized so that its diode sits near the level of p at that
* current, because a drain mismatch there is an offset that only G divides.
Nmta      ta     cmp    ts     vdd  pmos_rvt   l=100n  nfin=2
Nmtb      p      dy     ts     vdd  pmos_rvt   l=100n  nfin=2
Nmtm1     ta     ta     vss    vss  nmos_sram  l=200n  nfin=1    $ 0.14 to 0.30 V at 0.3 nA, p's own range
Nmtm2     p      ta     vss    vss  nmos_sram  l=200n  nfin=1

* Rpf0 gives p a resistive path for the operating point. It sits between
* nodes that the OTA holds within its offset, so it carries under 1 pA.
Rpf0      p      fb     {1g*rscale}

* slow tail, the reference current divided by 3200 in two mirrors
Nmsl1     sd1    pbias  vdd    vdd  pmos_rvt   l=40n   nfin=1
Nmsl2     sd1    sd1    vss    vss  nmos_rvt   l=100n  nfin=80
Nmsl3     sd2    sd1    vss    vss  nmos_rvt   l=100n  nfin=1
Nmsl4     sd2    sd2    vdd    vdd  pmos_rvt   l=100n  nfin=40
Nmsl5     ts     sd2    vdd    vdd  pmos_rvt   l=100n  nfin=1
Rsd1      sd1    vss    {100meg*rscale}                           $ DC paths while the reference is off, under 1 % of the currents
Rsd2      vdd    sd2    {1g*rscale}

* ---------------------------------------------------------------------------
* Fast integrator and precharge
* ---------------------------------------------------------------------------
* A second pair at 8 uA drives p through Nms1 while fast is high, a loop
* bandwidth near 4 MHz. While en is low, p is also held at 0.17*VDD from a
* 1 kohm divider, which takes the supply ramp's current through C1. That
* level puts vgi below V0 at every corner, because the replica loses its
* gain when vgi is far above V0 and both sides' cascodes cut off.
Nmfa      fa     cmp    fts    vdd  pmos_slvt  l=40n   nfin=16   $ slvt leaves the tail 0.1 V at ss_m40c
Nmfb      f      dy     fts    vdd  pmos_slvt  l=40n   nfin=16
Nmfm1     fa     fa     vss    vss  nmos_slvt  l=40n   nfin=8    $ near p's own range at 4 uA
Nmfm2     f      fa     vss    vss  nmos_slvt  l=40n   nfin=8
Nmpft     ftop   pbias  vdd    vdd  pmos_rvt   l=40n   nfin=8    $ 8 uA
Nmpfs     fts    fbsl   ftop   vdd  pmos_rvt   l=40n   nfin=4
Rftop     vdd    ftop   {10meg*rscale}                            $ defines ftop while the reference is off
Rfts      fts    vss    {10meg*rscale}                            $ holds the pair off with its tail

* In slow running the gate is off and Rf3 holds f at fb, which sits within
* the OTA's offset of p. With its source near 0.15 V the n-channel half is
* far below threshold, so the gate leaks under 3 pA at 125 C. The
* p-channel half passes p while the supply ramp lifts it above an
* n-channel's reach.
Nms1      f      fsl    p      vss  nmos_rvt   l=20n   nfin=16   $ 0.5 kohm on
Nmps1     f      fbsl   p      vdd  pmos_lvt   l=20n   nfin=32   $ lvt, because an rvt half left 1.3 kohm at ss_m40c
Rf3       f      fb     {10k*rscale}                              $ bounds f when Nms1 opens; under 60 nA, p and fb being alike
Nms2      f      enb    pre    vss  nmos_lvt   l=20n   nfin=32
Nmps2     f      en     pre    vdd  pmos_lvt   l=20n   nfin=32
Nmppre    vdd    en     pret   vdd  pmos_lvt   l=20n   nfin=16
Rp1       pret   pre    {5.88k*rscale}
Rp2       pre    vss    {1.2k*rscale}

* When vgi lies far above V0 the shunt replicas sink all that the DCR
* replicas carry, both cascodes cut off, cmp and dy fall together, and the
* pairs see no error, so the loop could rest there too. A detector on dy
* then steers both pairs' tails to their diode sides, as a large error of
* the right sign would.
Rdt       vdd    col    {10meg*rscale}                            $ 70 nA, trips near dy = 0.2 V
Nmdt      col    dy     vss    vss  nmos_rvt   l=20n   nfin=1
Ccol      col    vss    {100f*cscale}                             $ 1 us, so the detector fades in and out
Nmpcb     colb   col    vdd    vdd  pmos_rvt   l=20n   nfin=1
Nmncb     colb   col    vss    vss  nmos_rvt   l=20n   nfin=1
Nmtx      ta     colb   ts     vdd  pmos_rvt   l=100n  nfin=2
Nmfx      fa     colb   fts    vdd  pmos_slvt  l=40n   nfin=4

* ---------------------------------------------------------------------------
* Start timer
* ---------------------------------------------------------------------------
* fast is high while en is low and for 1.5 to 2.5 us after it rises, while
* a copy of the reference current charges Cd. A resistor in place of the
* copy left ed defined only through megohms, and the operating point of a
* deck with the shunt and DCR then failed at ss_m40c.
Nmpd      ed     pbias  vdd    vdd  pmos_rvt   l=200n  nfin=1    $ about 0.2 uA, to the NAND's threshold in 2 us
Cd        ed     vss    {1p*cscale}
Red       vdd    ed     {20meg*rscale}                            $ defines ed while the reference is off
Nmdis     ed     enb    vss    vss  nmos_rvt   l=20n   nfin=1
Nmpna     fast0  en     vdd    vdd  pmos_rvt   l=20n   nfin=1
Nmpnb     fast0  ed     vdd    vdd  pmos_rvt   l=20n   nfin=1
Nmna      fast0  en     nn     vss  nmos_rvt   l=20n   nfin=1
Nmnb      nn     ed     vss    vss  nmos_rvt   l=20n   nfin=1
Rnn       nn     vss    {1meg*rscale}                             $ defines nn while en is low

* two inverters sharpen the NAND's slow edge
Nmpfi     fastb  fast0  vdd    vdd  pmos_rvt   l=20n   nfin=1
Nmnfi     fastb  fast0  vss    vss  nmos_rvt   l=20n   nfin=1
Nmpfo     fast   fastb  vdd    vdd  pmos_rvt   l=20n   nfin=2
Nmnfo     fast   fastb  vss    vss  nmos_rvt   l=20n   nfin=2

* The gates that take p from the fast pair turn over 100 ns, because
* ngspice stalled at a time step too small when they switched in a
* nanosecond.
Rfsl      fast   fsl    {100k*rscale}
Cfsl      fsl    vss    {1p*cscale}
Rfbsl     fastb  fbsl   {100k*rscale}
Cfbsl     fbsl   vss    {1p*cscale}

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
Nmpen     enb    en     vdd    vdd  pmos_rvt   l=20n   nfin=1
Nmen      enb    en     vss    vss  nmos_rvt   l=20n   nfin=1
Nmpass    vg     en     vgi    vss  nmos_slvt  l=20n   nfin=16   $ slvt for ss_m40c, 16 fins for 4 nV/rtHz on vg
Nmoff     vg     enb    vss    vss  nmos_rvt   l=20n   nfin=2

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cw1       nbias  vss    {cwire}
Cw2       pbias  vss    {cwire}
Cw3       nsrc   vss    {cwire}
Cw4       p      vss    {cwire}
Cw5       tail   vss    {cwire}
Cw6       mir    vss    {cwire}
Cw7       ota1   vss    {cwire}
Cw8       comp   vss    {cwire}
Cw9       fb     vss    {cwire}
Cw10      vgi    vss    {cwire}
Cw11      vgh    vss    {cwire}
Cw12      vgl    vss    {cwire}
Cw13      gtop   vss    {cwire}
Cw14      gstep  vss    {cwire}
Cw15      gcy    vss    {cwire}
Cw16      gcx    vss    {cwire}
Cw17      x      vss    {cwire}
Cw18      y      vss    {cwire}
Cw19      dy     vss    {cwire}
Cw20      enb    vss    {cwire}
Cw21      cmp    vss    {cwire}
Cw22      pbf    vss    {cwire}
Cw23      o      vss    {cwire}
Cw24      ta     vss    {cwire}
Cw25      ts     vss    {cwire}
Cw26      sd1    vss    {cwire}
Cw27      sd2    vss    {cwire}
Cw28      fa     vss    {cwire}
Cw29      f      vss    {cwire}
Cw30      fts    vss    {cwire}
Cw31      ftop   vss    {cwire}
Cw32      pre    vss    {cwire}
Cw33      pret   vss    {cwire}
Cw34      ed     vss    {cwire}
Cw35      nn     vss    {cwire}
Cw36      fast   vss    {cwire}
Cw37      fastb  vss    {cwire}
Cw38      st     vss    {cwire}
Cw39      col    vss    {cwire}
Cw40      fast0  vss    {cwire}
Cw41      colb   vss    {cwire}
Cw42      fsl    vss    {cwire}
Cw43      fbsl   vss    {cwire}
Cw44      sx     vss    {cwire}
Cw45      sy     vss    {cwire}
* ---------------------------------------------------------------------------
* Start guess
* ---------------------------------------------------------------------------
* The trim loop's level is found through a 1 Gohm node beside millisiemens
* of shunt and DCR. The guess of p, fb and vgi lies near the operating point
* at every corner and does not move the solution; the benches' solver
* options for decks that hold this block are at their top level.
.nodeset v(p)=0.2 v(fb)=0.2 v(vgi)=0.4
.ends
