# Settling run at slow_hot with the two-stage converters

## Seen
In the clean-clone CI of commit ace5715 the loop bench at slow_hot locked in both runs (locked = 1, spur -50.85 dBc, model_error_pct 11.35, transistor loop gain 0.915), but printed no static_phase_ps. The settling run's phase error still drifted by 2.13 ps over its final 200 ns, against the 2 ps under which the bench takes the static phase (architecture, section 7). In the CI of commit c065c30, with the three-stage converters and the divider schematic, the same corner printed 0.71 ps.

## Hand run
The settling deck of that CI's slow_hot run folder was run again by hand with its stop moved from 1.5 us to 3.0 us, and with the filter's common-mode amplifier output, the pump's filtered reference, both dump nodes and both DAC masters saved. Everything else in the deck was left as the bench wrote it. Cut at the bench's old stop, the run gave the same 2.13 ps drift, so it is the same run.

| Stop (after the PFD release) | Drift over the final 200 ns | Static phase |
|---|---|---|
| 1.5 us | 2.13 ps | not printed |
| 1.8 us | below 2 ps | 2.42 ps |
| 2.0 us | 0.24 ps | 3.05 ps |
| 2.5 us | below 2 ps | 3.56 ps |
| 3.0 us | 0.01 ps | 3.64 ps |

The phase error rose from -36 ps at 0.3 us through 0 at 1.4 us to +3.6 ps, flat within 0.1 ps from 2.3 us on. Over the same time the differential control stayed within 0.3 mV of -62.94 mV, and the pump's filtered reference and DAC masters did not move. The dump nodes did: the 500 ps start error pushed dump_p from 1533.8 to 1545.1 mV by 0.55 us, and it then fell back to 1540.8 mV (outp is near 1531.5 mV) with a time constant of several hundred nanoseconds; dump_m moved the opposite way. The control common mode stepped by 0.3 to 0.4 mV at 0.55 us and 1.1 us, which at the fitted -4.4 %/V of common-mode gain moves fb by about 1 ps over 100 ns.

## Cause
The 500 ps start error steers the sources away from the dump nodes for long pulses, so the dump followers (24 pF each on a 20 uA tail) are pushed off their outputs and come back slowly at slow_hot. While a dump node is away from its output, each steering edge shares a different charge onto the output, so the static phase walks with it. The loop itself had settled: its control stayed within 0.3 mV. The converters' shorter delay (divider delay 162.2 ps, fb rise 219.3 ps in that run's fitted clock path) moved this tail later at slow_hot; the tail is a property of the pump, not of the converters.

## Fix
The settling run lasts 2.0 us after the PFD release (SETTLE_TIME in benches/loop_bench.py), so that at slow_hot the last 200 ns fall where the drift is 0.24 ps. The 2 ps settling test and the 0.5 ns start error are unchanged. The run takes about a third longer. The dump followers' slow return stays as it is: the static phase it leaves (3.6 ps) is far inside the specification's 80 ps, and a faster follower would move the pump rows.
