# cml2cmos bandwidth and duty

## Seen
The first converter (200 uA, 400 mV swing, 1u/2u inverters) failed at 3.0 GHz at typical and 2.3 GHz at slow_hot, and its duty at 1.6 to 2.3 GHz was 51.5 to 52%.

## Cause
The self-biased inverter had only about 350 mV at its gate and too little gain-bandwidth, and the output driver's NMOS was weak against its PMOS.

## Fix
The input stage now gives 600 mV single-ended (240 uA into 2.5 kohm), the first two inverters are 1.5u/3u, and the output NMOS is 2.5u. The converter works to 3.4 GHz at typical and 2.7 GHz at slow_hot, with 50.3% duty at 1.6 GHz.

## In the divider chain
The divider chain deck drives the converters from div2_quad and div2 with their pll_analog loads, and asks each output period to reach within 10% of both rails. The converters on I and Q pass with the ring at 6.0 GHz at typical, 6.5 GHz at fast_cold and 4.6 GHz at slow_hot. At slow_hot and 5.0 GHz (2.5 GHz at the converter) they still switch once a cycle but peak at 1.02 to 1.05 V of 1.14 V, which fails. The oscillator at slow_hot sits near 0.8 of typical against 1.22 at fast_cold, so its highest frequency there should lie near 3.9 GHz, inside the converter's range. That figure is scaled from the fast_cold estimate of about 6 GHz and stands until the vco bench prints fmax_all_ghz at slow_hot. The converters on VCO/4 pass at every point tried.

The three-stage converter described here was replaced by a two-stage one for I/Q matching (doc/notes/cml2cmos-iq-accuracy.md). Its speed at the top band with clamped control was checked again by vco_dividers at the three corners (divider_failures 0 at 4.532, 3.796 and 5.241 GHz, signoff sim on commit 387f96f).
