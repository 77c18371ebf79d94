# Band DAC bench

## 1. Why the fault moved
The clean-clone CI took 103 minutes on two cores, against 100. The planted band DAC slip was one of the largest parts of it, because its row, vco_band_step, is read from the vco bench, so the fault reran the whole vco bench at every corner. That bench took 5.2 to 14.0 minutes a corner in earlier fault runs (note "Clean-clone CI over 45 minutes", section 1), about 90 CPU-minutes over the three corners in all. The band DAC was therefore split out of the vco into the leaf cell vco_band_dac, and the fault was aimed at a bench of that cell alone.

## 2. Split
vco_band_dac holds the six band-bit level shifters, the base and bit mirrors, the steering and dump switches, and their wire loads. The vco instantiates it as xdac, with its output on the tail line vm. The bypass level shifter stays in the vco. The split moves no device and no wire load, and the vco bench at typical gave the same figures as before to the last printed digit, as listed in the following table (signoff sim, bench vco, typical, schematic, commit 0a01df9, 7.3 minutes on one core).

| Figure | Before the split | After the split |
|---|---|---|
| fmin_ghz | 1.750 | 1.7502 |
| fmax_ghz | 4.227 | 4.2271 |
| overlap_pct | 11.95 | 11.951 |
| step_pct | 2.263 | 2.2633 |
| halfspan_pct | 5.907 | 5.907 |
| kvco_min_pct | 12.24 | 12.241 |
| kvco_max_pct | 13.85 | 13.847 |

The nodes inside the DAC are now named under xdac (xvco.xdac.d5, xvco.xdac.xb5). The loop bench's clock path seeds were renamed to match, with their values kept.

## 3. Bench
The band_dac bench (benches/band_dac.sp, a deck) starts bias_ptat from an AVDD ramp, as the vco bench does, and feeds its iptat7 sink into a diode-connected sg13_hv_pmos of the size of the vco's reference input. The DAC's fg input is that diode's gate, which is the vco's filter in its bypassed state. Each bit is driven at DVDD levels through 1 kohm, and the output feeds the vco's tail master (npn13G2 with its two rppd resistors and 1 pF). The code counts from 0 to 63 in one transient, 100 ns a code from 6 us on, and each code's current is read at 95% of its window. The bench prints dac_step_pct (the largest |I(k+1) - I(k)| / I(k) over the 63 steps), dac_min_ua and dac_max_ua. The bases of the ring's tails, which also draw on the line, are left out. In a hand run of the deck at typical (run folder /work/runs/dac/hand) a 5 uA sink added on the line moved the current at every code by less than 0.01% and dac_step_pct by 0.0001 points.

Row vco_dac_step holds dac_step_pct to 4.5%. The ring's frequency follows about the 0.75 power of its tail current, so a 4.5% current step keeps the band step below 3.5%.

## 4. Figures
The bench's figures at the three corners are listed in the following table (signoff sim, bench band_dac, schematic, the tree of commit fdc11e2, run folders /work/runs/dac/band_dac_CORNER).

| Corner | dac_step_pct | dac_min_ua | dac_max_ua | Wall time |
|---|---|---|---|---|
| typical | 3.027 | 51.04 | 148.18 | 11 s |
| slow_hot | 3.025 | 57.92 | 167.04 | 12 s |
| fast_cold | 3.028 | 44.19 | 128.39 | 15 s |

The largest step is the first one, 1/33 of the base current, and it matches the 2.26% band step of the vco bench at typical through the 0.75 power.

## 5. Planted fault
The slip now patches spice/vco_band_dac.sp alone, so no vco bench runs under it. The band5 and band4 mirrors carry each other's weight, and the current falls from code 31 to code 32. A run of this fault alone (signoff run --only faults on a configuration that held only this fault, run folder /work/runs/dac/fault/faults/band_dac_slip) ran row vco_dac_step at the three corners in 36.2 s on one core and failed it with 38.69, 38.29 and 38.71% at typical, slow_hot and fast_cold. The fault therefore costs well under a minute where it cost 5 to 14 minutes a corner.

## 6. Trap ringing in the bench
- Seen: with .option method=trap and 2 ns steps the DAC current rang after every code step with a 20 ns period and decayed so slowly that it still held 0.2% peak to peak at the end of a 250 ns window. The largest step then read 2.93% at typical.
- Cause: trapezoidal integration, not the circuit. The same deck with gear settled to 0.01% within 50 ns, and its largest step read 3.03%, which is the 1/33 that the sizes give.
- Fix: the bench integrates with gear. Each code is held 100 ns, and by 70% of the window every code had settled to within 0.006% of the value that is read.
