# Oscillator coverage over corners

## Seen
The first oscillator met every tuning target at typical (band 0 at -0.25 V 2.23 GHz, band 31 at +0.25 V 3.53 GHz, overlap 13.4%, Kvco 13.7 to 14.7 %/V), but at slow_hot the fastest band reached only 2.75 GHz and at fast_cold the slowest band came down only to 3.50 GHz. Both runs were hand decks with bands 0 and 31 at -0.25 and +0.25 V.

## Cause
The swing reference is the PTAT current through an rppd resistor and the tail is the same PTAT current, so at a fixed band the frequency follows 1/(R C). The rppd corner alone moves it by 11%, the capacitance corner by 4.4%, the HBT corner by 3.7% and temperature by a further 8% cold. Together the spread is -20% and +57% about typical, while the linear band DAC (44 + code units) spans only 1.7 to 1 in current.

## Fix
The band range must grow to cover the corner spread, with a near-geometric DAC so that the steps stay below 4%. This is the subject of the second cut of the oscillator; until the vco bench meets vco_low_edge and vco_high_edge at slow_hot and fast_cold, those rows stay in signoff/pending.

## Attempt 1 at a wider range
A segmented DAC was tried in a scratch copy (band4 switching half the tail master, band3 shortening the swing resistor, band2 to band0 as linear steps). At typical it spanned 1.53 to 3.64 GHz over the chord ends, but the frequency fell by 11 to 13% at the segment boundaries (codes 7 to 8 and 23 to 24) and rose 19% at 15 to 16, so it broke the 4% step limit, and at slow_hot the operating point failed above band 0. The change was not kept. The run showed that frequency goes roughly as tail current to the power 0.75 and swing to the power -0.37, so the swing is too weak a knob for a segment bit, and that the corner spread itself depends on the code (fast_cold over typical is 1.75 at band 0 but 1.35 at band 31). Covering every corner needs about 2.9 to 1 at typical, band 0 at -0.25 V at or below about 1.37 GHz and band 31 at +0.25 V at or above about 4.0 GHz, which points to a larger current ratio together with a reference whose spread is smaller than 1/(R C).
