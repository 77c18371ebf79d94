# Settling run at slow_hot with the two-stage converters

## Seen
In the clean-clone CI of commit ace5715 the loop bench at slow_hot locked in both runs (locked = 1, spur -50.85 dBc, model_error_pct 11.35, transistor loop gain 0.915), but printed no static_phase_ps. The settling run's phase error still drifted by 2.13 ps over its final 200 ns, against the 2 ps under which the bench takes the static phase (architecture, section 7). In the CI of commit c065c30, with the three-stage converters and the divider schematic, the same corner printed 0.71 ps.

## Cause
Not found yet. The start probe of that run measured a divider delay of 162.2 ps and an fb rise of 219.3 ps, which the settling run's fitted clock path takes over. The converters now switch about 150 ps sooner, so the fb edge arrives at another point of the PFD's and pump's response, and the loop's slow settling near its zero is the first suspect. No hand run of the settling deck was made.

## Fix
None yet. static_phase_error stands in signoff/pending with this reason. The next step is a hand run of the settling deck at slow_hot to 3 us, to see whether the drift ends within the limit and what sets it.
