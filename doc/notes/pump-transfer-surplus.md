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

After attempt 4 the chords lie from 0.95 to 1.06 of 2 Icp (5 ps to 1 ns), so the surplus near lock is gone and the deficit of long pulses sets the figure.

## Fix
The reset pulse is 1.3 ns, the outputs carry feedthrough dummies, and the dump capacitors are 24 pF. Note that the longer reset keeps both pump halves on for about twice as long each cycle, which the pump noise share of the jitter estimate must use.

The deficit of long pulses remains. Cascodes on the sinks would keep the large sink drain capacitance off the switched node (the sink has about 1 V to spare), and faster dump followers would let the dump nodes track outp. The sources have no headroom for a cascode at outp = 1.9 V and AVDD = 2.375 V. Neither change was tried.
