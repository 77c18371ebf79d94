# Start of the settling run

## 1. Seen
The loop bench at typical (band 37, pump code 18) gave model_error_pct = 62.7 and printed no static phase error, because the settling run drifted by 15.7 ps over its last 200 ns. Edge by edge, the settling run fell to -1140 ps at 0.3 us while the model from the same start reached -56 ps. The model had been given a starting frequency error of +0.774%, although the settling run's control was set for zero error at the target.

In the same run the differential control read -0.002 V at the first reference edge against a preset of -0.062 V, and the control common mode fell from 1.560 V to 1.510 V within 20 ns of the first pump pulse. It then recovered by about 10 mV/us to the end of the run. The transistor run of the same bench showed both effects (control -0.0003 V against -0.013 V, common mode from 1.560 to 1.491 V).

## 2. Cause
Two faults in the start state, both in the bench and not in the loop.

1. The preset never reached the filter. cap_cmim places its capacitor behind a 55 mohm resistor on an internal node (xc_2p.1, xc_1pa.1 and so on), and the start state gave those nodes the ramp's level of 1.557 to 1.560 V. They hold the charge, so outp and outm jumped back to the ramp's level within 10 ps of the start, and vctrl_p and vctrl_m (top-level nets, also left at the ramp's level) did the same. The oscillator therefore started 0.77% fast, and the starting frequency error was read correctly from the fitted ring but came from the wrong control.
2. The ramp ends before the pump and filter settle. At 6.5 us the pump's reference low-pass (380 kohm and 6 pF, 2.3 us) was still moving (ref_filt 1.715 V at 6.0 us, 1.695 V at 6.5 us, 1.608 V when settled), the dump followers had slewed only to 1.035 V against outputs at 1.56 V, and the filter's common-mode amplifier output was rising by 75 mV/us. At the first pump pulses each source and sink drain swung by 0.5 V between its dump node and its output, and that charge pulled the common mode down by 50 mV. With the oscillator's common-mode gain of -5.39 %/V this is a 0.27% frequency error that the differential loop model does not carry, and the common-mode loop's slow recovery (natural frequency near 200 kHz) moved the static phase for microseconds.

## 3. Fix
The settling run now starts in two steps, both in settling_run.

1. From the ramp's end state, the settling deck is held for 15 us with the PFD and divider in reset and the reference held low, with 20 ns steps (about 10 s of CPU time). The bench stops if the control common mode or the pump reference still moves by more than 1 mV over the last fifth of that run.
2. The end state of that run becomes the start, with every node of each filter side set to the control preset about the settled common mode, and the fitted oscillator's cm0 at that common mode. The bench stops if the control at the PFD release differs from the preset by more than 2 mV.

The same two faults were found in the transistor run and mended in the ramp and the start state (Start state of the loop runs after the supply ramp). The ramp now asserts bypass with pre, so the pump's bias settles by 2 us, and the start state sets the inner node of every cap_cmim of the filter to the preset. The settle run is kept for the settling run, because the filter's common-mode loop is released only 0.5 us before the ramp ends, and because it checks that the start is steady.

## 4. Runs
Each hand run was made at typical in the worktree's build folder, on the deck that the bench wrote (band 37, pump code 18, settling control -0.0616 V), one thread. The model parameters were those of the bench run (Icp 194.3 uA, pump gain 0.967, Kvco 418.9 MHz/V, Rz 3600 ohm, C1 100.2 pF, C2 2.85 pF). The runs are listed in the following table.

| Run | Change from the bench's settling deck | Start error | Fitted gain | model_error_pct | Final 200 ns |
|---|---|---|---|---|---|
| Bench run before the change | none | +0.774% | 0.373 | 62.7 | drift 15.7 ps |
| Hand run r2 | preset on every filter node including the cap_cmim plates | -0.011% | 0.594 | 45.9 | not measured |
| Hand run s1 | 30 us with the PFD in reset, preset as r2 | | | | common mode settled at 1.5571 V by 10 us, pump reference at 1.608 V by 12 us |
| Hand run r3 | start from the end of s1, preset about its common mode | +0.0002% | 0.910 | 9.0 | -8.74 ps mean, drift 0.10 ps |

The whole bench was then run through signoff sim at typical on commit 76fb4c8 (27 minutes of wall time on a shared machine, of which the settle run took about 10 s). It gave static_phase_ps = 8.49 and model_error_pct = 9.92, with a fitted gain of 0.90, a remaining difference of 2.0% and a drift of 0.1 ps over the final 200 ns. The transistor run was unchanged (locked = 0, loop_gain_transistor = 0.724).

After the merge of the ramp with bypass, the bench was run at typical and at slow_hot on commit fe23c9d. At typical (23 minutes of wall time) it gave static_phase_ps = 8.31, model_error_pct = 9.22, locked = 1 and loop_gain_transistor = 0.918. The slow_hot run (30 minutes of wall time, band 55, pump code 21) gave static_phase_ps = 8.05, model_error_pct = 19.21 with a fitted gain of 0.805 and a remaining difference of 3.0%, locked = 1 and loop_gain_transistor = 0.914.

In r2 the common mode still fell by 50 mV at the first pulses, and the measured error reached -387 ps against the model's -54 ps. In r3 the common mode stayed within 1.554 to 1.567 V, the ripple of each pulse on C2 included, and the measured trajectory stayed within 2.2% of the start error of the fitted model over 60 edges.

## 5. Remaining differences
The fitted gain of 0.91 at typical and 0.805 at slow_hot is the largest part of model_error_pct, and at slow_hot it leaves less than 1% of margin. At typical it matches the charge that the pump delivers in the loop. Reading the differential charge on C1 and C2 across each of the first eight pulses of r3 gives 0.97 of 2 Icp at 519 ps, 0.90 near 300 ps and 0.81 to 0.84 at 120 to 160 ps. The pump transfer bench gives 0.97 at 1 ns and 1.03 at 100 ps at the same code, with an ideal iztc, the filter at vcm_ref and no differential control. A settle run with a 0 V probe in the pump's reference line read 20.29 uA in the loop, the same as the bench's iztc, so the reference is not the cause. Whether the output common mode, the differential control or the filter's common-mode loop moves the loop's charge was not run.

The settled phase error of -8.7 ps lies well above the pump transfer's zero-charge offset of -0.26 ps. The loop sits at -0.062 V of differential control, where the two outputs are 62 mV apart, while the pump transfer is measured at zero differential control. Hand run r4 repeated r3 with the fitted oscillator's f0 at the target, so that the loop locks at zero differential control, and the preset at zero as well. It settled at +0.79 ps with a drift of 0.13 ps over its final 200 ns. The static error therefore comes from the pump's balance at the lock control, and it will grow with the control that a band leaves at lock.
