# Random jitter of the ring

## Seen
The random jitter estimate at typical is 12.86 ps rms from 10 kHz to 50 MHz at 3.218 GHz, against 6 ps (`make phase-noise` at commit 63be0f3, the rebuilt oscillator with six band bits, band 37, control -0.013 V, nominal loop of 196 uA, 432 MHz/V, Rz 3.6 kohm, C1 100 pF, C2 2.5 pF). Nearly all of it comes from the ring's own devices, which the budget holds to 1.5 ps. The free-running ring reaches about -72 dBc/Hz at 1 MHz, which the loop (4.1 MHz in the sampled model with these values) cannot suppress enough. Every other source stays inside its share. The first-cut oscillator gave 13.10 ps in the same way (commit 0f92b5a, band 25).

The shares after the loop are listed in the following table.

| Source | Estimate | Budget |
|---|---|---|
| Ring, delay cells | 3.98 ps | |
| Ring, mixer output | 9.18 ps | |
| Ring, tail line vm | 3.57 ps | |
| Ring, load gate line vg | 7.21 ps | |
| Ring, all | 12.84 ps | 1.5 ps |
| Bias after the low-pass | 0.68 ps | 1.0 ps |
| Pump and its reference | 0.08 ps | 2.0 ps |
| Rz | 0.17 ps | 0.5 ps |
| Reference path | 0.02 ps | 1.5 ps |
| Dividers and PFD | 0.002 ps | 1.0 ps |
| Total | 12.86 ps | 3.3 ps |

## Cause
Two nodes carry most of it. The mixer output has an ISF of 1.9e14 rad/C rms, 2.3 times that of a delay output shared by both paths (8.4e13 rad/C) and 29 times that of a long-path output (6.6e12 rad/C), and its two pairs give it up to four times the white current noise of a delay cell. At 1 MHz it gives -75.4 dBc/Hz free-running, mostly from white noise.

The load gate line vg is the other. .noise gives 41 nV/sqrt(Hz) on it at 1 MHz (80 nV/sqrt(Hz) in the first cut), and the ring moves by -4.84 GHz/V with vg (13.4 GHz/V with vm), so vg alone gives -77.1 dBc/Hz at 1 MHz. The architecture budgets the bias noise on the tail after its low-pass (0.68 ps here, so that low-pass works) but not the ring's own bias lines below it.

## Fix
Both lines want their noise bandwidth far below the loop bandwidth, which a larger capacitor on each line gives. The mixer and the shared delay outputs need more charge per swing, that is more tail current or more swing on those nodes, since the white part falls as the square of that charge. At equal ISF shape, the ring's phase noise must fall by about 6.6 dB for the total to reach 6 ps.

## Attempts
The row stays unmet with 12.86 ps. The three attempts below were what-if runs on scratch copies of the first-cut cells in the run folder (13.10 ps before any change), and none changed spice/. Their figures are listed in the following table.

| Attempt | Change | Estimate | Ring parts (delay, mixer, vm, vg) |
|---|---|---|---|
| 1 | 10 pF on vg in place of 1 pF | ring 11.40 ps | 3.82, 8.88, 3.54, 4.89 ps |
| 2 | Mixer tail and loads doubled (Nx=4, half the degeneration, loads w=16u ng=8), with attempt 1 | 12.49 ps | 4.89, 9.39, 3.91, 5.32 ps |
| 3 | Loop widened by the pump current alone, on the run of the first cut | 11.6 ps at 5.4 MHz, 10.3 ps at 7.2 MHz | |

Attempt 1 reran only the tail-line noise and sensitivities. The vg share fell by 40% but did not vanish, because the noise on the line below a few kilohertz did not change. Attempt 2 ran the whole estimate. The stronger mixer made the ring faster, so the calibration chose band 15 in place of 25. The mixer's ISF fell from 2.0e14 to 1.4e14 rad/C rms while its noise doubled, and the delay cells at the lower band current rose, so the total barely moved. Attempt 3 shows that no bandwidth the specification allows can reach 6 ps, since even 7.2 MHz leaves 10.3 ps.

At a fixed frequency a ring's white phase noise falls in proportion to its power when every tail, load and device is scaled together. Reaching 6 ps from the ring alone therefore needs about five times the ring's current at the same swing, with the vg and vm lines filtered well below the loop bandwidth. The first cut's ring tails draw about 1.4 mA (3.5 mW) at band 25, so that adds about 14 mW, which the 40 mW power row could just hold (23.3 mW measured on the first loop).

## Later
The budget column above is the first plan's. The plan now budgets the ring by part (mixer 3.0 ps, delay cells 2.5 ps, vg and vm lines together 1.0 ps) with a root sum of 4.4 ps, and the estimate prints its shares in those parts. The ring's second cut, which follows the fix above, has five further attempts in doc/notes/ring-second-cut.md.

## Second cut
The ring's second cut, attempt 13, brings the model bench's estimate at typical to 8.65 ps (CI-10, commit ac75736): mixer 7.81, delay cells 3.57, bias 0.74 and the two lines 0.73 ps. The mixer still takes more than twice its 3.0 ps budget, so the row stays pending (doc/notes/ring-second-cut.md, section 4).
