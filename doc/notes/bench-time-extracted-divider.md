# Bench time with the extracted divider

## Seen
The clean-clone CI of commit bc75c6b ended its spec runs with three benches stopped by their time-outs: vco at fast_cold after 25 minutes (band 57 of 64), model at typical after 25 minutes (in its jitter estimate) and loop at slow_hot after 30 minutes. The vco bench at typical took 22 minutes, against 9.3 in the clean-clone CI of commit c065c30. Every other bench gave its figures.

## Cause
Each band point of the vco bench now carries the extracted div2_quad with its 56 devices and their wiring capacitance, the vco's four output followers a side and, in the loop, the larger converters. A band point at typical run by hand, alone on the machine, took 20.6 s against 15.9 s with the divider schematic and the output stage of commit ae76022 (the same deck, benches/vco.sp, from the CI run folder of band 10). That is 30% more, and the rest of the slowdown came from the runs' competing for cores: the 20 mismatch samples of the divider bench and the quad sweeps of div2_quad.toml now start at the same time as the long benches, so no core was free for a bench's second job.

## Fix
The time-outs of vco and model are 45 minutes and that of loop 50 minutes, and vco_dividers, which now runs the quad sweep too, has 25. This keeps every figure, but the benches no longer keep the plan's 15 and 25 minutes a corner, and CI takes longer than the 45 minutes aimed at. The pending row bench_time stands until the benches are shortened.

## Later
The settling run was lengthened from 1.5 to 2.0 us (doc/notes/settling-drift-slow-hot.md). In the clean-clone CI of commit 995f730, which ran while two other jobs kept about four more cores busy (an OpenROAD flow and supply-noise runs), the loop bench took 40.7, 46.0 and 37.9 minutes at typical, slow_hot and fast_cold, from each run folder's first and last file, and the vco bench 23.4, 24.7 and 32.2 minutes. The loop at slow_hot came within 4 minutes of its 50-minute time-out, so that time-out is now 70 minutes. The whole run took 80.9 minutes, of which 56.6 went to the spec benches and 21.8 to the planted faults.

The next clean-clone CI, of commit f460f08, ran with the flow bench in it and beside a release run of div2_quad and two supply-noise runs. Its tspc bench at typical had not finished after its 15-minute time-out, against 12.3 minutes in the run of 995f730, so that run ended with an error on tspc_self_correction and was stopped before its planted faults. The tspc time-out is now 30 minutes. Neither the tspc bench nor tspc_div678 changed between the two commits.

The release check of commit 771d864 (`signoff run signoff/gendramclock.toml --release` on a clean clone, 2026-12-22) ran beside two crossing runs of the pumpfilter bench and took 91.9 minutes, 70.2 of them in the spec benches and 21.7 in the planted faults. Its bench times, from each run folder's first and last file, are given in the following table.

| Bench | typical | slow_hot | fast_cold |
|---|---|---|---|
| vco | 29.7 min | 31.3 min | 37.8 min |
| model | 35.0 min | 26.5 min | 27.5 min |
| loop | 47.8 min | 51.4 min | 43.6 min |
| tspc | 13.6 min | 12.6 min | 12.0 min |
| vco_dividers | 10.6 min | 10.4 min | 11.6 min |

The loop benches at typical and slow_hot and all three vco and model benches started together, so every bench ran its second job only when another had ended. The model bench at typical came within 10 minutes of its time-out.
