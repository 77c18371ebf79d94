# Oscillator common-mode gain below 1.55 V

## Seen
The model bench measures the oscillator's common-mode gain by moving the control common mode 0.1 V either side of 1.55 V at zero differential control. At typical, band 0 does not run with the common mode at 1.45 V or at 1.50 V. The seeding run of the ring's operating point stops with "Transient op failed, timestep too small" and every solver of benches/oscillator.py fails after it (model bench at typical, commits df74ff3 and a5bde2f). Bands 15, 26, 37 and 63 run at 1.45 and 1.65 V. At fast_cold no band runs at 1.45 or 1.50 V (bands 0, 7, 16, 25 and 63, commit 333d03a), so that run stopped without a common-mode gain.

## Cause
Not found. The failure follows the lowered common mode, at the slowest band at typical and at every band at fast_cold, and not the size of the bench's step.

## Fix
The bench measures each band on its own and tries a 0.05 V step when the 0.1 V step fails. Where the lowered side still fails, the gain is taken one-sided from 1.55 V to the highest common mode that ran, and the bench says so on its error output. A band that gives no gain at all is reported there and left out. The parameter set takes the gain of the lock band at N = 32, which ran, so the logic's plant is not affected. The operating point of band 0 at a low common mode stays open for the oscillator's benches.
