# CPU time of the whole transistor loop

## Seen
A 20 ns run of the whole transistor deck at typical took about 100 s on one thread at the 6.25 ps step that 50 steps a cycle at 3.2 GHz need. ngspice spent 78% of it evaluating devices (about 7 ms a Newton iteration, 3.9 iterations a time point), so 1.2 us would take about 90 minutes a corner.

## Cause
The deck holds about 460 PSP transistors, 120 VBIC transistors and 100 r3_cmc resistors, all compiled models that are evaluated at every iteration. The digital cells (pfd, tspc_div678, chargepump drivers, four cml2cmos) hold most of the transistors, and a faster matrix solver would not help because the solve is under 10% of the time.

## Fix
The loop bench uses the two runs that the specification allows when a corner's whole loop would exceed 30 minutes: a settling run with the oscillator, dividers and buffers as fitted models (the clock_path level swapped) around the transistor bias, receiver, PFD, pump and filter, and ten reference cycles of the whole transistor deck from the preset with the same 0.5 ns error, judged against the loop model from the same start. The steps of one corner and their times at typical are listed in the following table (hand runs of benches/loop_bench.py on one thread, with other benches running beside it on the machine).

| Step | Time |
|---|---|
| Calibration probes, oscillator with the core's current (part of them repeated for the common-mode gain) | about 2.5 minutes |
| Whole deck's operating point (sparse solver) | 14 s |
| Start probe, whole deck for 18 ns (KLU) | about 1.5 minutes |
| PFD-and-pump transfer at the preset code, filter fit | about 2 minutes |
| Transistor run, whole deck for 10.75 reference cycles (KLU) | about 10 minutes |
| Settling run with its start probe, 1.5 us | about 6.5 minutes |

The whole bench took 17.8 minutes at typical on the second-cut oscillator without the transfer run and with a 1.2 us settling run. The transfer run and the longer settling run add about 3.5 minutes, which was not timed in one piece. The bench's limit is 25 minutes a corner.
