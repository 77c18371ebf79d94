# Oscillator coverage over corners

## Seen
The first oscillator met every tuning target at typical (band 0 at -0.25 V 2.23 GHz, band 31 at +0.25 V 3.53 GHz, overlap 13.4%, Kvco 13.7 to 14.7 %/V), but at slow_hot the fastest band reached only 2.75 GHz and at fast_cold the slowest band came down only to 3.50 GHz. Both runs were hand decks with bands 0 and 31 at -0.25 and +0.25 V.

## Cause
The swing reference is the PTAT current through an rppd resistor and the tail is the same PTAT current, so at a fixed band the frequency follows 1/(R C). The rppd corner alone moves it by 11%, the capacitance corner by 4.4%, the HBT corner by 3.7% and temperature by a further 8% cold. Together the spread is -20% and +57% about typical, while the linear band DAC (44 + code units) spans only 1.7 to 1 in current.

## Fix
The band range must grow to cover the corner spread, with a near-geometric DAC so that the steps stay below 4%. This is the subject of the second cut of the oscillator; until the vco bench meets vco_low_edge and vco_high_edge at slow_hot and fast_cold, those rows stay in signoff/pending.

## Attempt 1 at a wider range
A segmented DAC was tried in a scratch copy (band4 switching half the tail master, band3 shortening the swing resistor, band2 to band0 as linear steps). At typical it spanned 1.53 to 3.64 GHz over the chord ends, but the frequency fell by 11 to 13% at the segment boundaries (codes 7 to 8 and 23 to 24) and rose 19% at 15 to 16, so it broke the 4% step limit, and at slow_hot the operating point failed above band 0. The change was not kept. The run showed that frequency goes roughly as tail current to the power 0.75 and swing to the power -0.37, so the swing is too weak a knob for a segment bit, and that the corner spread itself depends on the code (fast_cold over typical is 1.75 at band 0 but 1.35 at band 31). Covering every corner needs about 2.9 to 1 at typical, band 0 at -0.25 V at or below about 1.37 GHz and band 31 at +0.25 V at or above about 4.0 GHz, which points to a larger current ratio together with a reference whose spread is smaller than 1/(R C).

## Second cut
The band DAC now has six bits on 33 base units (the tail spans 96:33, or 2.9:1), so every step stays near 2.3% of frequency. The load PMOS are 1.5 times wider (12/0.45 um). The swing loop drives the load gates from an OTA that integrates on a 1 pF gate node through PMOS and NMOS output mirrors, so the gate can sit anywhere from about 0.1 V to AVDD - 0.3 V, in place of the first cut's 80 kohm pull-down. The swing reference is the PTAT current plus a third drawn from AVDD through an rppd (doc/notes/vco-supply-drift.md). The steering pair's degeneration is 200 kohm (160 before), which holds the chord below 15 %/V at the low bands.

The vco bench results of this cut are listed in the following table (signoff sim, configuration gendramclock, schematic, benches vco, vco_drift and vco_supply, cell of commit 6170c7e).

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| fmin_ghz (band 0 at cal_lo) | 1.750 | 1.485 | 2.003 |
| fmax_ghz (band 63 at cal_hi) | 4.228 | 3.540 | 4.895 |
| overlap_pct | 11.98 | 10.86 | 13.13 |
| fmax_all_ghz | 4.453 | 3.719 | 4.895ALL |
| step_pct | 2.256 | 2.235 | 2.258 |
| halfspan_pct | 5.945 | 5.348 | 6.559 |
| kvco_min_pct | 12.26 | 11.23 | 13.27 |
| kvco_max_pct | 13.91 | 13.47 | 14.84 |
| drift_pct | 0.306 | not measured | not measured |
| supply_drift_pct | 0.117 | 0.176 | 0.070 |
| bench time | 11.6 min | 15.0 min | 16.1 min |

The chord falls with the band at every corner, from 13.9 to 12.3 %/V at typical and from 13.5 to 11.2 %/V at slow_hot, so kvco_min misses 12 %/V at slow_hot above about band 36. A uniform change of the degeneration cannot fit the 12 to 15 %/V window at every band and corner, because the spread over the bands alone is 12 to 17%. Emitter resistance in the Nx=1 split pair (up to 190 uA a device at band 63) compresses the translinear weight ratio at the high bands and is the first suspect. Over +/- 0.25 V the local gain stays within 2.7% of the chord at every band at typical.

The drift runs at slow_hot (moved to -40 C) and fast_cold (moved to 105 C) now find their operating point and give 1.850% and 5.396%, so the temperature drift misses its row at fast_cold. The notes Operating point of the ring and its divider when cold, Oscillator frequency over temperature and Time of the vco bench give the details.
