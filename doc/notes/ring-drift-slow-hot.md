# Oscillator drift at slow_hot after the second cut

## Seen
vco_drift at slow_hot gave 3.70% at band 43 (3.188 GHz at 105 C, 3.070 GHz at -40 C, cold slower), against 2% (commit eefa816, /work/runs/ring/a4_drift_slow_hot). The first cut gives 1.85% there. With attempt 5 the bench at fast_cold gave 3.75%, also hot faster (/work/runs/ring/a5_vco_drift_fast_cold).

## Cause
Not the band DAC. Hand operating points of the same two decks (/work/runs/ring/hand, op_drift_reference.sp and op_drift_temperature.sp) give a tail degeneration voltage of 0.213 V at 105 C and 0.131 V at -40 C, a ratio of 0.614, which is the PTAT reference's own ratio, and the DAC's bit 5 still has 0.37 V across its mirror when cold. The tail line helpers remove the base-current term of DR-31, which made the ring slower when cold, so the remaining slope comes from the ring itself. The 24 fF cap_cmim on each three-unit node is flat over temperature where the junction and wire capacitance it stands in for is not, so the swing reference's AVDD share (xr_sup, 11 uA of 31 uA) overcompensates and the ring runs faster when hot.

## Fix
The AVDD share was cut with the swing held at 0.3 V (xr_sw retuned with it). The drift and supply benches gave the figures in the following table (signoff sim, schematic, run folders under /work/runs/ring named by attempt, bench and corner).

| Attempt | AVDD share | vco_drift slow_hot | vco_drift fast_cold | vco_drift typical | vco_supply worst corner |
|---|---|---|---|---|---|
| 5 | 11 uA, 207 kohm | not run (3.70% with attempt 4) | 3.754% | 0.482% | 0.208% (slow_hot) |
| 7 | 7 uA, 321 kohm | 2.769% | 2.928% | not run | not run |
| 8 | 3 uA, 733 kohm | 0.437% | 0.067% | 1.343% | 0.639% (fast_cold) |
| 9 | 5 uA, 440 kohm | 1.361% | 1.590% | 0.575% (attempt 10) | 0.382% (fast_cold) |

Attempt 8 nulls the temperature slope but loses the supply compensation at fast_cold, so attempt 9 keeps 5 uA, a fifth of the swing. Attempt 10 differs from it only in the steering degeneration, which carries no current at the benches' zero control, and gave 0.185% over supply at slow_hot and 0.241% at typical.
