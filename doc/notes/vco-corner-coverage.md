# Oscillator coverage over corners

## Seen
The first oscillator met every tuning target at typical (band 0 at -0.25 V 2.23 GHz, band 31 at +0.25 V 3.53 GHz, overlap 13.4%, Kvco 13.7 to 14.7 %/V), but at slow_hot the fastest band reached only 2.75 GHz and at fast_cold the slowest band came down only to 3.50 GHz. Both runs were hand decks with bands 0 and 31 at -0.25 and +0.25 V.

## Cause
The swing reference is the PTAT current through an rppd resistor and the tail is the same PTAT current, so at a fixed band the frequency follows 1/(R C). The rppd corner alone moves it by 11%, the capacitance corner by 4.4%, the HBT corner by 3.7% and temperature by a further 8% cold. Together the spread is -20% and +57% about typical, while the linear band DAC (44 + code units) spans only 1.7 to 1 in current.

## Fix
The band range must grow to cover the corner spread, with a near-geometric DAC so that the steps stay below 4%. This is the subject of the second cut of the oscillator; until the vco bench meets vco_low_edge and vco_high_edge at slow_hot and fast_cold, those rows stay in signoff/pending.
