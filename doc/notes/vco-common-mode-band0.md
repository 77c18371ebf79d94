# Oscillator common-mode gain at band 0

## Seen
The model bench measures the oscillator's common-mode gain by moving the control common mode 0.1 V either side of 1.55 V at zero differential control. At typical, band 0 does not run with the common mode at 1.45 V or at 1.50 V. The seeding run of the ring's operating point stops with "Transient op failed, timestep too small" and every solver of benches/oscillator.py fails after it (model bench at typical, commits df74ff3 and a5bde2f). Bands 15, 26, 37 and 63 run at 1.45 and 1.65 V.

## Cause
Not found. The failure follows the lowered common mode at the slowest band, where the tail current is least, and not the bench's own step.

## Fix
The bench measures each band on its own and tries a 0.05 V step when the 0.1 V step fails. A band that gives no gain is reported on the bench's error output and left out. The parameter set takes the gain of the lock band at N = 32, which ran, so the logic's plant is not affected. The operating point of band 0 at a low common mode stays open for the oscillator's benches.
