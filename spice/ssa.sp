* ---------------------------------------------------------------------------
* ssa.sp    supply-sensing amplifier with replica-set shunt bias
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
Rst       vdd    nbias  {5meg*rscale}                             $ start-up leak

* ---------------------------------------------------------------------------
* Gain stage
* ---------------------------------------------------------------------------
* vdd reaches p through C1 only, so vgi = 2*p carries twice the ripple by a
* resistor ratio, and the DC level of p comes from the replica loop via Rh.
C1        vdd    p      {2p*cscale}                               $ 0.1 % lost to the input gate
Rh1       hold   p      {400meg*rscale}                           $ 200 Mohm with Rh2, 400 Hz with C1
Rh2       p      vss    {400meg*rscale}

* The input pair's gate leakage flows through Rh, and the replica loop's
* finite gain leaves about a quarter of the offset on p at vg. The pair is
* kept to 32 fins at l=20n so that vg moves by under 1 mV at 125 C.

Nmptail   tail   pbf    vdd    vdd  pmos_rvt   l=40n   nfin=100  $ 110 uA, sets the input pair's noise
Nmpin1    mir    fb     tail   vdd  pmos_rvt   l=20n   nfin=32   $ gm/ID near 18, 1 mS at TT
Nmpin2    ota1   p      tail   vdd  pmos_rvt   l=20n   nfin=32
Nmmir1    mir    mir    vss    vss  nmos_slvt  l=40n   nfin=24   $ slvt keeps the input pair saturated with p near 0.15 V
Nmmir2    ota1   mir    vss    vss  nmos_slvt  l=40n   nfin=24
Nmpout    vgi    pbf    vdd    vdd  pmos_rvt   l=40n   nfin=120  $ 140 uA, 55 of them into Rf and Rg
Nmout     vgi    ota1   vss    vss  nmos_slvt  l=40n   nfin=48   $ same density as the mirror, little offset
Cc        ota1   comp   {300f*cscale}                             $ GBW near 500 MHz at TT
Rz        comp   vgi    {1k*rscale}

* The tail and output sources mirror 50 times the reference, whose own
* noise would then dominate vg. Their gates take pbias through a 40 kHz
* low-pass, with the capacitor to vdd so that the gates follow the supply.
Rpf       pbias  pbf    {2meg*rscale}
Cpf       vdd    pbf    {2p*cscale}

* At 3 kohm each resistor puts under 9 nV/rtHz on vg.
Rf        vgi    fb     {3.1k*rscale}                             $ gain of 2 at 1 MHz after the OTA loss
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

Rcas1     vdd    gcx    {490k*rscale}                             $ gcx at 0.3*VDD, replica drop near 0.2 V
Rcas2     gcx    vss    {210k*rscale}
Nmpq3     gcy    pbias  vdd    vdd  pmos_rvt   l=40n   nfin=2
Rcas3     gcy    gcx    {15k*rscale}
Nmnq2     gcx    nbias  vss    vss  nmos_rvt   l=40n   nfin=1

* ---------------------------------------------------------------------------
* Replica cells
* ---------------------------------------------------------------------------
* Side x is the DCR with VDD raised by delta (gate at 0, drain delta lower),
* side y the DCR at VDD. The shunt replica on x sits delta above the one on
* y. The loop raises hold until the two sides carry equal cascode currents,
* where the shunt fins' g_m equals the DCR replica's supply transconductance.
Nmrpx     x      vss    vdd    vdd  pmos_rvt   l=220n  nfin=4    $ DCR row cell device, gate at ground
Rrx       vdd    x      {13.3k*rscale}                            $ base share, a DCR with 8 rows on
Nmrnx     x      vgh    vss    vss  nmos_rvt   l=80n   nfin=15   $ shunt units of 15 DCR fins
Nmrpy     y      gstep  vdd    vdd  pmos_rvt   l=220n  nfin=4
Rry       vdd    y      {13.3k*rscale}
Nmrny     y      vgl    vss    vss  nmos_rvt   l=80n   nfin=15

Nmcasx    hold   gcx    x      vdd  pmos_lvt   l=40n   nfin=20   $ source-gate 0.23 to 0.33 V over corners
Nmcasy    dy     gcy    y      vdd  pmos_lvt   l=40n   nfin=20
Nmcmpy    dy     dy     vss    vss  nmos_rvt   l=100n  nfin=40   $ diode near V0, so hold balances near V0
Nmcmpx    hold   dy     vss    vss  nmos_rvt   l=100n  nfin=40
Chold     hold   vss    {2p*cscale}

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
Cw21      hold   vss    {cwire}
Cw22      pbf    vss    {cwire}
.ends
