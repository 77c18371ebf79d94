# Spread of the oscillator gain over bands and corners

## Seen
The chord over +/- 0.25 V, relative to each band's centre, falls steadily with the band code at every corner. The vco bench of the second cut (cell of commit 6170c7e) gave the ranges in the following table. kvco_min_pct misses 12 %/V at slow_hot from about band 36 upward, and kvco_max_pct at fast_cold sits just below 15 %/V.

| Corner | Band 0 | Band 63 | kvco_min_pct | kvco_max_pct |
|---|---|---|---|---|
| typical | 13.91 %/V | 12.26 %/V | 12.26 | 13.91 |
| slow_hot | 13.47 %/V | 11.23 %/V | 11.23 | 13.47 |
| fast_cold | 14.84 %/V | 13.27 %/V | 13.27 | 14.84 |

## Cause
The spread over the bands alone is 12% at typical and 17% at slow_hot, and the corners add about 10%, so the whole range (11.2 to 14.8 %/V, 1.32:1) is wider than the 12 to 15 %/V window (1.25:1). A change of the degeneration scales every band alike and cannot close it: raising band 63 at slow_hot to 12 %/V would put band 0 at fast_cold near 15.9 %/V. The steering current is fixed and the weight is a current ratio, so the fall with band must come from the ring itself, where the mixer's two-level stack and its output load weigh differently against the delay cells as the tail current grows. That has not been shown yet.

## Attempts
The following table lists what was tried, in hand runs of the vco deck (build/hand, not committed).

| Attempt | Change | Figure |
|---|---|---|
| 0 | Degeneration 160 kohm, as the first cut | 16.2 %/V at band 0, typical (too high) |
| 1 | Degeneration 200 kohm, the second cut | 11.23 to 14.84 %/V over all bands and corners |
| 2 | Split pair of the mixer at Nx=2, halving its emitter resistance | 11.13 %/V at band 63, slow_hot (no gain, not kept) |

## Fix
Not found. The row vco_kvco_min stays unmet at slow_hot with 11.23 %/V. The next attempts are to find which part of the ring makes the chord fall with current (a run with the mixer's fixed weight shares scaled with the band, as a diagnosis only) and then to flatten it, for example by a small band-dependent share in the weight diodes, which keeps the steering current itself unscaled.

## Crossings
Once the crossings at -40 C found their operating point, the vco bench at slow_cold (ss, 2.375 V, -40 C, wcs) gave a chord of 13.83 to 15.62 %/V, so kvco_max misses 15 %/V there while kvco_min is met. The spread over corners therefore reaches beyond the window at both ends, from 11.07 %/V at slow_fast_passives to 15.62 %/V at slow_cold. No fourth attempt was made on this cut.

## Second cut
The ring's second cut, attempt 13, meets both chord rows at the three corners: 12.69 to 14.67 %/V at typical, 12.03 to 14.10 at slow_hot and 13.18 to 14.97 at fast_cold (CI-10, commit ac75736; doc/notes/ring-second-cut.md). The crossings have not been run on it.
