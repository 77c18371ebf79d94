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
