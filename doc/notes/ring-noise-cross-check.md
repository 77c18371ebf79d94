# Transient cross-check of the ring's jitter estimate

## Method
`make ring-noise` runs the free-running vco (spice/vco.sp, no divider load) at typical, at the band and control that the estimate uses for 3.2 GHz. Every ring output pair (n1 to n6 and the mixer output) carries a differential Gaussian trrandom current, and the tail line vm and the load gate line vg each carry one to ground. Each source holds its value for ts = 3 ps (about a tenth of a cell's rise time) with a deviation of sqrt(S / (2 ts)), where S is the white part of the .noise current density at that node. The cell densities are the estimate's own white densities at its twelve bias points (its record, jitter.json), averaged over the cycle, and the line densities are the input-referred white part of the estimate's own .noise run of each line at the node that the cells see. The run steps at 1.5 ps, skips 10 ns and measures 1000 periods at the zero crossings of vco_p - vco_m. The same deck with every deviation at zero gives the numerical floor.

## Result
The run is in /work/runs/ringnoise (estimate at commit 5268770, check at commit fee83f4, seed 4021, band 37, control -0.011 V). The figures are listed in the following table.

| Figure | Value |
|---|---|
| Frequency, noisy run | 3.2198 GHz |
| Period jitter, noisy run | 1002.8 fs |
| Period jitter, quiet run | 8.6 fs |
| Floor margin | 41.4 dB (10 dB required) |
| L(1 MHz) from period jitter | -74.74 dBc/Hz |
| L(1 MHz), white part of the estimate's free-running ring | -72.84 dBc/Hz |
| Difference | -1.90 dB (within 3 dB required) |

The check passes. The 1.90 dB by which the transient reads low is mostly explained by the sources being stationary. The estimate weights each cell's white density by the square of the ISF at the same phase, and the cells are noisiest near their crossing, where the ISF peaks. With the densities flattened over the cycle, the estimate's cell part falls from -74.72 to -75.74 dBc/Hz, and with the lines added the stationary prediction is about -73.4 dBc/Hz. The remaining 1.3 dB was not traced. The lines are the likely part, because the 1 pF on vg and on vm filters their noise at the high offsets that a single period's variance also weighs, but no run separated them.

The periods are close to independent. The lag-one correlation is -0.09, and the accumulated jitter over 16 cycles gives -74.58 dBc/Hz, while the slope of the accumulated variance from 4 to 32 cycles gives -74.14 dBc/Hz. The slope was added to the bench after the run and was computed from the noisy run's raw file with it. Crossing noise that does not accumulate is therefore small against the frequency noise.

A second run, `make ring-noise` on commit 1c903ab with the estimate that reads the cells as placed (check code of commit c166429, run folder /work/runs/lead/ringnoise), gave a period jitter of 1002.7 fs against 8.6 fs without noise (41.3 dB of floor margin), L(1 MHz) of -74.75 dBc/Hz from the periods against -72.89 dBc/Hz from the estimate, a difference of -1.86 dB. Its densities lie within 2% of the first run's.

Both runs are of the first-cut ring. The runs on the second cut are given at the end of this note.

## Limits
The transient uses the estimate's cell spectra, and its n1 to n3 and n4 to n6 sources take the densities of n2 and n5, as the estimate's grouping does. A fault in the .noise decks or in that grouping is therefore shared and not caught. Flicker noise is left out on purpose, since the comparison is of the white part.

## CPU time
The noisy run took 1250 s and the quiet run 1431 s of CPU (555 290 time points in the noisy run), and the whole check 45 minutes on one core. In the second run, beside other benches, they took 1673 s and 1721 s. The estimate at typical took a further 412 s on one core.

## Second cut
`make ring-noise` on attempt 11 of the ring's second cut (branch tree of commit fc2b299, band 27, 3.205 GHz, /work/runs/ring2/ringnoise11) gave L(1 MHz) of -75.58 dBc/Hz from the period jitter against the estimate's white part of -76.40 dBc/Hz, 0.82 dB apart against the 3 dB allowed, with the noiseless run 35.5 dB lower. The noisy and quiet runs took 1810 s and 1978 s of CPU.

`make ring-noise` on attempt 13, the landed second cut (commit 3e78b78, whose ring differs from the landed one only in the size of the boost's base pull-down, which bypass low holds on at AVSS either way; band 27, 3.206 GHz, /work/runs/ring2/ringnoise13), gave a period jitter of 915.3 fs against 38.1 fs without noise (27.6 dB of floor margin), L(1 MHz) of -75.59 dBc/Hz from the period jitter against the estimate's white part of -76.40 dBc/Hz, 0.81 dB apart against the 3 dB allowed. The accumulated jitter gives -75.33 dBc/Hz and the slope -74.83 dBc/Hz. The noisy run took 1692 s and the quiet run 2186 s of CPU beside a whole configuration run.
