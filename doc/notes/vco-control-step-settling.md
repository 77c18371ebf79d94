# Settling of the oscillator after a control step

## Seen
The first vco bench run of the second cut stepped the control through five levels in one transient, with 0.35 ns of settling and a 1 ns count window after each step. At typical it gave a largest band step of 3.22% and a greatest Kvco chord of 17.4 %/V, where single-level runs of the same bands gave 2.3% and 14.2 %/V. The first level, which had 2.3 ns to settle, was smooth from band to band, and every later level scattered by about 1%.

## Cause
After a step of the control, the period overshoots by up to 12% and comes within 0.1% of its final value only about 1.6 ns later, whether the step takes 50 ps or 1 ns. The steering pair's emitter nodes (80 kohm to ground and 200 kohm between them, with the rppd's own capacitance and the npn's) form a pole near 130 MHz, so the mixer's weight lags the control and overshoots while it settles. The pole lies far above the loop bandwidth and does not matter to the loop. A slower creep of 0.2% over the next 6 ns follows from the swing loop.

## Fix
Each level after the first is now 2.75 ns long, with a 1.1 ns window at its end that holds at least one whole period at the slowest band. The drift figures compare runs that share one control history (-0.5 V, then 0 V), so that the creep cancels. A band now takes about 11 s at typical and 15 s at fast_cold, so the bench takes 11.6, 15.0 and 16.1 min at typical, slow_hot and fast_cold.
