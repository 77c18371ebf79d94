# Fitted oscillator and divider models

## Seen
The first phase integrator started at 1.1e15 cycles, long steps skipped fb edges by up to 0.9 ns, a ddt() delay stopped with time step too small, and a PFD reset made as a low-pass let both flip-flops settle at half level after about 100 cycles.

## Cause
u(time) is 1 in the operating point, nothing forced a time point at each edge, ddt() of a wrapped ramp is discontinuous, and the low-pass reset had no hysteresis.

## Fix
The integrator current is held at zero in the operating point, two switches on ramps that cross zero at each fb edge force a time point within 0.5 ps of it, the delay is taken from a capacitor-sensed frequency, and the example PFD reset is a latch with hysteresis.

## Seen in the loop bench
The settling run's static phase error read +29 ps where the PFD itself saw -5 ps, and the fitted oscillator left out the mixer's common-mode path, which carries about 40% of the differential gain.

## Cause
The fitted divider's fb edge was fixed at 40 ps (10 to 90%) while the transistor TSPC drives 151 ps, and the PFD's delay follows its input's transition time (settling-static-phase.md). The oscillator law had no common-mode term.

## Fix
The divider's edge (div_tr) is fitted to the transistor run's fb at the same corner, and the oscillator law carries kcm, measured on the transistor oscillator at the run's band and control over 1.50 to 1.60 V of common mode (-5.36 %/V at typical against 13.1 %/V differential).
