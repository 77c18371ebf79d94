# CPU time of the whole transistor loop

## Seen
A 20 ns run of the whole transistor deck at typical took about 100 s on one thread at the 6.25 ps step that 50 steps a cycle at 3.2 GHz need. ngspice spent 78% of it evaluating devices (about 7 ms a Newton iteration, 3.9 iterations a time point), so 1.2 us would take about 90 minutes a corner.

## Cause
The deck holds about 460 PSP transistors, 120 VBIC transistors and 100 r3_cmc resistors, all compiled models that are evaluated at every iteration. The digital cells (pfd, tspc_div678, chargepump drivers, four cml2cmos) hold most of the transistors, and a faster matrix solver would not help because the solve is under 10% of the time.

## Fix
The loop bench uses the two runs that the specification allows when a corner's whole loop would exceed 30 minutes: a 1.2 us settling run with the oscillator and dividers as fitted models around the transistor bias, receiver, PFD, pump and filter, and ten reference cycles of the whole transistor deck from the preset with the same 0.5 ns error, which must count right and correct in the right direction. Fewer transistors in the digital cells would bring the single run closer; that is open work.
