# Closed-loop deck: operating point with the rebuilt TDC and SSA

## 1 What was seen

The loop bench on the deck with the symmetric TDC, its matched drivers and the rebuilt SSA (`signoff sim` of daedaac, schematic, no `rshunt`) lost its operating point at three corners. At tt_25c it failed from the lines of code 3449 and converged from those of 3448. At ss_m40c it failed from the lines of codes 3030 to 3034, and the bench stopped with no held pass. At ff_m40c the held deck that the bench built on an earlier fit (band 0, lines of code 2830) failed as well. Every failure ran through dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, and ended with the time step too small.

The held deck at ff_m40c was then run to its first 4 ps with one change at a time, one ngspice thread each. Removing a block means a fixed source on vg for the SSA, 1 kΩ to ground on the TDC's outputs, and 1 kΩ on div and outq with the divider's `.ic` terms dropped.

| Deck change at ff_m40c | Operating point |
|---|---|
| none | fails |
| `rshunt` 1e9 or 1e10 | fails |
| SSA's levels from its own operating-point deck as `.nodeset` | fails |
| SSA removed, or TDC removed, or divider removed | fails |
| SSA, TDC and divider removed | converges |
| SSA and TDC removed | fails |
| SSA and TDC removed, 1 GΩ to ground on each divider stack node | converges |
| TDC and divider removed, or SSA and divider removed | converges |
| whole deck, 1 GΩ to ground on each divider stack node | fails |
| whole deck, 1 GΩ to the rail of each node's own stack (the fix below), built by the bench from the lines of code 2830 | converges |
| same, TDC removed | converges |
| same, SSA removed | fails |
| same, SSA removed, every TDC node set by `.nodeset` to the TDC-only solution | fails |
| no `.ic` | fails |
| logic inputs held at 0 V in place of early, tdc0 to tdc6 and outq | fails |
| sparse solver in place of KLU | fails (363 s) |
| itl1 500, srcsteps 100 or gminsteps 100 | fails |
| `optran` at a 10 ps step for 2 ns, or 1 ps for 50 ps | the transient operating point ends, and the following Newton solve fails again in a loop |

The held deck at ss_m40c from the lines of code 3034 converged by dynamic gmin stepping in 23 s once the divider's stack nodes had their resistors. Under `signoff sim` of 39dc0ff at ss_m40c, with the resistors, the bench still failed from the lines of codes 3032, 3031, 3033 and 3030 and converged from those of 3034, its last start.

## 2 Cause

The divider's TSPC stages have stack nodes between two devices that are both off at the operating point, such as the node under a clocked n-channel device while the clock is low. At −40 C such a node has only picoamperes of leakage to set it, and gmin stepping fails on the divider alone. A path to ground on the p-channel stacks' nodes did not let the whole deck converge, and a path to each stack's own rail did.

The resistors do not make the operating point robust. Under `signoff sim` of a44f4cf, with them in, the held deck at ss_m40c failed from the lines of codes 3032, 3031, 3033 and 3030 and converged from those of 3034, and at ff_m40c it failed from those of 2827 and 2826 and converged from those of 2828. Each of these starts went through dynamic gmin stepping, and the cause of the remaining failures was not found. With the SSA replaced by a source, the ff_m40c deck still failed, so the TDC and the divider together are the likely place to look.

## 3 Fix

Each stack node of the divider has 1 GΩ to the rail of its own stack (43 resistors, under 1 nA each against the stages' switching currents). The bench tries five starts, the preset code's lines and those of the codes one and two away, and the operating point was found from the fifth start at ss_m40c and the third at ff_m40c. The runs that followed are recorded in the closed-loop bench document (section 10).
