# Divider headroom at high supply and hot

## Seen
The first cut of div2_quad and div2 was reported with track pairs at a transient Vce of 0.28 and 0.21 V at 2.625 V and 105 C (0.34 and 0.29 V at slow_hot), taken as the plain minimum over the run. The lowest samples of such a minimum belong to transistors that are off. At typical, div2's master track transistor reached 0.376 V of Vce with 0.38 V of Vbe, so its base-collector junction was at zero bias and carried nothing.

The divider chain deck (benches/dividers.sp) now takes the least Vce of every switching transistor only while it conducts, that is while its Vbe lies within VT ln 100 of its own largest Vbe (at least 1% of its peak current). The first cut measured as follows, with the ring at 3.2 GHz through the vco's own output stage and every divider and converter loaded as in pll_analog.

| Point | div2_quad track | div2_quad hold | div2 track | div2 hold | div2 swing |
|---|---|---|---|---|---|
| typical | 0.555 V | 0.430 V | 0.508 V | 0.421 V | 0.301 V |
| 2.625 V, 105 C, typical models | 0.417 V | 0.258 V | 0.357 V | 0.251 V | 0.388 V |
| slow_hot (2.375 V, 105 C) | 0.497 V | 0.345 V | 0.434 V | 0.334 V | 0.298 V |

## Cause
A conducting track or hold transistor has its base at the high CML level and its collector at the low one, so its Vce is Vbe less the swing. At 105 C and 0.3 to 0.4 mA an npn13G2 of Nx=1 has only about 0.60 V of Vbe. The rppd tails of the follower-fed clock pairs carry (AVDD - 2 Vbe)/R, which rises with supply and temperature, so at 2.625 V and 105 C the swing grew from 0.30 to 0.39 V. div2 is the worse of the two because it runs at half the clock rate, so its track pair settles fully, and at a lower current density.

## Fix
div2's loads are now rhigh (w=2u, l=1.33u, 1.02 kohm), whose temperature coefficient of -2300 ppm/K offsets the tail current's rise. The typical swing stays at 0.30 V, as the CML levels of spice/README.md require, and the swing at 2.625 V and 105 C falls to 0.32 V. Both track pairs then keep at least 0.4 V while they conduct at both points. div2_quad keeps its rppd loads, because the kit's mismatch model gives rhigh about three times the sheet spread of rppd and div2_quad sets the I/Q accuracy.

The attempts are listed in the following table (least Vce while conducting, ring at 3.2 GHz, deck benches/dividers.sp with the cells as stated).

| Attempt | Change | Point | Track pairs (quad, div2) | Hold pairs (quad, div2) |
|---|---|---|---|---|
| 1 | first cut, rppd loads and tails | 2.625 V, 105 C | 0.417 V, 0.357 V | 0.258 V, 0.251 V |
| 1 | first cut | slow_hot | 0.497 V, 0.434 V | 0.345 V, 0.334 V |
| 2 | div2 loads in rhigh, 0.30 V typical swing (kept) | 2.625 V, 105 C | 0.417 V, 0.417 V | 0.258 V, 0.308 V |
| 2 | same | slow_hot | 0.497 V, 0.453 V | 0.345 V, 0.353 V |
| 2 | same | typical | 0.555 V, 0.508 V | 0.430 V, 0.421 V |
| 3 | div2 loads in rhigh at 0.79 kohm, 0.235 V typical swing (0.251 V hot), not kept | 2.625 V, 105 C | 0.417 V, 0.481 V | 0.258 V, 0.379 V |

With the rhigh loads every divider and converter of the chain still divides at 3.2 GHz at typical, at 2.625 V and 105 C and at slow_hot, and at 6.5 GHz at fast_cold. The chain was also run once at two crossings with the committed cells, and divided there as well. Its least figures are given in the following table.

| Crossing | Ring | Track pairs (quad, div2) | Hold pairs (quad, div2) | Clock pairs (quad, div2) |
|---|---|---|---|---|
| slow models, 2.375 V, -40 C | 3.2 GHz | 0.686 V, 0.583 V | 0.589 V, 0.516 V | 0.882 V, 0.847 V |
| fast models, 2.375 V, 105 C | 5.0 GHz | 0.474 V, 0.497 V | 0.321 V, 0.396 V | 0.739 V, 0.720 V |

PTAT tails were not tried. A PTAT current rises by 26% from 27 to 105 C, about as much as the rppd tail's current at 2.625 V, and it would remove only the supply term, which at 2.375 V lowers the swing today. Scaled from the runs above, the swing at slow_hot would grow from 0.30 to about 0.37 V and the hold pairs there would lose about 0.07 V. This is an estimate, not a run.

## Open
The hold pairs stay below 0.4 V at 105 C (0.258 V in div2_quad at 2.625 V). A cross-coupled pair conducts with Vce = Vbe - swing, so 0.4 V at 105 C needs a swing below about 0.23 V there. Attempt 3 shows it: with div2's swing cut to 0.25 V at 2.625 V and 105 C its hold pair still reached only 0.379 V, while its typical swing of 0.235 V broke the 300 mV CML level. The least figures are kept here until the level or the headroom rule is revised.
