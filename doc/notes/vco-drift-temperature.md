# Oscillator frequency over temperature

## Seen
Once the drift runs found their operating point (see the note Operating point of the ring and its divider when cold), vco_drift printed the following figures for the band nearest 3.2 GHz at zero control (signoff sim, bench vco_drift, schematic, cell of commit a02a02b).

| Corner | Band | Moved to | drift_pct | Direction |
|---|---|---|---|---|
| typical | 37 | 105 C | 0.306 | hot faster |
| slow_hot | 54 | -40 C | 1.850 | cold slower |
| fast_cold | 25 | 105 C | 5.396 | hot faster |

The row allows 2%, so it is missed at fast_cold. The frequency against temperature at each corner's models and supply, relative to 27 C, is listed in the following table (hand runs of benches/oscillator.py at the band of the table above, each with the bias core's own current at that temperature).

| Models | Band | -40 C | -5 C | 27 C | 65 C | 105 C |
|---|---|---|---|---|---|---|
| tt, 2.5 V | 36 | -3.01% | -1.05% | 0 | +0.52% | +0.32% |
| ss, wcs, 2.375 V | 54 | -2.51% | -0.79% | 0 | +0.17% | -0.67% |
| ff, bcs, 2.625 V | 25 | -3.66% | -1.38% | 0 | +1.00% | +1.54% |

## Cause
Every corner is slow when cold and flattens out when hot, and the fast corner rises about 3.5% more over the range than the slow one. Two parts add. The slope depends on the band: at tt, moving from 105 C to -40 C changed the frequency by -3.87% at band 10, against the figures above at band 36. 3.2 GHz falls at band 25 at fast_cold and at band 54 at slow_hot, so the band's share of the difference is added to that of the process. A likely source of the band's share, not tested, is the mixer's weight at zero control. Its fixed shares are (AVDD - Vbe)/R and its steering currents (Vcm - Vbe)/R, whose relative temperature coefficients differ by more than two to one. By hand this moves the weight from about 0.706 at -40 C to 0.696 at 105 C, which is near 1% of frequency.

## Attempts
Each attempt changed only the AVDD share of the swing reference (xr_sup, 207 kohm rppd), which is a third of the swing at 27 C. An rhigh resistor there, with its temperature coefficient of -2300 ppm/K, raises the share when hot and so tilts the frequency down with temperature, while its nominal value keeps the supply compensation. The figures of the following table come from signoff sim, bench vco_drift, schematic, on scratch copies of spice/vco.sp and spice/vco_mixer.sp.

| Attempt | Change | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| 0 | second cut, xr_sup rppd | 0.306 | 1.850 | 5.396 |
| 1 | xr_sup rhigh, 69.5 um | 2.635 | 5.105 | 0.105 |
| 2 | 60% rhigh (41.6 um) and 40% rppd (160 um) in series | 1.492 | 2.733 | 2.286 |
| 3 | as 2, mixer split pair xq_ws and xq_wl at Nx=2 | see below | not run | not run |

The tilt moves slow_hot faster than fast_cold (7.0% against 5.3% for attempt 1), so a tilt that meets fast_cold misses slow_hot. Between attempts 0 and 2 the two meet at about 2.45%, so no share of rhigh meets 2% at both corners. Attempt 3 tested the split pair's emitter resistance as the source of the band's share. At tt, from 105 C to -40 C, bands 10 and 54 moved by -0.61% and +1.55%, against -0.98% and +0.91% with attempt 2, so the band's share grew and the attempt was dropped.

## Result
The second cut is kept unchanged, since no attempt met the row at every corner and each would need the whole vco bench again. vco_drift_temperature stays unmet at fast_cold with 5.396% and is met at typical and slow_hot. A next attempt should make the mixer's fixed weight shares follow the steering currents over temperature before any tilt of the swing is tried again.

## Second cut
The ring's second cut, attempt 13, with its tail lines on followers and a fifth of the swing from AVDD, gives 0.605, 1.299 and 1.527% at typical, slow_hot and fast_cold (CI-10, commit ac75736; doc/notes/ring-second-cut.md), so the row is met.
