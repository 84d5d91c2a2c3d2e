# Band search: one ceiling for every band

In the model bench's cold start at ss_125c, N = 16 (schematic blocks, logic under Icarus around the corner's measured plant), band search failed in step 1. Every band had the same ceiling, coarse count 720 (K = 5764), placed from the dco bench's N = 16 code at ss_m40c. At ss_125c band 3 runs only 1.037 times 5 GHz there, under the 68/64 that band search needs, so no band qualified.

The dco bench at ss_125c reports a ceiling of 8191 for every band, with a 0.176 V drop in band 3, so the single ceiling was far tighter than the drop requires in that band. Band 3's ceiling is now coarse count 1023 (K = 8184), where it runs 1.14 times 5 GHz at ss_125c. Bands 0 to 2 keep 720, because no dco bench run at ss_m40c with the present circuits was available to place them. The same case then locked in band 3 with a gain error of +3.9 %.

## Ceilings from the ss_m40c drop limits

The lock estimate at ss_m40c puts the 0.15 V drop ceilings of bands 0 to 3 at codes 7114, 7142, 7052 and 6845, so band 3's coarse 1023 ran past its drop limit at that corner. Raising bands 0 to 2 to their own limits as well (coarse 887, 890, 879) broke two logic-bench cases (lock_code_at_row_boundary and column_under_search_resolution), because their plants then lock in a lower band than the one each case is built around. Bands 0 to 2 therefore stay at 720, well under their limits, and band 3 takes coarse 853, its ss_m40c limit less a fine bank of 15. With those ceilings the logic bench had 0 failures in 31 cases, and the model bench's cold starts gave 0 failures at ss_m40c and, in the sign-off run of f7dd03b, at every corner.
