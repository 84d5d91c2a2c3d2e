# SSA output noise, attempt 3: a smaller input pair against its gate leakage

## 1 What was tried

Attempt 2 lowered Rh to hold the offset from the input pair's gate leakage, but changed the lines of C1 and Rh that the planted fault ssa_input_cap_to_vss patches. Attempt 3 keeps C1 at 2 pF and Rh1, Rh2 at 400 MΩ, as in the former SSA, and lowers the leakage itself. The input pair went from 64 fins at l = 40 nm to 32 fins at l = 20 nm, a quarter of the gate area, at the same 55 µA a side. The pair's gm/ID stays near 18 at tt_25c, but its output conductance rises, so the loop loses about 0.7 % of gain and Rf went from 3.06 kΩ to 3.1 kΩ. The rest of attempt 1 is unchanged.

The SSA alone (operating point, schematic) sits 0.35 mV (tt_25c), 0.25 mV (ss_m40c), 0.92 mV (ss_125c), 0.25 mV (ff_m40c) and 0.67 mV (ff_125c) above the former SSA's vg, against up to 1.74 mV in attempt 1. Both planted SSA fault patches apply to the new netlist in a dry run of patch. The faults themselves were not run.

## 2 Figures

The model bench (`signoff sim signoff/kavrel.toml model`, schematic) gave the figures below. The former SSA gave 13.28 ps (ss_125c) and 11.62 ps (tt_25c) of random jitter.

| Figure | ss_125c | tt_25c |
|---|---|---|
| rj_ps | 2.91 | 2.28 |
| rj_vring_ps | 2.73 | 2.20 |
| rj_ring_ps | 0.82 | 0.51 |
| ripple_jitter_ps | 2.39 | 0.51 |
| ripple_ratio | 0.035 | 0.006 |
| vring_transfer_on at 1 MHz | 0.0167 | 0.0088 |
| cold_start_failures | 2 | 0 |

The cold-start row was missed before the change as well (3 runs at ss_125c, 1 at tt_25c, former SSA).

The supply testbench (`signoff sim signoff/kavrel.toml supply`, schematic) was first run at ss_125c and ff_m40c with its former reading of the ±1 % runs, and gave 0.083 and 0.107 %/%. It was then run at all five corners with the pair windows described in the note on the scatter and time of the ±1 % runs, and gave the figures below. The sensitivity is the worst of the 5 GHz code and the first and last codes of its row, against the specification's 0.15 %/%. The former SSA's figures come from the former reading, which scattered by about 0.007 %/%.

| Figure | tt_25c | ss_m40c | ss_125c | ff_m40c | ff_125c |
|---|---|---|---|---|---|
| Band, code | 1, 7063 | 3, 3045 | 3, 5060 | 0, 2848 | 0, 5103 |
| Sensitivity, shunt on, worst (%/%) | 0.013 | 0.054 | 0.083 | 0.107 | 0.034 |
| Sensitivity at code, first, last (%/%) | 0.011, 0.006, 0.013 | −0.048, −0.054, −0.047 | −0.082, −0.077, −0.083 | −0.104, −0.107, −0.078 | 0.034, 0.030, 0.034 |
| Sensitivity, former SSA, worst (%/%) | 0.042 | 0.031 | 0.044 | 0.094 | 0.059 |
| Match A·g_m,sh·R_dcr at code | 0.986 | 1.003 | 1.036 | 1.028 | 0.970 |
| Match, former SSA | 0.976 | 0.994 | 1.012 | 1.021 | 0.957 |
| SSA gain in the ±1 % runs | 2.007 | 2.011 | 1.980 | 2.009 | 1.985 |
| Sensitivity, shunt off (%/%) | 2.22 | 2.49 | 1.80 | 2.20 | 1.75 |

## 3 Result

Random jitter falls from 13.3 to 2.9 ps at ss_125c and from 11.6 to 2.3 ps at tt_25c, inside the specification's 5 ps and its 4 ps stretch, and ripple jitter and the ripple ratio stay well inside their rows. The supply sensitivity is met at every corner. The match rises by 0.7 to 2.4 % against the former SSA at every corner, so the sensitivity falls at tt_25c and ff_125c, where the match lies below 1, and rises at the other three. Part of that rise is the gain trim, and part is the 0.9 mV that the remaining leakage offset adds to vg at ss_125c. At ff_m40c the 0.107 %/% lies above the architecture's design target of 0.08 %/%, as the former 0.094 %/% already did.

The model bench was not run at ss_m40c, ff_m40c or ff_125c for this note. The VRING path still gives 2.2 to 2.7 ps, above the 1.0 ps that the architecture's noise budget (section 6) gives to SSA, shunt and DCR noise on VRING. At ss_125c the network gives 7.1 nV/√Hz on VRING, of which the DCR, shunt and line drivers are about 2.4 nV/√Hz. Reaching 1.0 ps would need about 2.5 nV/√Hz in all, so the SSA's share would have to fall about five times again, which with this circuit takes about 25 times its supply current, far beyond the 0.4 mW that the power budget gives to SSA and shunt bias.

## 4 State

The cold starts above ran on the logic before the calibration fixes of the notes "Band search: one ceiling for every band", "Gain normalisation: held integrator not settled at low loop gain" and "Calibration: one nudge too few when closing the loop", with which the former SSA gives no failed cold start at any corner. This SSA is now the product's SSA (spice/ssa.sp). The supply testbench has been run on it at all five corners, and the planted fault ssa_replica_length, applied to it, read 1.590 %/% at tt_25c against 0.013 %/% without the fault. Its netlist change against the former SSA is given below.

```diff
diff --git a/spice/ssa.sp b/spice/ssa.sp
index 16c732f..d00a6f7 100644
--- a/spice/ssa.sp
+++ b/spice/ssa.sp
@@ -23,18 +23,29 @@ C1        vdd    p      {2p*cscale}                               $ 0.1 % lost t
 Rh1       hold   p      {400meg*rscale}                           $ 200 Mohm with Rh2, 400 Hz with C1
 Rh2       p      vss    {400meg*rscale}
 
-Nmptail   tail   pbias  vdd    vdd  pmos_rvt   l=40n   nfin=4    $ 4 uA
-Nmpin1    mir    fb     tail   vdd  pmos_rvt   l=20n   nfin=4
-Nmpin2    ota1   p      tail   vdd  pmos_rvt   l=20n   nfin=4
-Nmmir1    mir    mir    vss    vss  nmos_slvt  l=40n   nfin=1    $ slvt keeps the input pair saturated with p near 0.15 V
-Nmmir2    ota1   mir    vss    vss  nmos_slvt  l=40n   nfin=1
-Nmpout    vgi    pbias  vdd    vdd  pmos_rvt   l=40n   nfin=8    $ 8 uA, second pole above 3x GBW
-Nmout     vgi    ota1   vss    vss  nmos_slvt  l=40n   nfin=4
-Cc        ota1   comp   {40f*cscale}                              $ GBW near 150 MHz
-Rz        comp   vgi    {20k*rscale}
+* The input pair's gate leakage flows through Rh, and the replica loop's
+* finite gain leaves about a quarter of the offset on p at vg. The pair is
+* kept to 32 fins at l=20n so that vg moves by under 1 mV at 125 C.
 
-Rf        vgi    fb     {201.5k*rscale}                           $ gain of 2 at 1 MHz after the OTA loss
-Rg        fb     vss    {200k*rscale}
+Nmptail   tail   pbf    vdd    vdd  pmos_rvt   l=40n   nfin=100  $ 110 uA, sets the input pair's noise
+Nmpin1    mir    fb     tail   vdd  pmos_rvt   l=20n   nfin=32   $ gm/ID near 18, 1 mS at TT
+Nmpin2    ota1   p      tail   vdd  pmos_rvt   l=20n   nfin=32
+Nmmir1    mir    mir    vss    vss  nmos_slvt  l=40n   nfin=24   $ slvt keeps the input pair saturated with p near 0.15 V
+Nmmir2    ota1   mir    vss    vss  nmos_slvt  l=40n   nfin=24
+Nmpout    vgi    pbf    vdd    vdd  pmos_rvt   l=40n   nfin=120  $ 140 uA, 55 of them into Rf and Rg
+Nmout     vgi    ota1   vss    vss  nmos_slvt  l=40n   nfin=48   $ same density as the mirror, little offset
+Cc        ota1   comp   {300f*cscale}                             $ GBW near 500 MHz at TT
+Rz        comp   vgi    {1k*rscale}
+
+* The tail and output sources mirror 50 times the reference, whose own
+* noise would then dominate vg. Their gates take pbias through a 40 kHz
+* low-pass, with the capacitor to vdd so that the gates follow the supply.
+Rpf       pbias  pbf    {2meg*rscale}
+Cpf       vdd    pbf    {2p*cscale}
+
+* At 3 kohm each resistor puts under 9 nV/rtHz on vg.
+Rf        vgi    fb     {3.1k*rscale}                             $ gain of 2 at 1 MHz after the OTA loss
+Rg        fb     vss    {3k*rscale}
 
 * ---------------------------------------------------------------------------
 * Replica step
@@ -82,7 +93,7 @@ Chold     hold   vss    {2p*cscale}
 * ---------------------------------------------------------------------------
 Nmpen     enb    en     vdd    vdd  pmos_rvt   l=20n   nfin=1
 Nmen      enb    en     vss    vss  nmos_rvt   l=20n   nfin=1
-Nmpass    vg     en     vgi    vss  nmos_slvt  l=20n   nfin=4    $ slvt, since vg sits within 0.3 V of en at ss_m40c
+Nmpass    vg     en     vgi    vss  nmos_slvt  l=20n   nfin=16   $ slvt for ss_m40c, 16 fins for 4 nV/rtHz on vg
 Nmoff     vg     enb    vss    vss  nmos_rvt   l=20n   nfin=2
 
 * ---------------------------------------------------------------------------
@@ -109,4 +120,5 @@ Cw18      y      vss    {cwire}
 Cw19      dy     vss    {cwire}
 Cw20      enb    vss    {cwire}
 Cw21      hold   vss    {cwire}
+Cw22      pbf    vss    {cwire}
 .ends
```
