# Operating point of the bias and pump noise deck

## Seen
At typical the model bench printed no rj_ps, because the jitter estimate stopped at the operating point of its bias and pump noise deck (noise_sources). Direct Newton, dynamic and true gmin stepping, source stepping and the transient operating point all failed, with NaN on every node and trouble reported at the core's unit npn (xbias.xq_c1). A hand run of the same deck with the plain typical kit header failed the same way on commit f27d03a, so `make phase-noise` would also have stopped there.

## Cause
The deck gave the core a .nodeset taken from a typical operating point of the loop bench, and no hint to the pump. The hints still match the core's own solution within 3 mV (vbn 0.7452 V and vbp 1.4243 V at the end of a supply ramp), so they are not wrong in themselves. The deck last converged on commit 63be0f3, and since then only the pump has changed (longer PFD reset, feedthrough dummies and wire loads, commit 1a51228). The pump's self-biased dump followers and reference filter are then the likely place where continuation from the hints loses the core, but this was not separated further.

## Fix
The deck now starts from the bias's own solution. A first run ramps AVDD and DVDD from zero in 1 us from uic and runs to 12 us, with the same supply sources carrying their DC value for the later analyses. Every node voltage at the ramp's end, less the compact models' internal nodes, is given to the noise run as a .nodeset, and the operating point then converges at once. The hints taken at typical are gone. The run takes about 20 s at typical. At typical the bias share came out at 0.70 ps and the pump share at 0.08 ps, close to the 0.68 and 0.08 ps of the last complete estimate.
