# Supply-noise bench

## Method
`make supply-noise` runs at typical. Its corner comes from `signoff sim` of the vco_supply bench, so that the drawn divider is the extracted one, and the cells that bench lacks are included from their schematics. The pushing is the slope of a straight line through the frequency of band 37 at zero control with AVDD at 2.375, 2.5 and 2.625 V, each with the bias core rerun at that supply, as vco_supply does.

The spurs come from transients of benches/supply_noise.sp, which holds bias_ptat and the transistor clock_path at the calibration's band and the control that gives 3.2 GHz, with the loads of pll_analog on ck_i, ck_q, clk_mc and fb. The control is held by ideal sources referred to ground, and the static codes follow DVDD. A 10 mV sine starts on one supply at 40 ns, once the ring, the dividers and the converters' self-bias have settled. Each run lasts a whole number of ripple periods, given in the following table, and a run of the same deck with no sine gives the numerical floor over the same windows. benches/supply_noise_ref.sp does the same for the reference receiver on DVDD, loaded by the PFD's gates.

| Ripple | Periods recorded | Record after the sine's start |
|---|---|---|
| 1 MHz | 1 | 1000 ns |
| 10 MHz | 5 | 500 ns |
| 100 MHz | 20 | 200 ns |

The rising edges of the ring (vco_p - vco_m through zero), of ck_i (at 0.6 V, half of the PHY's own supply, which carries no sine here) and of fb and ref (at half of the rippling DVDD, where the PFD's gates switch) are fitted by least squares to a quadratic in the edge count plus a sine and a cosine at the ripple frequency (gendramclock.supply.phase_modulation). The quadratic takes up the mean period and any slow response to the sine's start, such as that of the vco's 66 kHz reference low-pass, which a straight line would leak into a record of one period. On the sine runs a straight line and a quadratic agree within 1.3% (DVDD at 1 MHz) and elsewhere within 0.2%, while a cubic raised the 1 MHz floor nineteenfold, so the quadratic is kept. At 100 MHz on AVDD the fit leaves 2.1 ps rms of the 21.4 ps on the ring, most of it the first period's response to the sine's start, and the two halves of that record give 21.37 and 21.51 ps.

The loop model of tests/cases/loop_typical.json at N = 32 (band 37, pump code 19, 4.02 MHz, 0.97 dB) then closes the loop (gendramclock.supply.locked_modulation). The ring's modulation reaches the output through the error transfer, the delay of the fb path (fb less the ring) and of the receiver through the closed-loop transfer, and the delay from the ring to ck_i unfiltered. The spur is J1/J0 of the modulation index at 1.6 GHz, and the jitter is the rms time interval error of the sine. A figure that does not stand 10 dB above its floor is written as a bound, under a quantity ending in _bound.

## Runs
doc/supply_noise.csv comes from `make supply-noise RUNS=/work/runs/supply/s02` (2 h 28 min wall, 170% CPU, two runs side by side) and doc/power_by_block.csv from `make power RUNS=/work/runs/supply/p03` (15 min). Both ran on the analog design of commit 995f730 with the benches of commit 63ffd3e, which is what each file's first line calls the working tree of 995f730. The power run sums to 27.09 mW against the loop bench's 27.10 mW at typical in the clean-clone CI of commit 995f730.

## Left out
The following are not in the figures.
- The pump's and the filter's own coupling to AVDD (the pump's current sources and dump followers, the filter's common-mode amplifier, clamps and bleed), and the bias core's pump reference and bleed currents, which here feed diode loads.
- The PFD's own delay. Both of its flip-flops sit on the same DVDD, so to first order the ripple moves the ref and fb sides alike.
- At 100 MHz the PFD samples fb and ref at the ripple's own rate. For a ripple locked to REFCLK their modulation is a static phase and adds no sideband at 100 MHz. A ripple near but not at 100 MHz would put a spur at the beat frequency, which was not evaluated.
- Amplitude modulation of ck_i, and the ck_q and clk_mc outputs.
- The supply's own impedance, decoupling and package. The sine is applied at the pins.
- The loop model's Kvco and pump gain come from the parameter set, not from this deck's ring.

## Met on the way
A ring edge moved by more than half a period over a record at 1 MHz in the first hand runs, and counting edges by rounding their time from the first edge then picks the wrong count. The fit counts them interval by interval instead, which a test case with 450 ps of modulation on a 3.2 GHz ring holds.

The ring's modulation by AVDD above 1 MHz is far larger than its DC pushing, which is a design failure with a note of its own (doc/notes/vco-supply-ripple.md).

The power bench's copy of the transistor deck, with a 0 V source on every block's supply pins, fails its operating point with KLU from the same start state that serves the loop bench, and solves with the sparse solver, which it then uses.
