# Model bench time at typical

## Seen
The model bench is meant to finish within 15 minutes a corner on one thread, because the planted pump fault reruns it at every corner. At typical it timed out at 15 minutes twice (`signoff sim signoff/gendramclock.toml model --corner typical`, commits ad573e1 and df74ff3), both times inside the jitter estimate.

## Cause
The steps of the second timed-out run took the following wall-clock times on one thread while the other benches of the project ran beside it.

| Step | Time |
|---|---|
| Oscillator: calibration probes, table bands and common-mode gain (12 ngspice runs) | 3.3 min |
| Pump currents at every code | 0.1 min |
| PFD-plus-pump transfer, four codes | 8.3 min |
| Filter fit, clamps and switch release | 2.2 min |
| Logic cold start at three ratios | 0.8 min |
| Jitter estimate (typical only) | about 7 min, from a stand-alone run of the same estimate |

A transfer run took about 2 minutes after the pump gained its feedthrough dummies and wire loads, against 27 s before.

## Fix
The transfer now runs at the three codes that its row names (0, 21 and 31) and not also at the trimmed code. The loop takes its gain ratio from the nearest of them, because the charge per unit of pump current agreed within 0.2% between codes 19 and 21 at typical. The search probes run at zero control only. This brings slow_hot and fast_cold near 12 minutes, but typical still needs about 19 minutes with the jitter estimate, so the bench's time-out is 25 minutes. The 15-minute aim is not met at typical.
