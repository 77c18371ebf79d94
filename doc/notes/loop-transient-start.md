# Transient start of the whole deck with the second-cut oscillator

## Seen
With the second-cut oscillator the whole transistor deck found its operating point at typical with the control free, but its transients from an .ic preset failed to start: dynamic gmin stepping, true gmin stepping and source stepping failed, then "Transient op failed, timestep too small". The HBT model reported a NaN in its temperature limiting at the first iteration, and the bias core's unit npn (xbias.xq_c1) was named. The attempts are listed in the following table.

| Attempt | Result |
|---|---|
| Sparse solver, bias hints only, control 23 mV either side of the common mode | failed after 87 s |
| Sparse solver, the deck's own operating point as .nodeset | failed |
| KLU, own operating point as .nodeset, control at the probes' preset (-0.047 V) | converged, twice |
| KLU, the same, control corrected to the whole deck's ring (-0.081 V) | failed |
| KLU for the operating point itself | failed |
| Operating point with the control held by bench sources at the preset, sparse | no solution after 4.5 minutes |

## Cause
Not found. The device named is the bias core's unit npn, which the first cut's operating point also lost (bias-operating-point.md). The failures depend on the solver and on the control preset, and not on how close the starting guess is.

## Fix
The transistor runs start at the control that the probes predict, with their transients on KLU from the whole deck's own operating point (found with the control free on the sparse solver). The frequency error that the whole deck shows there (+0.45% at typical) is measured and given to the model. Only the settling run, whose deck converges from either preset, starts at the control corrected to the whole deck's ring. A start that converges from any preset is open work on the bias core and the swing OTA.
