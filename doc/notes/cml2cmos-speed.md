# cml2cmos bandwidth and duty

## Seen
The first converter (200 uA, 400 mV swing, 1u/2u inverters) failed at 3.0 GHz at typical and 2.3 GHz at slow_hot, and its duty at 1.6 to 2.3 GHz was 51.5 to 52%.

## Cause
The self-biased inverter had only about 350 mV at its gate and too little gain-bandwidth, and the output driver's NMOS was weak against its PMOS.

## Fix
The input stage now gives 600 mV single-ended (240 uA into 2.5 kohm), the first two inverters are 1.5u/3u, and the output NMOS is 2.5u. The converter works to 3.4 GHz at typical and 2.7 GHz at slow_hot, with 50.3% duty at 1.6 GHz.
