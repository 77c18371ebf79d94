# Pump transfer surplus near lock

## Seen
The PFD and pump together delivered 1.22 times 2 Icp near lock and 0.96 times at 1 ns, at typical with code 21 (0.547 fC/ps against 0.450 fC/ps for chords from zero offset to 20 ps). The straight-line fit over 20 ps to 1 ns read only 0.98, because the surplus saturates within the first 100 ps. The figure is therefore the chord from zero offset that lies furthest from 2 Icp, and the pump_transfer bench prints it as pump_slope_err_pct.

## Cause
Two effects were separated by driving the pump directly with bench up and dn pulses and by reading each switch's charge through probe sources in a copy of the cell.

- Timing. With a 0.6 ns reset pulse, the lagging pulse came out about 16 ps shorter once the two edges were more than 100 ps apart, because the reset NAND and the pump's latch shifters had not settled from the leading edge. The switch gate windows then differed by the offset plus 7 to 21 ps.
- Charge sharing. Each source and sink node (about 0.3 pF) follows outp while its switch is on. outp ramps by about 75 mV/ns during a one-sided pulse, and the dump followers (20 uA into the dump capacitor) cannot follow, so the lagging switch meets outp at a different voltage and draws charge from it. This gives the deficit that grows with the offset (0.95 times at 1 ns).

## Attempts
Each attempt was run at typical, schematic, code 21, in build/ of the pump worktree.

| Attempt | Change | Chord at 20 ps | Chord at 1 ns | Kept |
|---|---|---|---|---|
| 1 | 20 pF from the DAC gate lines pdac and ndac to their rails | 1.22 (unchanged) | 0.96 | no |
| 2 | Dump capacitors 6 to 48 pF (pump alone), then ideal followers as a probe | 1.15 (unchanged) | 0.98 with ideal followers | 24 pF kept, for the asymmetry |
| 3 | Half-size dummies on each output, gated by the neighbouring dump gate | 1.11 against 1.15 (pump alone), 1.21 with the PFD | 0.96 | yes |
| 4 | PFD reset pulse 0.6 to 1.3 ns (delay stages at 0.8 um length) | 0.99 to 1.00 | 0.95 to 0.96 | yes |
| 5 | NMOS cascodes (40 um by 0.5 um) between the sinks and their switches | 1.00 to 1.01 | 0.94 to 0.95 | no |

After attempt 4 the chords lie from 0.95 to 1.06 of 2 Icp (5 ps to 1 ns), so the surplus near lock is gone and the deficit of long pulses sets the figure.

With the 1.3 ns reset, the pump driven by bench pulses alone gives 0.90 to 0.95 of 2 Icp at every offset. Probes on each out switch show the leading source and sink delivering 0.95 to 0.98 of Icp times the offset, and the lagging pair adding 0.01 to 0.05 of it with the wrong sign. The pump alone therefore has a gain about 5% low, close to the ratio of a switched node (about 0.15 pF) to C2, and the PFD's own width stretch (up to 8 ps beyond the offset) lifts the near-lock chords back to 1.0.

## Fix
The reset pulse is 1.3 ns, the outputs carry feedthrough dummies, and the dump capacitors are 24 pF. Note that the longer reset keeps both pump halves on for about twice as long each cycle, which the pump noise share of the jitter estimate must use.

The deficit of long pulses remains, so model.pump_slope_err_pct stays unmet. Its figures at codes 21 and 31 lie from 4.5% to 9.4% over the three corners, and code 0 reads 15% to 19% because fixed charges weigh more against 10 uA. The next steps are smaller source and switch devices (less node capacitance at the cost of headroom), dump followers fast enough to track outp within a pulse, and a PFD whose reset NAND does not stretch the leading pulse. A larger C2 would also help but changes the loop.
