# Time step of the settling run

## 1. Seen
While the loop bench was being changed to run its jobs side by side (ci-time.md), one version took the fitted divider's fb rise time from the start probe (220.3 ps, one edge) in place of the transistor run's mean over eleven edges (219.3 ps). Nothing else fed to the settling run changed. The run was `signoff sim signoff/gendramclock.toml loop --corner slow_hot` on the working tree of that change. The settling run moved as follows, against the clean-clone CI run of commit 0b4e212:

| Figure | CI of 0b4e212 | fb rise from the start probe | transistor run's fb rise, corner's own seed |
|---|---|---|---|
| static_phase_ps | 8.05 | not printed: the phase error drifts by 5.53 ps over the final 200 ns, against the 2 ps that the bench allows | 6.64 |
| model_error_pct | 19.21 | 20.01 (limit 20) | 19.59 |
| spur_dbc | -51.40 | -51.32 | -51.30 |

The third column is the same bench again, back on the transistor run's fb rise time. Its transistor run starts from the corner's own clock path seed, so its fb rise time (219.3 ps printed) can differ from CI's only below 0.1 ps. Edge by edge, the phase-error records (lock.csv) of the first two differ by -11.3 to +8.3 ps. The differences come and go without a trend.

## 2. Cause
The settling run's time step. The run was stepped at up to 150 ps (SETTLE_STEP). The same settling deck was rerun by hand with only the step changed, from the run folders named below, and the results are in the following table. "ref period spread" is the standard deviation of the receiver's ref output period over the run after its first 20 edges. The reference source is exactly periodic, so any spread is numerical.

| Corner, run folder | Step | Points | ref period spread | static_phase_ps | Phase error at 0.6 / 1.2 / 1.5 us |
|---|---|---|---|---|---|
| slow_hot, the third run above | 150 ps | 21917 | 2.20 ps | 6.64 | -50.2 / -12.0 / -8.3 ps |
| slow_hot, the same | 150 ps, gear in place of trap | 28530 | 1.11 ps | not printed (drifts 2.12 ps) | -25.1 / -4.0 / +0.6 ps |
| slow_hot, the same | 50 ps | 36882 | 0.37 ps | 0.66 | -21.4 / -3.0 / +1.2 ps |
| typical, CI of 0b4e212 | 150 ps | 23114 | 0.89 ps | 8.31 | -40.5 / -9.7 / -8.2 ps |
| typical, the same | 50 ps | 37078 | 0.82 ps | 0.54 | -23.8 / -1.5 / -0.2 ps |
| fast_cold, CI of 0b4e212 | 150 ps | 24721 | 0.67 ps | 6.73 | -32.2 / -7.4 / -6.0 ps |
| fast_cold, the same | 50 ps | 38749 | 0.85 ps | 1.34 | -23.8 / -0.6 / -0.6 ps |

At 150 ps the loop settled slowly to a 6.6 to 8.3 ps offset. At 50 ps it settles faster and ends at 0.5 to 1.3 ps, which is what the block runs give for the PFD, pump and leakage offset. The 150 ps step thus put a numerical error into the loop itself, and not only into the edge measurement. The earlier explanation, that the static error came from the pump's up and dn balance at the lock control, was wrong.

The model was rerun at slow_hot from the settling deck's own parameters and the loop parameters that the bench printed (by hand, with loop.prediction and loop.model_error_pct). It gave a model_error_pct of 19.58 for the 150 ps record, against 19.59 from the bench, and 11.28 for the 50 ps record.

At slow_hot the 50 ps run took 15% longer than the 150 ps run (405 against 352 s, with three runs side by side).

## 3. Fix
SETTLE_STEP is 50 ps, and so is the settling deck's own maxstep.

With the smaller step, the settling run no longer hangs on the fitted divider's rise time to a tenth of a picosecond. It now takes its fb rise time from the transistor start probe (one edge), so that it can run beside the transistor run (ci-time.md). The loop bench at slow_hot with each source of the rise time is compared in the following table. The first column is the clean-clone CI run of commit 7870464. The second is `signoff sim signoff/gendramclock.toml loop --corner slow_hot` on the working tree of the change, run while that CI's faults ran.

| Figure | transistor run's fb rise (219.3 ps) | start probe's fb rise (220.3 ps) |
|---|---|---|
| static_phase_ps | 0.67 | 0.71 |
| model_error_pct | 11.35 | 11.35 |
| spur_dbc | -50.89 | -50.82 |

## 4. Not run
- A step between 50 and 150 ps.
- The pump's delivered charge per pulse in the settling deck (0.81 to 0.97 of 2 Icp at 150 ps, settling-run-start.md) has not been measured again at 50 ps.
