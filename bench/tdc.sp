* ---------------------------------------------------------------------------
* tdc.sp    PFD and TDC decisions, one phase error a cycle
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

* phase error of each test cycle at the sources, and the number of tests
.param tests = 7
.param err1 = -9p  err2 = -6p  err3 = -3p  err4 = 0  err5 = 3p  err6 = 6p  err7 = 9p  err8 = 0
.param lead    = 0                     $ div source ahead of ref, to null the drivers' skew
.param taps    = 1                     $ 1 prints the Vernier taps' arrival differences
.param maxstep = 4p                    $ the loop deck's maximum step

* timing
.param tref    = 3.2n                  $ 312.5 MHz reference
.param edge    = 20p                   $ reference source edge, as in the loop deck
.param slew    = 12p                   $ mo1 rises 10-90 % in 9.7 ps at tt_25c
.param high    = 200p                  $ divider output high for one 5 GHz period
.param first   = 100p                  $ first test edge

.csparam tests   = {tests}
.csparam taps    = {taps}
.csparam half    = {vdd/2}
.csparam rail_v  = {vdd}
.csparam first   = {first}
.csparam stop    = {first + tests*tref + 100p}
.csparam maxstep = {maxstep}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd     vdd      0  {vdd}
Vtdc    vdd_tdc  0  {vdd}

* ---------------------------------------------------------------------------
* Reference, through the top's input stage
* ---------------------------------------------------------------------------
* A B source sets no breakpoints, so the time grid at each edge is the one
* that step control alone gives, as in the loop deck. Its pwl() extrapolates
* the last segment, so each list ends on a flat point past the run.
Bref    refin  0  V = pwl(time,
+ 0, 0,
+ {first}, 0, {first + edge}, {vdd}, {first + tref/2}, {vdd}, {first + tref/2 + edge}, 0,
+ {first + 1*tref}, 0, {first + 1*tref + edge}, {vdd}, {first + 1*tref + tref/2}, {vdd}, {first + 1*tref + tref/2 + edge}, 0,
+ {first + 2*tref}, 0, {first + 2*tref + edge}, {vdd}, {first + 2*tref + tref/2}, {vdd}, {first + 2*tref + tref/2 + edge}, 0,
+ {first + 3*tref}, 0, {first + 3*tref + edge}, {vdd}, {first + 3*tref + tref/2}, {vdd}, {first + 3*tref + tref/2 + edge}, 0,
+ {first + 4*tref}, 0, {first + 4*tref + edge}, {vdd}, {first + 4*tref + tref/2}, {vdd}, {first + 4*tref + tref/2 + edge}, 0,
+ {first + 5*tref}, 0, {first + 5*tref + edge}, {vdd}, {first + 5*tref + tref/2}, {vdd}, {first + 5*tref + tref/2 + edge}, 0,
+ {first + 6*tref}, 0, {first + 6*tref + edge}, {vdd}, {first + 6*tref + tref/2}, {vdd}, {first + 6*tref + tref/2 + edge}, 0,
+ {first + 7*tref}, 0, {first + 7*tref + edge}, {vdd}, {first + 7*tref + tref/2}, {vdd}, {first + 7*tref + tref/2 + edge}, 0,
+ {first + 8*tref}, 0, {first + 8*tref + edge}, {vdd}, {first + 8*tref + tref/2}, {vdd}, {first + 8*tref + tref/2 + edge}, 0,
+ {first + 10*tref}, 0)

Nrbp1   refb  refin  vdd   vdd  pmos_rvt  l=20n  nfin=2
Nrbn1   refb  refin  0     0    nmos_rvt  l=20n  nfin=2
Nrbp2   ref   refb   vdd   vdd  pmos_rvt  l=20n  nfin=4
Nrbn2   ref   refb   0     0    nmos_rvt  l=20n  nfin=4
Nrcp    refc  refb   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nrcn    refc  refb   0     0    nmos_rvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Divided clock, through a copy of the divider's output stage
* ---------------------------------------------------------------------------
Bmo     mo1    0  V = pwl(time,
+ 0, 0,
+ {first + lead + err1}, 0, {first + lead + err1 + slew}, {vdd}, {first + lead + err1 + high}, {vdd}, {first + lead + err1 + high + slew}, 0,
+ {first + 1*tref + lead + err2}, 0, {first + 1*tref + lead + err2 + slew}, {vdd}, {first + 1*tref + lead + err2 + high}, {vdd}, {first + 1*tref + lead + err2 + high + slew}, 0,
+ {first + 2*tref + lead + err3}, 0, {first + 2*tref + lead + err3 + slew}, {vdd}, {first + 2*tref + lead + err3 + high}, {vdd}, {first + 2*tref + lead + err3 + high + slew}, 0,
+ {first + 3*tref + lead + err4}, 0, {first + 3*tref + lead + err4 + slew}, {vdd}, {first + 3*tref + lead + err4 + high}, {vdd}, {first + 3*tref + lead + err4 + high + slew}, 0,
+ {first + 4*tref + lead + err5}, 0, {first + 4*tref + lead + err5 + slew}, {vdd}, {first + 4*tref + lead + err5 + high}, {vdd}, {first + 4*tref + lead + err5 + high + slew}, 0,
+ {first + 5*tref + lead + err6}, 0, {first + 5*tref + lead + err6 + slew}, {vdd}, {first + 5*tref + lead + err6 + high}, {vdd}, {first + 5*tref + lead + err6 + high + slew}, 0,
+ {first + 6*tref + lead + err7}, 0, {first + 6*tref + lead + err7 + slew}, {vdd}, {first + 6*tref + lead + err7 + high}, {vdd}, {first + 6*tref + lead + err7 + high + slew}, 0,
+ {first + 7*tref + lead + err8}, 0, {first + 7*tref + lead + err8 + slew}, {vdd}, {first + 7*tref + lead + err8 + high}, {vdd}, {first + 7*tref + lead + err8 + high + slew}, 0,
+ {first + 10*tref}, 0)

Nobp1   outb  mo1   vdd   vdd  pmos_rvt  l=20n  nfin=2
Nobn1   outb  mo1   0     0    nmos_rvt  l=20n  nfin=2
Nobp2   div   outb  vdd   vdd  pmos_rvt  l=20n  nfin=4
Nobn2   div   outb  0     0    nmos_rvt  l=20n  nfin=4
Nocp    outc  outb  vdd   vdd  pmos_rvt  l=20n  nfin=1
Nocn    outc  outb  0     0    nmos_rvt  l=20n  nfin=1

* first outq toggle flop on its feed
Nt1p1   t1a   t1    vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt1p4   t1x   outc  t1a   vdd  pmos_rvt  l=20n  nfin=1
Nt1n1   t1x   t1    0     0    nmos_rvt  l=20n  nfin=1
Nt1p5   t1y   outc  vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt1n4   t1y   t1x   t1d   0    nmos_rvt  l=20n  nfin=2
Nt1n5   t1d   outc  0     0    nmos_rvt  l=20n  nfin=2
Nt1p6   t1    t1y   vdd   vdd  pmos_rvt  l=20n  nfin=1
Nt1n6   t1    outc  t1e   0    nmos_rvt  l=20n  nfin=1
Nt1n7   t1e   t1y   0     0    nmos_rvt  l=20n  nfin=1
Ct2     t1    0     0.5f                 $ second toggle flop's clock gates

* The copy's dynamic nodes get a DC path here, where the loop deck sets them
* by .ic, because the operating point failed without one.
Rt1a    t1a   0  1g
Rt1x    t1x   0  1g
Rt1y    t1y   0  1g
Rt1d    t1d   0  1g
Rt1     t1    0  1g
Rt1e    t1e   0  1g

* ---------------------------------------------------------------------------
* Block and the logic's inputs
* ---------------------------------------------------------------------------
Xdut    ref  div  early  tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6  vdd_tdc  0  pfd_tdc

* Input latches start reset, as after a reference cycle. Their set state is
* also a solution with both inputs low, and a first test from it is void.
.ic v(xdut.r3)=0 v(xdut.d3)=0 v(xdut.rqb)={vdd} v(xdut.dqb)={vdd}

Cin0    early  0  0.6f
Cin1    tdc0   0  0.6f
Cin2    tdc1   0  0.6f
Cin3    tdc2   0  0.6f
Cin4    tdc3   0  0.6f
Cin5    tdc4   0  0.6f
Cin6    tdc5   0  0.6f
Cin7    tdc6   0  0.6f

* wire load of the top's and the divider's nets
Cw1     ref    0  {cwire}
Cw2     div    0  {cwire}
Cw3     outb   0  {cwire}
Cw4     early  0  {cwire}
Cw5     tdc0   0  {cwire}
Cw6     tdc1   0  {cwire}
Cw7     tdc2   0  {cwire}
Cw8     tdc3   0  {cwire}
Cw9     tdc4   0  {cwire}
Cw10    tdc5   0  {cwire}
Cw11    tdc6   0  {cwire}
Cw12    t1a    0  {cwire}
Cw13    t1x    0  {cwire}
Cw14    t1y    0  {cwire}
Cw15    t1d    0  {cwire}
Cw16    t1     0  {cwire}
Cw17    t1e    0  {cwire}
Cw18    refb   0  {cwire}
Cw19    refc   0  {cwire}
Cw20    outc   0  {cwire}

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* the loop deck's integration and tolerances
.options method=trap abstol=1e-10 klu

.control
tran 1p $&stop 0 $&maxstep

* each test's phase error at the pins, and its code at the next ref edge
let code = (v(tdc0) gt half) + 2*(v(tdc1) gt half) + 4*(v(tdc2) gt half) + 8*(v(tdc3) gt half) + 16*(v(tdc4) gt half) + 32*(v(tdc5) gt half) + 64*(v(tdc6) gt half)
let rail = 0
let k = 1
while k <= tests
  meas tran tref  when v(ref)=$&half rise=$&k
  meas tran tdiv  when v(div)=$&half rise=$&k
  let next = k + 1
  meas tran tread when v(ref)=$&half rise=$&next
  meas tran bits  find code  at=$&tread
  meas tran late  find v(early) at=$&tread
  let error_ps = (tdiv - tref)*1e12
  let early_bit = late gt half
  echo "error$&k = $&error_ps"
  echo "code$&k = $&bits"
  echo "early$&k = $&early_bit"

  * outputs at the read instant, farthest from a rail
  let j = 0
  while j < 7
    meas tran level find v(tdc$&j) at=$&tread
    let away = level
    if rail_v - level < away
      let away = rail_v - level
    end
    if away > rail
      let rail = away
    end
    let j = j + 1
  end

  * Vernier taps, ref arrival less div arrival
  if taps > 0
    let j = 0
    while j < 7
      meas tran tr when v(xdut.r$&j)=$&half rise=$&k
      meas tran td when v(xdut.d$&j)=$&half rise=$&k
      let tap_ps = (tr - tref - td + tdiv)*1e12
      let slot = 10*k + j
      echo "tap$&slot = $&tap_ps"
      let j = j + 1
    end
  end
  let k = k + 1
end
let rail_mv = rail*1e3
echo "rail_error_mv = $&rail_mv"

* block supply over the tests
meas tran supply avg i(vtdc) from=$&first to=$&stop
let power_mw = -supply*rail_v*1e3
echo "power_mw = $&power_mw"
echo run_done
.endc
.end
