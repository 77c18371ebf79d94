# Static phase error of the settling run

## Seen
The settling run at typical settled at +29 to +30 ps of static phase error, against 0.2 to 0.4 ps of PFD and pump offset and 0.2 ps of leakage in the block runs. Run to 3 us, the error fell from +500 ps to -18 ps at 0.2 us, rose to +29 ps by 1.0 us and then stayed within +28.5 to +31.2 ps up to 3 us. At lock the up pulse was 4 to 5 ps shorter than the dn pulse, so the PFD itself saw fb 4 to 5 ps early while fb crossed DVDD/2 30 ps after ref.

With the fb edge fitted (below), the same run ended at -7.5 ps but still drifted by 4.6 ps over its last 200 ns, so no static error could be quoted at 1.2 us. Over the run the control common mode rose from 1.552 to 1.558 V, and the slow rise of the phase error followed it.

With the common mode preset at its own level as well, the second-cut oscillator's settling run at typical still drifted by 12.6 ps over its last 200 ns at 1.2 us. Run to 2 us, the error held near -27 ps from 0.6 to 1.0 us while the fitted sampled model decayed to -8 ps, rose to -8.5 ps by 1.3 us and then stayed at -7.7 ps within 0.1 ps up to 2 us. The pump's filtered reference did not move, and the output of the filter's common-mode amplifier moved by 13 mV over the run and turned during the last rise.

## Cause
Two bench effects, neither of them in the transistor loop:
1. The fitted divider drove fb with a 43 ps edge (10 to 90%), while the receiver drives ref with a 139 ps edge and the transistor TSPC drives fb with a 151 ps edge. The PFD's delay grows with its input's transition time, and its ref to up delay measured 429 ps against 393 ps from fb to dn. That 35 ps made the 29 ps figure.
2. The control nodes were preset about vcm_ref (1.550 V), while the filter's common-mode loop holds them at 1.557 V in the whole deck's operating point. The common mode then walked to its own level over about a microsecond, and because the pump's up and dn currents follow the output common mode, the net charge a cycle and so the phase error moved with it. This is the slow rise from -20 ps.

## Fix
The bench measures the fb edge of the transistor run (10 to 90%, mean over its edges) and gives it to the fitted divider (div_tr), and it presets both runs about the common mode of the whole deck's operating point, with the fitted oscillator's cm0 at the same level. The remaining static error is what the PFD, pump, bleed and filter leave, which is the figure the row asks for. The settling run lasts 1.5 us, because the last slow step ends near 1.3 us at typical. Its source is not proven, and the common-mode amplifier of the filter is the suspect. The bench quotes no static error while the drift over the final 200 ns is 2 ps or more.

## Later
The drift of 12.6 to 15.7 ps over the final 200 ns came from the start state and not from the filter's common-mode amplifier alone. The preset did not reach the filter, and the pump's reference low-pass and dump followers were still settling when the loop was closed (Start of the settling run). With the settled start the run at typical holds its error within 0.1 ps over the final 200 ns.

The settling run was lengthened to 2.0 us when the dump followers' slow return left a 2.13 ps drift at slow_hot (Settling run at slow_hot with the two-stage converters, doc/notes/settling-drift-slow-hot.md).
