# Clean-clone CI over 45 minutes

## 1. Seen
The clean-clone .ci/run took 47.7 minutes on commit 26f6a1b and 54.6 minutes on commit 0b4e212. The issue allows 45. The folder times of the second run (build/signoff/gendramclock, first and last file of each run folder) show where the time went:

| Part | Minutes | What ran |
|---|---|---|
| set-up and pytest | about 1 | |
| spec | 29.3 | eight runs at once from the start: the typical and slow_hot loop benches, and the vco and model benches at each corner. The fast_cold loop bench started only at 9.3 minutes, when the typical vco bench ended, and it ended the spec part after 20 more minutes. |
| faults | 24.6 | each fault two corners at a time. The band DAC slip ran the vco bench at typical and slow_hot (10.7 minutes), then at fast_cold (14.0 minutes). The pump code slip ran the model bench at typical and slow_hot (14.9 and 10.1 minutes), then at fast_cold (11.1 minutes). |

In the fault part, 5 of the 8 cores were busy at first and 2 at the end. In the last 13 minutes of the spec part, only the loop benches and, up to 23.5 minutes, the tspc bench were running.

## 2. Cause
1. Each bench ran its ngspice jobs one after another, as the plan's section 7 asks, so each bench took as long as its CPU time even with cores idle. signoff chooses how many runs go at once, and the project cannot set it.
2. At slow_hot the loop bench's start probe took 4.7 minutes. KLU failed from the clock path seed taken at typical, and the sparse solver then converged (loop-operating-point-merged.md, section 6).

## 3. Fix
1. ngspice.SideBySide (model/gendramclock/ngspice.py) starts a bench's next independent job beside the one still running, at most two at a time. It does so only when the other processes' simulator runs (ngspice, and Icarus's vvp) plus the bench's own leave a core free at that moment. On a full machine a bench runs one job at a time, as before, and every ngspice run keeps one thread. The jobs that may go side by side are:
   - the vco bench's band runs. A band's count window is now 2.5 periods of the band two below, not the band below, so that no window depends on which runs went together.
   - the model bench's pump transfer, pump current, filter, clamp and switch runs, and the two runs of the jitter estimate's impulse sensitivity.
   - the loop bench's transistor run, settling run and block runs for the model. The settling run's fitted divider now takes its fb rise time from the start probe, which the 50 ps step allows (settling-time-step.md).
   - A job that waits for a core looks again every 5 seconds, so it starts once other runs end and not only when its own bench's run ends.
2. Each corner has its own clock path seed (loop-operating-point-merged.md, section 6).

This departs from the plan's section 7, which has a command bench run its jobs one after another. That rule was made so that benches do not take cores that signoff's other runs use. The bench keeps to it whenever those runs hold the cores.

## 4. Runs
Each run below is a single bench at one corner (`signoff sim signoff/gendramclock.toml BENCH --corner CORNER`) on the working tree of this change, with no other bench running except where noted. The figures are against the clean-clone CI of commit 0b4e212.

| Bench and corner | Wall time before (CI of 0b4e212, 8 runs at once) | Wall time now | Figures |
|---|---|---|---|
| vco typical | 9.3 min | 5.9 min, beside the model and loop benches | fmin, fmax, overlap, step and halfspan the same to 0.001; kvco_min_pct 12.257, was 12.28 |
| vco fast_cold | 13.2 min | 7.5 min, beside two other benches | halfspan_pct 6.546, was 6.549; kvco 13.296 to 14.843, was 13.29 to 14.84 |
| model slow_hot | 9.4 min | 6.9 min, beside two other benches | bw_mhz 4.469, was 4.462; the pump and filter figures the same |
| model typical | 13.1 min | 9.5 min, beside two other benches | the same to the printed digits, rj_ps 13.215 |
| loop slow_hot | 23.5 min | 18.0 min, beside two other benches; the start probe took 2.2 minutes on KLU, was 4.7 | locked 1; static_phase_ps 6.64, was 8.05; model_error_pct 19.59, was 19.21; spur_dbc -51.30, was -51.40 (settling-time-step.md) |

The count windows are the one input of the vco bench that changed, so they moved its figures. The model bench's oscillator runs take the same windows, and bw_mhz moved by 0.15%. The loop figures moved within the settling run's numerical spread at its 150 ps step. After these runs the settling run's step went to 50 ps, which adds about 15% to the settling run (settling-time-step.md).

## 5. Result
| Run | Total | spec | faults |
|---|---|---|---|
| clean-clone CI of commit 0b4e212, before | 54.6 min | 29.3 min | 24.6 min |
| clean-clone CI of commit 7870464: SideBySide, own seeds and the 50 ps settling step, with the settling run still after the transistor run | 47.0 min | 32.9 min | 13.6 min |
| clean-clone CI of commit c065c30: the settling run beside the transistor run, and a waiting job looking for a free core every 5 s | 36.3 min | 22.6 min | 13.2 min |
| clean-clone CI of commit 64279ef: c065c30 with only the README, notes, plots and pending reasons changed | 38.7 min | 25.5 min | 12.7 min |

In the run of c065c30 signoff again started the fast_cold loop bench only when a slot freed, this time at 8.1 minutes, after the model bench at slow_hot. That loop bench took 13.2 minutes with its settling run beside its transistor run. In the fault runs the vco bench took 5.2 to 6.4 minutes a corner, and the model bench 6.4 to 8.6.

The run of 64279ef gave every figure of the run of c065c30 to the printed digits. It took longer because its fast_cold loop bench started at 10.7 minutes, and the fast_cold tspc bench, started at 16.7 minutes, ended the spec part at 25.5 minutes, 30 s after that loop bench.
