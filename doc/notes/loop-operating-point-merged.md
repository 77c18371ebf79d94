# Whole-deck operating point with the repaired pump, filter and oscillator

## Seen
After the repaired chargepump, loopfilter and pfd and the oscillator with its swing reference blended from an AVDD share were merged, the whole transistor deck's operating point at typical failed. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, naming the bias core's unit npn (xbias.xq_c1). The attempts are listed in the following table.

| Attempt | Result |
|---|---|
| Sparse solver, the deck's seven bias hints | failed after 5 minutes |
| Sparse solver, every bias node from the last converged whole-deck solution (same bias_ptat) | failed after 5 minutes |
| KLU, the same hints | failed after 32 s, with a singular matrix reported at the oscillator's xvco.rtd in the first steps |
| Sparse solver, seven bias hints, the oscillator as in the last converged run with the repaired pump, filter and PFD | failed after 4.3 minutes |

## Cause
Not found. The deck converged with the earlier pump, filter and PFD and fails with the repaired ones whichever oscillator it holds, so the change lies in those three cells or in how they load the bias core. xvco.rtd has a DC path (an npn emitter and an rppd to avss), so the singular matrix comes from the first Newton steps and not from a floating net. The same bias core failed the first cut's operating point (bias-operating-point.md).

## Fix
None yet. The loop bench stops at its operating point on this tree, so it prints no figure at any corner. The figures in the last complete run at typical come from the tree before these cells were merged. A start from a supply ramp of the whole deck, as the bias bench does for the core alone, is the next attempt.
