# Behavioural models

The oscillator and the divider chain have fitted behavioural models in this folder. They stand in for the transistor oscillator, dividers and buffers in the settling run of the loop bench (benches/loop_settling.sp), because a corner's whole transistor loop would take too long. They are bench models built from ngspice B-sources, ideal capacitors and switches, and they never enter spice/ or a block bench.

pll_analog instantiates its oscillator, dividers and CML-to-CMOS buffers through one level, clock_path (spice/clock_path.sp). clock_path_behav.sp defines a clock_path with the same name and ports from the fitted models, and the settling deck includes it in place of the transistor one, so both runs of the loop bench use the wiring of pll_analog as it stands.

## 1. Models

vco_behav has exactly the ports of the transistor vco. The oscillator phase, in cycles, is the voltage on an internal 1 nF capacitor that is charged by a current equal to the frequency in GHz. The tuning law is

f = f0 · (1 + step)^band · (1 + k1·vdiff + k2·vdiff²) · (1 + kcm·(vcm − cm0))

with vdiff = v(vctrl_p) − v(vctrl_m) clamped to ±vlim and vcm the mean of the two control nodes. The common-mode term carries the mixer's common-mode path, through which the pump's common-mode charge a cycle reaches the reference spur. The band pins are decoded against a threshold (vth, DVDD logic). The outputs are vco_p, vco_m = vcm ± swing · tanh(sharp · sin 2π·phase) above avss, so vco_p − vco_m rises through zero at every whole cycle. iptat is a resistor to avdd, which draws 20 uA from the bias sink at a 1 V drop, and bypass is unused. No supply current is modelled.

vco_behav_phase is the same model with one extra port, phase, at the end of the list. It carries the phase in cycles as a voltage to ground and feeds divider_behav. vco_behav is a wrapper around it.

divider_behav (ports dvdd dvss phase nsel1 nsel0 rst fb) produces the feedback clock from the phase. The ratio is N = 4·(6 + nsel), where nsel = 3 is read as 2. fb is a rail-to-rail DVDD clock with 50% duty whose rising edges come when the phase crosses a multiple of N, delayed by td. The I, Q and VCO/4 clocks are not modelled. While rst is high, fb is held low and the phase is sampled. After release, counting restarts from that phase and the first rising edge comes after the fraction `first` of an fb period. The sampler tracks with a 10 ps lag, so the first edge comes about 0.03 VCO cycles early. The delay td is taken off the phase at the instantaneous frequency, which is sensed exactly from the phase node. It is therefore exact at a steady frequency and is off by td·Δf/f during a frequency step.

Two switches in divider_behav have their controls on ramps that cross zero at the fb edges. Their step control puts a time point within 0.5 ps of every fb edge, whatever the time step is elsewhere, so neither model needs a small maximum step. The vco_p and vco_m waveforms are only sampled at the simulator's points. They need a maximum step of 1/50 of the VCO period when a transistor stage is driven from them, and they can stay unloaded when divider_behav makes fb.

clock_path_behav (the ports of clock_path) joins vco_behav_phase at the chosen band (step = 0) and divider_behav. Its fitted values come from global parameters of the settling deck (vco_f0, vco_k1, vco_k2, vco_kcm, vco_cm0, div_td and div_tr). The bias sinks of the modelled cells are 50 kohm resistors to avdd, and ck_i, ck_q and clk_mc are held low through 1 Mohm.

loop_behav_example.sp closes the loop with these models, a B-source PFD and pump, and a plain Rz, C1, C2 filter on each side.

## 2. Parameters

The parameters of vco_behav and vco_behav_phase are listed in the following table.

| Parameter | Default | Meaning |
|---|---|---|
| f0 | 2.2e9 | Frequency at band 0 and vdiff 0, in Hz |
| step | 0.02 | Relative frequency step between adjacent bands |
| k1 | 0.14 | Linear gain, relative to the band frequency, per V of vdiff |
| k2 | 0 | Quadratic gain, per V² |
| kcm | 0 | Common-mode gain, relative to the band frequency, per V of control common mode |
| cm0 | 1.55 | Control common mode at which kcm is zero, in V |
| vlim | 0.7 | Clamp on vdiff, in V |
| vth | 0.6 | Band pin threshold above avss, in V |
| vcm, swing | 1.4, 0.15 | Output common mode and single-ended amplitude, in V |
| sharp | 3 | Output edge sharpness (about 37 ps 10-90% at 3.2 GHz) |
| riptat | 50k | iptat load to avdd, in ohm |

The parameters of divider_behav are listed in the following table.

| Parameter | Default | Meaning |
|---|---|---|
| td | 0 | Delay from the phase crossing to the 50% point of the fb rising edge, in s |
| tr | 40p | fb rise and fall time (10-90%) at fref |
| fref | 100e6 | fb frequency at which tr holds |
| first | 0.25 | Time from rst release to the first rising edge, as a fraction of the fb period |
| vth | 0.6 | Threshold of nsel1, nsel0 and rst above dvss, in V |
| track | 10p | Time constant of the phase sampler while rst is high |

## 3. Fitting

The oscillator parameters are fitted at each corner from the vco bench's tuning table, which gives the frequency of each band at several control voltages over ±0.5 V. The steps are as follows:
1. f0 and step come from a least-squares line through ln f(band, 0) against the band code. The worst band's residual should be checked, because the transistor band DAC is not exactly geometric.
2. k1 and k2 come from a least-squares quadratic through f(band, vdiff)/f(band, 0) − 1 against vdiff, taken at the band that the run uses.
3. For a run at one band, step can be set to 0 and f0 to that band's own frequency at vdiff 0. The local fit then holds exactly.
4. The divider's td and tr are measured on the transistor fb of the loop bench's transistor run at the same corner (tr from 10 to 90% of DVDD, as a mean over its edges).
5. kcm is the chord of f(band, vdiff) over a control common mode of 1.50 and 1.60 V at the run's band and control, relative to the frequency there.
6. The loop bench scales f0 by the ratio of the whole transistor deck's ring frequency at the preset to the fitted law, because the oscillator points are fed by a bench current in place of the bias core.

The divider delay td is measured on the transistor chain (div2_quad, div2, cml2cmos and tspc_div678) at the same corner and the lock frequency. It is the time from the rising zero crossing of vco_p − vco_m to the 50% point of the next fb rising edge, with whole VCO periods taken off. A fixed delay only shifts the oscillator phase at lock, so td matters to the loop through the frequency steps alone. The parameter first is fitted to the transistor divider's first edge after reset when the reset path matters to the run.

## 4. Accuracy and cost

The figures below come from ngspice 45 testbenches with DC control voltages at typical supplies, with trap integration on one thread. The checks are listed in the following table.

| Check | Result |
|---|---|
| Frequency against the law, 6 band and vdiff points including both clamps, 1.2 us | Relative error 6e-13 or less |
| Phase with vdiff swept ±0.2 V at 5 MHz, maximum step 1 ns | 4.7e-4 cycles worst (0.15 ps), 1.2e-7 of the 3846 cycles |
| The same with a maximum step of 0.1 ns | 4.7e-6 cycles worst |
| Frequency from vco_p zero crossings, 3845 cycles at 6.25 ps steps | Relative error 2e-10 |
| fb rising-edge spacing against N/f, N = 24, 28, 32, td = 0 and 200 ps, 1 us | Under 0.001 ps, with a maximum step of 1 ns or 10 ns |
| First fb edge after rst release at 3.2 GHz, N = 32 | 2.491 to 2.495 ns, against 2.500 ns for 8 cycles |
| fb at DVDD 1.14 and 1.26 V | Rail to rail, edge spacing under 0.001 ps |

The oscillator alone takes 131 time points for 1.2 us with a 10 ns maximum step, because the integrator sets no step of its own. The oscillator with one divider takes 6215 time points and 0.85 s of CPU time for 1 us, and the points are those that resolve the fb edges.

loop_behav_example.sp (100 MHz reference, N = 32, band 19, icp 220 uA, Rz 3.6 kohm, C1 100 pF and C2 2.5 pF on each side, f0 2.2 GHz, step 0.02, k1 0.14) starts with a 500 ps phase error. The error is within 10 ps from 745 ns on and is 1.9 ps at the last reference edge (1.195 us). The remaining error is the tail of the loop's slow pole, and it falls to 0.01 ps in a 3 us run. The 1.2 us run takes 3.0 s of CPU time.
