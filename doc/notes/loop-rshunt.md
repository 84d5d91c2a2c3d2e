# Closed-loop deck without rshunt

## 1 What was seen

The loop deck carried `.option rshunt=1e9`, 1 GΩ from every node to ground, so that the TDC's dynamic nodes had a DC path at the operating point. It also reaches the SSA's 200 MΩ node. Run whole at tt_25c on the landed fit (schematic, band 1, one ngspice thread, load 3.8 to 7.2), the held deck gave the levels below with and without it. The run without it used a local copy of the landed TDC block with 1 GΩ from each of its 77 dynamic sampler and retiming nodes to ground, which is not committed, because the TDC is being rebuilt with explicit resistors of its own.

| Figure | rshunt=1e9 | no rshunt |
|---|---|---|
| vg at the end of the held state (V) | 0.32978 | 0.33590 |
| SSA slow node p (V) | 0.16301 | 0.16606 |
| First held pass at the DC estimate's code 7030 (ppm from 5 GHz) | +6222 | −3532 |
| VRING of that pass (V) | 0.5211 | 0.5194 |

The vg figures repeat the design review's static pair (0.3298 V and 0.3359 V), and the shunt raised the settled ring by about 9750 ppm at this code.

## 2 Cause and fix

The option puts its conductance on every node, device-internal ones included, so it moves every high-impedance level of the deck. The deck now has no `rshunt`, and the held state prints vg and the SSA's slow node (`ssa_vg_v`, `ssa_slow_v`) from its last two reference periods, for comparison with the ssa bench's operating point within 0.5 mV.

Without the option and without resistors in the TDC, the operating point at tt_25c fails after gmin and source stepping, with the TDC outputs diverging. With the local copy's resistors it converges by dynamic gmin stepping, so the deck needs the TDC block's own DC paths.

## 3 Open at ff_m40c

At ff_m40c (band 0, code 2830) the operating point still fails without the option, with the local copy's TDC resistors. It converges with `rshunt` at 1e10 and fails at 1e11 and 1e12. Between the solutions at 1e9 and 1e10 the named nodes that move most are the SSA's replica node `hold` (48 mV), the divider's TSPC stack nodes q1d to q4d and t1d to t4d (44 mV), and the TDC's s0y to s6y and t0z to t6z (22 mV). Neither an `.ic` on the divider's stack nodes nor a `.nodeset` of every named node at the 1e10 solution let it converge, and the singular-matrix warnings name device-internal nodes (`#di`, `#t`). The divider and the SSA need DC paths of their own at this corner, or the rebuilt SSA and TDC may remove the cause, and until then the loop bench cannot start at ff_m40c.

## 4 After the TDC and SSA rebuild

The rebuilt SSA no longer has the replica node `hold`, and the rebuilt TDC has its own DC paths, but the deck at ff_m40c still failed, with `rshunt` at 1e9 and 1e10 as well. The divider's stack nodes now have DC paths of their own, and with them the held deck at ff_m40c and ss_m40c converges from some codes' lines and not from their neighbours' (see the note on the divider's DC paths).
