# Edge-time noise in the settling run at slow_hot

## Seen
While the loop bench was being changed to run its jobs side by side (ci-time.md), one version took the fitted divider's fb rise time from the start probe (220.3 ps, one edge) in place of the transistor run's mean over eleven edges (219.3 ps). Nothing else fed to the settling run changed. The run was `signoff sim signoff/gendramclock.toml loop --corner slow_hot` on the working tree of that change. The settling run moved as follows, against the clean-clone CI run of commit 0b4e212:

| Figure | CI of 0b4e212 | fb rise from the start probe |
|---|---|---|
| static_phase_ps | 8.05 | not printed: the phase error drifts by 5.53 ps over the final 200 ns, against the 2 ps that the bench allows |
| model_error_pct | 19.21 | 20.01 (limit 20) |
| spur_dbc | -51.40 | -51.32 |

Edge by edge, the two phase-error records (lock.csv) differ by -11.3 to +8.3 ps. The differences come and go without a trend: for example -11.3 ps at 0.56 us and +0.3 ps at 0.61 us. Both records show steps of 3 to 5 ps in the phase error, with matching steps of about 1.5 mV in the control, near 1.26, 1.35 and 1.46 us.

## Cause
Not found. A 1 ps change in the fitted divider's rise time cannot move the loop by 11 ps, so the spread is numerical and not the loop's own response. The settling run steps at up to 150 ps (SETTLE_STEP). The fitted divider's fb edge sets no breakpoint, so each fb crossing is interpolated between steps on a 220 ps edge. That is the likeliest source, but no run has tested it yet.

## What was done
The bench keeps the transistor run's fb rise time, the mean over eleven edges, which estimates the divider better than the start probe's one edge. The settling run therefore waits for the transistor run, as before.

The same bench at slow_hot was then run again with that change (same command). Its transistor run now starts from the corner's own clock path seed (loop-operating-point-merged.md, section 6). The printed fb rise time was again 219.3 ps, so the two runs can differ only below 0.1 ps. The figures were static_phase_ps 6.64, model_error_pct 19.59 and spur_dbc -51.30, against 8.05, 19.21 and -51.40 in CI. A change below a tenth of a picosecond thus moves the static phase by 1.4 ps and model_error_pct by 0.4 points.

## Left open
At slow_hot, model_error_pct (19.21 to 20.01 in these three runs, against 20) and the static-phase drift check (2 ps) both sit within this numerical spread. A run with a smaller step, or a phase measured from the fitted oscillator's phase node rather than from interpolated fb crossings, would tell whether the spread is numerical. Neither has been run.
