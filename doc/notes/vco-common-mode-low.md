# Oscillator common-mode gain below 1.55 V

## Seen
The model bench measures the oscillator's common-mode gain by moving the control common mode 0.1 V either side of 1.55 V at zero differential control. At typical, band 0 does not run with the common mode at 1.45 V or at 1.50 V. The seeding run of the ring's operating point stops with "Transient op failed, timestep too small" and every solver of benches/oscillator.py fails after it (model bench at typical, commits df74ff3 and a5bde2f). Bands 15, 26, 37 and 63 run at 1.45 and 1.65 V. At fast_cold no band runs with the common mode moved either way by 0.05 or 0.1 V (bands 0, 7, 16, 25 and 63, commits 333d03a and the one after it), while the same bands run at 1.55 V.

## Cause
Not found. The failure follows the lowered common mode, at the slowest band at typical and at every band at fast_cold, and not the size of the bench's step.

## Fix
The bench measures each band on its own and tries a 0.05 V step when the 0.1 V step fails. Where the lowered side still fails, the gain is taken one-sided from 1.55 V to the highest common mode that ran, and the bench says so on its error output. A band that gives no gain at all is reported there and left out. At typical and slow_hot the parameter set takes the gain of the lock band at N = 32, which ran. At fast_cold the bench prints its loop figures without kcm_hz_per_v and writes no parameter set, so the logic's cold start does not run there and tests/cases/loop_fast_cold.json is missing. The operating point with the common mode moved stays open for the oscillator's benches.

The run at commit 1caa5e1 got past the oscillator at fast_cold and then stopped in the pump current deck at code 21 ("incomplete or empty netlist"), so fast_cold has no model figures yet.
