# I/Q spacing and duty at ck_i and ck_q under mismatch

## Seen
The divider bench (signoff sim of signoff/gendramclock.toml, bench divider, slow_hot, 20 samples, schematic) drives div2_quad at 3.2 GHz from the vco's output stage and measures at ck_i and ck_q at DVDD/2. Two rows miss. iq_spacing_error reaches 5.79 deg (sample 3), and 5 of the 20 samples exceed 3 deg. duty_cycle_low reaches 47.65% (sample 20), the only sample below 48%. duty_cycle_high holds, with 50.09% at most.

The same deck without mismatch gives 89.93 deg and 48.77% on both clocks. At the CML outputs of div2_quad the samples spread from 86.50 to 92.66 deg (sigma 1.56 deg), with a duty of 50.00% (sigma 0.25%). From each CML crossing to the ck crossing the converters take 318 ps on average, and the difference between the I and Q converters spreads with a sigma of 2.84 deg (4.9 ps). The duty sigma at ck is 0.61%.

## Cause
The converters turn their own mismatch into both the spacing spread and the duty spread, and at slow_hot their duty without mismatch already sits 1.2% below centre (49.53% at typical). Each of their three CMOS stages takes 90 to 107 ps at slow_hot, so a small threshold offset moves the edge a long way.

The share of each group was found by turning its mismatch off (mm_ok = 0 on its instances) and drawing 20 new samples of the rest. The kit's draws follow the order of the instances, so these are fresh samples, not the same ones, and each sigma from 20 samples is known to about 16%. The following table lists the runs, all at slow_hot on the schematic.

| Mismatch off | Spacing sigma at ck (deg) | Worst error (deg) | Samples over 3 deg | Duty mean (%) | Duty sigma (%) | Least duty (%) |
|---|---|---|---|---|---|---|
| none (the signoff run) | 2.81 | 5.79 | 5 | 49.01 | 0.61 | 47.65 |
| both converters, every device | 1.42 | 3.06 | 1 | 48.77 | 0.04 | 48.69 |
| converter inverters (xn1 to xp8) | 2.16 | 4.51 | 4 | 48.77 | 0.07 | 48.63 |
| converter input pair (xq1, xq2) | 3.19 | 8.77 | 9 | 48.73 | 0.60 | 47.59 |
| converter collector loads (xr1, xr2) | 3.35 | 6.98 | 5 | 48.87 | 0.62 | 47.55 |
| converter coupling (xc1, xc2, xr3, xr4) | 3.93 | 7.63 | 9 | 48.76 | 0.74 | 47.47 |
| converter bias (xpd, xpm, xnd, xnt) | 3.73 | 7.39 | 9 | 48.94 | 0.67 | 47.22 |
| every device of div2_quad | 3.67 | 7.63 | 10 | 48.74 | 0.50 | 47.48 |

The inverters carry the whole duty spread and the largest single share of the spacing spread. No other group alone lowers the spacing sigma, but with every converter device matched 1.42 deg is left, close to the 1.56 deg already present at the CML outputs. With div2_quad matched the CML outputs still spread by 1.25 deg, so div2_quad's own devices give about 0.9 deg. The rest comes from outside it, from the vco output stage that drives it and the input pairs of its loads. Note that a divide-by-two turns a duty error of its input clock into I/Q spacing (1% of input duty is 1.8 deg).

## Proposed change
The cells are not changed here. A scratch copy of cml2cmos with every MOS width doubled (ng doubled on the output driver and its dummy) and the coupling capacitors doubled to keep their ratio to the gate centres the duty, with a mean of 49.93%, a sigma of 0.56% and 48.70 to 51.02% over the same 20 samples. That would meet both duty rows at slow_hot, and its duty at typical and fast_cold has not been run. The spacing sigma only falls to 2.59 deg (5.50 deg worst, 6 samples over 3), as the square root of two in area predicts.

Meeting 3 deg over 20 samples needs a spacing sigma near 1.3 deg, so the converters must add well under 1 deg and the clock into div2_quad must lose part of its own 1.4 deg. Larger converter inverters (about 9 times the area for a third of their offset) cost speed and DVDD current, so a shorter converter, or a correction of the I/Q skew after the converters, should be weighed against that. The vco output stage's devices set the clock duty that div2_quad divides and are worth enlarging with it.

## Attempts
The rows were met in the fourth attempt below. Each line is `signoff sim signoff/gendramclock.toml divider --corner slow_hot --samples 20` with div2_quad extracted from its layout, and the spacing figures are the mean and sigma over the samples. The draws differ between attempts whenever instances were added, because the kit draws in instance order.

| Attempt | Change | Spacing mean, sigma (deg) | Worst spacing error (deg) | Duty (%) | Run |
|---|---|---|---|---|---|
| 0 | first drawn divider, three-stage converter | 89.9 (19 samples), 3.4 | 7.90 | 47.14 to 50.36 | commit 3250793, sample 2 lost to a KLU failure |
| 1 | vco output followers four devices a side, div2_quad clock pairs and output followers doubled (doc/notes/div2-quad-iq-spread.md) | 90.02, 3.43 | 7.20 | 47.91 to 49.92 | commit 424c62d |
| 2 | as 1 with the two-stage converter (doc/notes/cml2cmos-iq-accuracy.md) | 90.75, 1.87 | 3.68 | 49.37 to 50.71 | commit 5c55be6 |
| 3 | as 2 with the converter's input pair doubled, 240 uA | 90.38, 1.74 | 3.42 | 49.08 to 50.20 | working tree of 5c55be6 |
| 3b | as 3 at 360 uA with 1.67 kohm loads | 90.47, 1.52 | 3.00 | 49.05 to 50.05 | working tree of 5c55be6 |
| 4 | as 3 at 480 uA with 1.25 kohm loads (kept) | 90.54, 1.40 | 2.75 | 49.12 to 50.07 | working tree of 5c55be6, committed as 387f96f |

The converter's input pair sets the edge that its first inverter decides on. At a fixed 600 mV swing a larger tail current charges the collector node faster, so the same threshold offset moves the edge less. The cost is 240 uA more from AVDD in each of the four converters, about 2.4 mW in all, which takes the four converters past the plan's 5 mW budget while the whole IP stays far inside the specification's 40 mW.
