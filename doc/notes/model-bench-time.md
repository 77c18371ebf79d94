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

## Second pass
The clean-clone CI run of commit 428e2c5 took 51 minutes against 45, because the planted pump fault reruns the model bench at every corner after the specification runs. Three changes take time out of the bench without dropping any measured point or moving any figure.

- The jitter estimate takes its calibration from the model bench's own oscillator runs, where it used to run its own probes of the same bands.
- The common-mode gain is run at the lock band only, since the parameter set carries that band's gain alone. The other picks and the end bands are run, nearest first, only when the lock band gives none.
- The ring noise at bias points runs as one deck a ring node (12 opened cells each) in place of one deck of 36 cells, because every noise analysis solves its whole deck's operating point again. This part fell from 78 s to 15 s at typical with identical spectra.

The step times of the runs after these changes are listed in the following table, in wall-clock minutes on one thread while the loop and oscillator benches of other branches ran beside them (`signoff sim signoff/gendramclock.toml model` at each corner on commit 0e1904e, typical with the ring noise split of the following commit).

| Step | typical | slow_hot | fast_cold |
|---|---|---|---|
| Bias ramp and oscillator runs | 2.1 | 2.3 | 3.7 |
| Pump currents, held currents and transfer at codes 0, 21 and 31 | 6.1 | 6.2 | 6.7 |
| Filter fit, clamps and switch release | 0.1 | 0.2 | 0.2 |
| Trimmed loops and logic cold start at three ratios | 0.8 | 0.8 | 0.8 |
| Jitter estimate | 4.9 | | |
| Total | 14.1 | 9.5 | 11.3 |

The held pump currents were then split into an up run and a dn run a code (doc/notes/pump-current-swap.md), which adds about 25 s at each corner. With that split the bench took 14.0 minutes at typical under the planted pump code slip (commit 84f7bd8) and 13.7 minutes without it (commit ef7a63a).

The transfer runs now take more than half of the time at the extremes. A 50 ps step limit in place of 20 ps halved a transfer run but moved the code 21 chord from 0.969 to 0.921 of 2 Icp, and leaving out the 10 ps and 700 ps offsets moved it to 0.963, because each cycle starts from the state that the previous one left. Both were rejected. The run times vary by about 25% with the load that the other benches put on the machine, so the bench's time-out stays at 25 minutes.
