# Fitted oscillator and divider models

## Seen
The first phase integrator started at 1.1e15 cycles, long steps skipped fb edges by up to 0.9 ns, a ddt() delay stopped with time step too small, and a PFD reset made as a low-pass let both flip-flops settle at half level after about 100 cycles.

## Cause
u(time) is 1 in the operating point, nothing forced a time point at each edge, ddt() of a wrapped ramp is discontinuous, and the low-pass reset had no hysteresis.

## Fix
The integrator current is held at zero in the operating point, two switches on ramps that cross zero at each fb edge force a time point within 0.5 ps of it, the delay is taken from a capacitor-sensed frequency, and the example PFD reset is a latch with hysteresis.
