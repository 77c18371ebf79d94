# Operating point of the bias core with its loads

## Seen
bias_ptat converges alone, and the oscillator with an ideal reference sink converges alone, but together ngspice's direct Newton, gmin stepping, source stepping and its transient operating point all fail, each time reporting trouble at the unit npn of the delta-Vbe core (xbias.xq_c1). The whole loop deck fails the same way. Switching off self-heating on that device, a 5 Mohm start-up leak, gear integration, KLU and tighter tolerances did not help.

## Cause
Not found. The core, the pump's dump followers and the filter's clamp reference are each self-biased loops with weak start-up legs, and continuation from a cold start loses the core. At slow_hot and fast_cold the oscillator alone, fed by a bench reference current, fails the same way at some bands and controls, then reporting the band DAC's tail master (xvco.xq_m). Both devices named are diode-connected npn13G2 fed only by a PMOS mirror, which is where the next attempt should look.

## Fix
The benches give the core's nodes a .nodeset taken from its typical operating point and put a 1 Gohm shunt on every node (`.option rshunt=1e9`, 1 nA at 1 V, below junction leakage). With both, the whole transistor loop converges at typical. The settling run starts from the whole deck's operating point, and the oscillator tuning points are fed by a bench current equal to the core's VT ln(10) / R with the corner's rppd, because the core with the ring still fails at some bands. A start-up that converges without hints is open work on bias_ptat.
