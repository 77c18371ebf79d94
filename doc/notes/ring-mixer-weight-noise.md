# Mixer noise of the second cut

## Seen
The mixer's share of the random jitter stayed at 9.07 ps in attempt 4 of the ring's second cut, against 9.12 ps in the first cut, although its tail, pairs and loads had grown threefold (`benches/jitter.py --typical /work/runs/ring/a4_jitter`, band 29). The estimate scores the mixer output as it scores a shared delay output. Both are three-unit nodes, kicked with a tenth of their drivers' supply current and read from opened copies of their driving and loading cells as placed. The figures of the two nodes are listed in the following table.

| Node | ISF rms | White current density | Driving cells' supply current |
|---|---|---|---|
| n2 (xd2 into xd3) | 3.68e13 rad/C | 5.3 to 8.4e-23 A2/Hz | 0.571 mA |
| mx (xmix into xd1) | 8.48e13 rad/C | 6.0 to 33.9e-23 A2/Hz | 0.668 mA |

The ISF ratio (2.3) is that of the first cut, as the node loads intend. The mixer's white density is up to four times the delay cell's at 1.17 times the current, and it peaks where the two paths' inputs have opposite signs (points 2 to 5 of 12).

## Cause
The weight network. A `.noise` run with device contributions at the mixer's worst point (/work/runs/ring/hand/mxnoise, point 4 of the estimate's deck, 10 MHz) gave the shares in the following table.

| Devices | Share of the output noise power |
|---|---|
| Weight diodes (xq_da, xq_db) | 73% |
| Split pair (xq_ws, xq_wl) | 19% |
| Loads | 7% |
| Steering pair and resistors | 1% |
| Tail, output pairs, next cell | under 1% |

The diodes run at 60 and 20 uA plus the steering current, while the split pair carries the whole three-unit tail. Their shot noise is a voltage between wa and wb that the split pair turns into a current with its own transconductance, so this term grows as the square of the tail while the charge per swing grows only linearly. The split noise moves current between the two paths, so it reaches the output only while the two paths drive it in opposite directions, which explains the peak over the cycle.

## Fix
The weight network is scaled with the mixer's units (attempt 6), which halved the peak density (16.2e-23 A2/Hz) and gave a mixer share of 7.48 ps at band 27 (/work/runs/ring/a6_jitter). The split pair's own noise and the phase difference between the paths remain, so the share cannot reach 3 ps by current in the weight network alone.
