# CPU time of the whole transistor loop

## Seen
A 20 ns run of the whole transistor deck at typical took about 100 s on one thread at the 6.25 ps step that 50 steps a cycle at 3.2 GHz need. ngspice spent 78% of it evaluating devices (about 7 ms a Newton iteration, 3.9 iterations a time point), so 1.2 us would take about 90 minutes a corner.

## Cause
The deck holds about 460 PSP transistors, 120 VBIC transistors and 100 r3_cmc resistors, all compiled models that are evaluated at every iteration. The digital cells (pfd, tspc_div678, chargepump drivers, four cml2cmos) hold most of the transistors, and a faster matrix solver would not help because the solve is under 10% of the time.

## Fix
The loop bench uses the two runs that the specification allows when a corner's whole loop would exceed 30 minutes: a settling run with the oscillator, dividers and buffers as fitted models (the clock_path level swapped) around the transistor bias, receiver, PFD, pump and filter, and ten reference cycles of the whole transistor deck from the preset with the same 0.5 ns error, judged against the loop model from the same start. The steps of one corner and their times at typical are listed in the following table (hand runs of benches/loop_bench.py on one thread, with other benches running beside it on the machine).

| Step | Time |
|---|---|
| Calibration probes on the oscillator with the core's current | 37 s |
| Whole deck's operating point (sparse solver) | 17 s |
| Start probe, whole deck for 18 ns (KLU) | 110 s |
| Common-mode gain, two oscillator points | 5 s |
| Transistor run, whole deck for 10.75 reference cycles (KLU) | 9.5 minutes |
| Settling run with its start probe, 1.2 us | 5.4 minutes |
| Whole bench | 17.7 minutes |

These times come from the run at typical before the PFD-and-pump transfer run was added and the settling run was lengthened to 1.5 us.

The bench now starts from a supply ramp of the settling deck in place of the whole deck's operating point (loop-operating-point-merged.md). The steps of the run at typical with the mended start (build/signoff/gendramclock.sim.loop/spec/loop/typical, file times of its run folder) are listed in the following table.

| Step | Time |
|---|---|
| Bias ramp and calibration probes | 44 s |
| Supply ramp, 6.5 us with the reference held low | 17 s |
| Start probe, whole deck for 18 ns (KLU) | 88 s |
| Common-mode gain, two oscillator points | 6 s |
| Transistor run, whole deck for 10.75 reference cycles (KLU) | 8.4 minutes |
| PFD-and-pump transfer and filter block runs | 1.8 minutes |
| Settling run with its start probe, 1.5 us | 5.3 minutes |
| Whole bench | 18.3 minutes |
