# Operating point of the bias core with its loads

## Seen
bias_ptat converges alone, and the oscillator with an ideal reference sink converges alone, but together ngspice's direct Newton, gmin stepping, source stepping and its transient operating point all fail, each time reporting trouble at the unit npn of the delta-Vbe core (xbias.xq_c1). The whole loop deck fails the same way. Switching off self-heating on that device, a 5 Mohm start-up leak, gear integration, KLU and tighter tolerances did not help.

## Cause
Not found. The core, the pump's dump followers and the filter's clamp reference are each self-biased loops with weak start-up legs, and continuation from a cold start loses the core. At slow_hot and fast_cold the oscillator alone, fed by a bench reference current, fails the same way at some bands and controls, then reporting the band DAC's tail master (xvco.xq_m). Both devices named are diode-connected npn13G2 fed only by a PMOS mirror, which is where the next attempt should look.

## Fix
The benches give the core's nodes a .nodeset taken from its typical operating point and put a 1 Gohm shunt on every node (`.option rshunt=1e9`, 1 nA at 1 V, below junction leakage). With both, the whole transistor loop converges at typical. The settling run starts from the whole deck's operating point, and the oscillator tuning points are fed by a bench current equal to the core's VT ln(10) / R with the corner's rppd, because the core with the ring still fails at some bands. A start-up that converges without hints is open work on bias_ptat.

## Second cut
The core now starts without help at every corner. The bias bench (benches/bias.sp) ramps AVDD from zero in 1 us with en high, from uic, with no .nodeset and no shunt, and every PTAT sink comes within 2% of its final current 0.20 us (typical), 0.34 us (slow_hot) and 0.17 us (fast_cold) after AVDD reaches 90%. With a 10 ns step limit the same ramp stopped at slow_hot in a buffer of the reference ladder (xbias.xbuf_hi.xq_fb, time step too small), so the bench limits the step to 2 ns.

The vco bench no longer uses the estimate VT ln(10) / R. It runs the same ramp at its corner, and again at the temperature or supply that a drift run moves to, and feeds the ring's two reference inputs with the iptat7 current at the ramp's end. The currents are listed in the following table.

| Corner | iptat7 from the ramp | VT ln(10) / R estimate |
|---|---|---|
| typical | 20.10 uA | 20.00 uA |
| slow_hot | 22.82 uA | 22.91 uA |
| fast_cold | 17.39 uA | 17.26 uA |

A bench current still stands in for the core in the vco bench, because the reference low-pass (10 pF charged by the reference current) would need about a microsecond of ring transient for every band. The ring's own operating point at fast_cold is in doc/notes/vco-operating-point-cold.md.
