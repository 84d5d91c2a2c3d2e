* ---------------------------------------------------------------------------
* ring.sp    four-stage pseudo-differential ring DCO core
* ---------------------------------------------------------------------------
.subckt ring vring band0 band1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* ---------------------------------------------------------------------------
* Main inverters
* ---------------------------------------------------------------------------
* Path a (ph0 ph5 ph2 ph7) feeds path b (ph4 ph1 ph6 ph3), which crosses back
* into ph0, so the loop holds eight inverters and ph[k+1] lags ph[k] by T/8.
Nmnph0  ph0  ph3  vss    vss    nmos_rvt   l=40n  nfin=256  $ rvt at twice minimum length for flicker, 25 ps stage at 0.45 V in band 3
Nmpph0  ph0  ph3  vring  vring  pmos_rvt   l=40n  nfin=384  $ 1.5x the NMOS for equal edges at 40n
Nmnph5  ph5  ph0  vss    vss    nmos_rvt   l=40n  nfin=256
Nmpph5  ph5  ph0  vring  vring  pmos_rvt   l=40n  nfin=384
Nmnph2  ph2  ph5  vss    vss    nmos_rvt   l=40n  nfin=256
Nmpph2  ph2  ph5  vring  vring  pmos_rvt   l=40n  nfin=384
Nmnph7  ph7  ph2  vss    vss    nmos_rvt   l=40n  nfin=256
Nmpph7  ph7  ph2  vring  vring  pmos_rvt   l=40n  nfin=384
Nmnph4  ph4  ph7  vss    vss    nmos_rvt   l=40n  nfin=256
Nmpph4  ph4  ph7  vring  vring  pmos_rvt   l=40n  nfin=384
Nmnph1  ph1  ph4  vss    vss    nmos_rvt   l=40n  nfin=256
Nmpph1  ph1  ph4  vring  vring  pmos_rvt   l=40n  nfin=384
Nmnph6  ph6  ph1  vss    vss    nmos_rvt   l=40n  nfin=256
Nmpph6  ph6  ph1  vring  vring  pmos_rvt   l=40n  nfin=384
Nmnph3  ph3  ph6  vss    vss    nmos_rvt   l=40n  nfin=256
Nmpph3  ph3  ph6  vring  vring  pmos_rvt   l=40n  nfin=384

* ---------------------------------------------------------------------------
* Latch inverters
* ---------------------------------------------------------------------------
* A quarter of the main fins, but slvt at 20n. Latches of the main flavour
* let the state with both paths equal and alternating along the loop hold,
* and the ring could power up latched.
Nlnph0  ph0  ph4  vss    vss    nmos_slvt  l=20n  nfin=64  $ 2 to 3x the main gm per fin at Vgs 0.4 V
Nlpph0  ph0  ph4  vring  vring  pmos_slvt  l=20n  nfin=96
Nlnph5  ph5  ph1  vss    vss    nmos_slvt  l=20n  nfin=64
Nlpph5  ph5  ph1  vring  vring  pmos_slvt  l=20n  nfin=96
Nlnph2  ph2  ph6  vss    vss    nmos_slvt  l=20n  nfin=64
Nlpph2  ph2  ph6  vring  vring  pmos_slvt  l=20n  nfin=96
Nlnph7  ph7  ph3  vss    vss    nmos_slvt  l=20n  nfin=64
Nlpph7  ph7  ph3  vring  vring  pmos_slvt  l=20n  nfin=96
Nlnph4  ph4  ph0  vss    vss    nmos_slvt  l=20n  nfin=64
Nlpph4  ph4  ph0  vring  vring  pmos_slvt  l=20n  nfin=96
Nlnph1  ph1  ph5  vss    vss    nmos_slvt  l=20n  nfin=64
Nlpph1  ph1  ph5  vring  vring  pmos_slvt  l=20n  nfin=96
Nlnph6  ph6  ph2  vss    vss    nmos_slvt  l=20n  nfin=64
Nlpph6  ph6  ph2  vring  vring  pmos_slvt  l=20n  nfin=96
Nlnph3  ph3  ph7  vss    vss    nmos_slvt  l=20n  nfin=64
Nlpph3  ph3  ph7  vring  vring  pmos_slvt  l=20n  nfin=96

* ---------------------------------------------------------------------------
* Band switch
* ---------------------------------------------------------------------------
* A switch closes when its band bit is low, so band 3 is the fastest. The
* switches ground the bottom plate, where their gate drive is full.
Nbn0     bandb0  band0  vss  vss  nmos_rvt  l=20n  nfin=2
Nbp0     bandb0  band0  vdd  vdd  pmos_rvt  l=20n  nfin=2
Nbn1     bandb1  band1  vss  vss  nmos_rvt  l=20n  nfin=2
Nbp1     bandb1  band1  vdd  vdd  pmos_rvt  l=20n  nfin=2

* Plate bias
* An off switch leaves its plate floating, and the ring's swing then pulls
* the plate below ground, where the off switch conducts and pumps the plate's
* mean for tens of ns. Every plate is therefore held through 100 kohm at 0.55
* of its band line. While the switch is off the plate swings between the
* rails, and while it is on both ends sit at ground and carry no current.
Rbt0     band0   pbias0  {18k*rscale}   $ 0.55 of the line, 18 uA only while band0 is high
Rbb0     pbias0  vss     {22k*rscale}   $ 10 kohm source, so 8 plates' leakage moves it 20 mV at ff_125c
Rbt1     band1   pbias1  {18k*rscale}
Rbb1     pbias1  vss     {22k*rscale}

Cfph0    ph0    vss    {16f*cscale}  $ sets band 3, 7 GHz at VRING 0.5 V
Caph0    ph0    xaph0  {24f*cscale}  $ band 2 about 1.25x slower
Cbph0    ph0    xbph0  {53f*cscale}  $ band 1 about 1.6x slower, both for band 0
Nsaph0   xaph0  bandb0  vss  vss  nmos_lvt  l=20n  nfin=32  $ under 3 ps with its cap
Nsbph0   xbph0  bandb1  vss  vss  nmos_lvt  l=20n  nfin=64
Rpaph0   xaph0  pbias0  {100k*rscale}  $ 2.4 ns with its cap, 12 cycles at 5 GHz; 14 mV of switch leakage at ff_125c
Rpbph0   xbph0  pbias1  {100k*rscale}  $ 5.3 ns with its cap; 27 mV of leakage at ff_125c

Cfph1    ph1    vss    {16f*cscale}
Caph1    ph1    xaph1  {24f*cscale}
Cbph1    ph1    xbph1  {53f*cscale}
Nsaph1   xaph1  bandb0  vss  vss  nmos_lvt  l=20n  nfin=32
Nsbph1   xbph1  bandb1  vss  vss  nmos_lvt  l=20n  nfin=64
Rpaph1   xaph1  pbias0  {100k*rscale}
Rpbph1   xbph1  pbias1  {100k*rscale}

Cfph2    ph2    vss    {16f*cscale}
Caph2    ph2    xaph2  {24f*cscale}
Cbph2    ph2    xbph2  {53f*cscale}
Nsaph2   xaph2  bandb0  vss  vss  nmos_lvt  l=20n  nfin=32
Nsbph2   xbph2  bandb1  vss  vss  nmos_lvt  l=20n  nfin=64
Rpaph2   xaph2  pbias0  {100k*rscale}
Rpbph2   xbph2  pbias1  {100k*rscale}

Cfph3    ph3    vss    {16f*cscale}
Caph3    ph3    xaph3  {24f*cscale}
Cbph3    ph3    xbph3  {53f*cscale}
Nsaph3   xaph3  bandb0  vss  vss  nmos_lvt  l=20n  nfin=32
Nsbph3   xbph3  bandb1  vss  vss  nmos_lvt  l=20n  nfin=64
Rpaph3   xaph3  pbias0  {100k*rscale}
Rpbph3   xbph3  pbias1  {100k*rscale}

Cfph4    ph4    vss    {16f*cscale}
Caph4    ph4    xaph4  {24f*cscale}
Cbph4    ph4    xbph4  {53f*cscale}
Nsaph4   xaph4  bandb0  vss  vss  nmos_lvt  l=20n  nfin=32
Nsbph4   xbph4  bandb1  vss  vss  nmos_lvt  l=20n  nfin=64
Rpaph4   xaph4  pbias0  {100k*rscale}
Rpbph4   xbph4  pbias1  {100k*rscale}

Cfph5    ph5    vss    {16f*cscale}
Caph5    ph5    xaph5  {24f*cscale}
Cbph5    ph5    xbph5  {53f*cscale}
Nsaph5   xaph5  bandb0  vss  vss  nmos_lvt  l=20n  nfin=32
Nsbph5   xbph5  bandb1  vss  vss  nmos_lvt  l=20n  nfin=64
Rpaph5   xaph5  pbias0  {100k*rscale}
Rpbph5   xbph5  pbias1  {100k*rscale}

Cfph6    ph6    vss    {16f*cscale}
Caph6    ph6    xaph6  {24f*cscale}
Cbph6    ph6    xbph6  {53f*cscale}
Nsaph6   xaph6  bandb0  vss  vss  nmos_lvt  l=20n  nfin=32
Nsbph6   xbph6  bandb1  vss  vss  nmos_lvt  l=20n  nfin=64
Rpaph6   xaph6  pbias0  {100k*rscale}
Rpbph6   xbph6  pbias1  {100k*rscale}

Cfph7    ph7    vss    {16f*cscale}
Caph7    ph7    xaph7  {24f*cscale}
Cbph7    ph7    xbph7  {53f*cscale}
Nsaph7   xaph7  bandb0  vss  vss  nmos_lvt  l=20n  nfin=32
Nsbph7   xbph7  bandb1  vss  vss  nmos_lvt  l=20n  nfin=64
Rpaph7   xaph7  pbias0  {100k*rscale}
Rpbph7   xbph7  pbias1  {100k*rscale}

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cw1      ph0     vss  {cwire}
Cw2      ph1     vss  {cwire}
Cw3      ph2     vss  {cwire}
Cw4      ph3     vss  {cwire}
Cw5      ph4     vss  {cwire}
Cw6      ph5     vss  {cwire}
Cw7      ph6     vss  {cwire}
Cw8      ph7     vss  {cwire}
Cw9      xaph0   vss  {cwire}
Cw10     xaph1   vss  {cwire}
Cw11     xaph2   vss  {cwire}
Cw12     xaph3   vss  {cwire}
Cw13     xaph4   vss  {cwire}
Cw14     xaph5   vss  {cwire}
Cw15     xaph6   vss  {cwire}
Cw16     xaph7   vss  {cwire}
Cw17     xbph0   vss  {cwire}
Cw18     xbph1   vss  {cwire}
Cw19     xbph2   vss  {cwire}
Cw20     xbph3   vss  {cwire}
Cw21     xbph4   vss  {cwire}
Cw22     xbph5   vss  {cwire}
Cw23     xbph6   vss  {cwire}
Cw24     xbph7   vss  {cwire}
Cw25     bandb0  vss  {cwire}
Cw26     bandb1  vss  {cwire}
Cw27     pbias0  vss  {cwire}
Cw28     pbias1  vss  {cwire}
.ends
