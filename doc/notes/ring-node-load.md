# Ring speed with three-unit cells

## Seen
With the mixer and the three shared delay cells at three units (tail, pair and loads scaled together) and no other change, the vco bench at typical gave band 0 at cal_lo at 2.80 GHz and band 63 at cal_hi at 5.94 GHz, with a chord of 22.5 to 24.8 %/V (commit 86933ea, /work/runs/ring/a1_vco_typical). The first cut gives about 1.87 and 4.18 GHz and 12.3 to 13.9 %/V.

## Cause
The estimated wire load of each ring net (10 fF) and the cells' own pin loads stay as they are when a cell grows, so a three-unit node carries a third of the resistance but much less than three times the capacitance. The shared path then runs far faster than the long path, which both raises every band and widens the frequency between the mixer's weight ends.

## Fix
Each three-unit node gets 24 fF of cap_cmim, the wire and pin load of two more units, so that its time constant is that of one unit. The bench then gave 1.89 and 4.12 GHz at typical (commit 74c08e7, /work/runs/ring/a2_vco_typical). The extra charge per swing is what lowers the white phase noise, so the capacitors are part of the cut and not a loss.
