# Pump transfer surplus near lock

## Seen
The PFD and pump together delivered 1.22 times 2 Icp near lock and 0.96 times at 1 ns, at typical with code 21 (0.547 fC/ps against 0.450 fC/ps for the chord from zero offset to 20 ps). The straight-line fit over 20 ps to 1 ns read only 0.98, because the surplus saturates within the first 100 ps. The figure is therefore the chord from zero offset that lies furthest from 2 Icp, and the pump_transfer bench prints its deviation as pump_slope_err_pct.

## Cause
Three effects were separated by driving the pump directly with bench up and dn pulses and by reading each switch's charge through probe sources in a copy of the cell.

- Timing. With a 0.6 ns reset pulse, the lagging pulse came out about 16 ps shorter once the two edges were more than 100 ps apart, because the reset NAND and the pump's latch shifters had not settled from the leading edge. The switch gate windows then differed by the offset plus 7 to 21 ps.
- Charge sharing. Each source and sink node follows outp while its switch is on, and outp ramps by about 75 mV/ns during a one-sided pulse. The leading pair then delivers 0.95 to 0.98 of Icp times the offset, and the lagging pair meets outp at a different voltage.
- The bench. The pump's own output capacitance (95 fF a side at typical) sits on the filter node but before the sense sources, so the charge that it still held at the end of each 10 ns window was missed. That charge reaches the filter as outp relaxes. The bench now reads the capacitance by an AC analysis of the same deck and adds what it holds at the end of each window.

## Attempts
Each attempt was run at typical, schematic, code 21, in build/ of the pump worktree. The chords of attempts 1 to 5 were read without the output capacitance term, which adds about 2% at every offset.

| Attempt | Change | Chord at 20 ps | Chord at 1 ns | Kept |
|---|---|---|---|---|
| 1 | 20 pF from the DAC gate lines pdac and ndac to their rails | 1.22 (unchanged) | 0.96 | no |
| 2 | Dump capacitors 6 to 48 pF (pump alone), then ideal followers as a probe | 1.15 (unchanged) | 0.98 with ideal followers | 24 pF kept, for the asymmetry |
| 3 | Half-size dummies on each output, gated by the neighbouring dump gate | 1.11 against 1.15 (pump alone), 1.21 with the PFD | 0.96 | yes |
| 4 | PFD reset pulse 0.6 to 1.3 ns (delay stages at 0.8 um length) | 0.99 to 1.00 | 0.95 to 0.96 | yes |
| 5 | NMOS cascodes (40 um by 0.5 um) between the sinks and their switches | 1.00 to 1.01 | 0.94 to 0.95 | no |
| 6 | Sources, sinks and DAC masters at half width | 0.99 to 1.00 | 0.94 to 0.95 | no |
| 7 | Dump follower tails 20 to 60 uA, with the output capacitance term | 1.02 | 0.97 (unchanged) | no |

## Fix
The reset pulse is 1.3 ns, the outputs carry feedthrough dummies, the dump capacitors are 24 pF, and the bench counts the charge held on the pump's output capacitance. Note that the longer reset keeps both pump halves on for about twice as long each cycle, which the pump noise share of the jitter estimate must use.

At code 21 and typical the chords now lie from 0.969 (1 ns) to 1.030 (100 ps), against 3%. The worst chord at each corner is given in the following table as a ratio to 2 Icp, from the pumpfilter bench on the schematic (signoff sim, each corner).

| Corner | Code 0 | Code 21 | Code 31 |
|---|---|---|---|
| typical | 1.219 | 0.969 | 1.031 |
| slow_hot | 1.175 | 1.042 | 1.042 |
| fast_cold | 0.848 | 0.929 | 0.936 |

The row stays unmet. Code 0 reads worst because fixed charges weigh more against 10 uA. The next steps are a PFD whose reset NAND does not stretch the leading pulse (up to 8 ps beyond the offset) and dump followers fast enough to track outp within a pulse. A larger C2 would also help but changes the loop.
