# gendramclock runs

The figures of the README, the datasheet and the notes come from the runs listed here. Each run is .ci/run, or the command named, on a clean clone of the commit given, and its figures are schematic, model or extracted as the README's tables say. The newest run is named in the README, and older ones stay here so that a note that cites them can still be followed.

## 1. Clean-clone runs

The clean-clone runs of .ci/run are described below, newest first.

- CI-17 is .ci/run on a clean clone of commit 2b71abb on 2026-12-25 with an empty HOME on the 8 cores (taskset -c 0-7) of an otherwise idle machine. Its circuits, benches and configuration are CI-16's; only README.md, doc/, the datasheet generator and its test differ. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock, whose spec stage passed 48 of 54 items in 2829 s with the same six pending rows failing, caught the three planted faults in 86 s and took 3014 s in all. Each of the divider bench's 19 samples that gave figures printed CI-16's, and sample 19 again found no operating point; the datasheet's other figures equal CI-16's to the printed digits. doc/datasheet.rst is generated from this run.
- CI-16 is the same run as CI-15 on a clean clone of commit 6e3b200 on 2026-12-24, on an otherwise idle machine. Its circuits, benches and configuration are CI-15's; only doc/notes/vco-duty-iq-skew.md, doc/design_review.rst and the reason of iq_spacing_error in signoff/pending differ. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock, whose spec stage passed 48 of 54 items in 2828 s with the same six pending rows failing, caught the three planted faults in 74 s and took 3010 s in all. The divider bench took 12.7 minutes, and each of its 20 samples printed CI-15's figures; every other figure equals CI-15's to the printed digits. doc/datasheet.rst was generated from this run until CI-17.
- CI-15 is .ci/run on a clean clone of commit 46b5a33 on 2026-12-24 with an empty HOME on the 8 cores (taskset -c 0-7) of an otherwise idle machine. Its tree is CI-14's with the divider bench driven by the transistor oscillator (benches/divider.sp), the datasheet generator's source labels of the bandwidth rows and status of the power row, and signoff/pending. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock, whose spec stage passed 48 of 54 items in 2718 s with the pending random_jitter, pump_slope, half_random_jitter, iq_spacing_error, duty_cycle_low and duty_cycle_high failing, caught the three planted faults in 62 s and took 2875 s in all. The divider bench took 11.6 minutes. Its sample 19 found no operating point at bands 35 to 41, so the three divider rows have no figure. Over the other 19 samples the I/Q spacing error reached 7.253 deg at sample 15 (4.890 deg at the CML outputs), the spacing spread with a sigma of 3.59 deg, the duty at ck stayed within 49.08 to 50.25%, and three samples ran without self-heating. Every other figure equals CI-12's.

- CI-14 is .ci/run on a clean clone of commit f344595 on 2026-12-24 with an empty HOME on the 8 cores (taskset -c 0-7) of an otherwise idle machine. Its tree is CI-12's with README.md, doc/, the datasheet, the datasheet generator's source labels of the half-mode rows and the reasons and own items of signoff/pending changed. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock, whose spec stage passed 51 of 54 items in 2072 s with the pending random_jitter, pump_slope and half_random_jitter failing, caught the three planted faults in 64 s and took 2209 s in all. Every figure of its values table equals CI-12's.

- CI-13 is .ci/run on a clean clone on 2026-12-24 of a tree that did not land: CI-12's tree with div2's slave outputs, the lower-mismatch converter, the phase selector's bench and its wrong-edge fault in the configuration, and loop_half carrying the measured spacing (doc/notes/div2-slave-phases-iq.md, section 7). It ran on the 8 cores with an empty HOME and ended SIGNOFF PASS on div2_quad and SIGNOFF FAIL on gendramclock after 2758 s. Its spec stage passed 52 of 59 items in 2483 s. iq_spacing_error, duty_cycle_low and duty_cycle_high had no figure from sample 6, whose transient operating point failed, while sample 11's log printed an I/Q error of 3.72 deg, and phase_sel_step_error_mismatch reached 9.00 ps against 2 ps. The pending random_jitter, pump_slope and half_random_jitter failed as in CI-12. Its fault stage caught the four planted faults in 159 s. power_mw read 35.72 mW at typical.

- CI-12 is .ci/run on a clean clone of commit 7aa3d05 on 2026-12-23 with an empty HOME on the 8 cores (taskset -c 0-7), while hand runs of the divider and loop benches held about four of them for its first half. It carried the half-mode jitter estimate and the loop_half bench with an ideal selector (--ideal-selector), with div2 still without its slave outputs. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock, whose spec stage passed 51 of 54 items in 2317 s with random_jitter, pump_slope and half_random_jitter failing, all three pending, and it caught the three planted faults in 63 s. It took 2456 s in all. Its half-mode settling run gave locked = 1, spurs of -54.16, -48.84 and -60.61 dBc at 50 MHz and static phase errors of 10.55, 15.73 and 5.34 ps at typical, slow_hot and fast_cold, and rj_half_ps was 9.548 ps. Every figure of the README's row tables that CI-11 also gave is equal to the printed digits, except random_jitter, which the loop model's aliased in-loop terms moved from 8.62 to 8.63 ps.

- CI-11 is .ci/run on a clean clone of commit f09e4a9 on 2026-12-23 with an empty HOME, held to six of the 8 cores (taskset -c 2-7) while the run of bb16c19 below held the other two, with pll_ctrl's half mode, the half-mode model, the filter's half-mode segment and switch, and both halvers in the design. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock, whose spec stage passed 47 of 49 items in 2363 s with random_jitter and pump_slope failing, both pending, and caught the three planted faults in 775 s, and took 54 minutes in all.

- The run of commit 528c84b on 2026-12-23, held to six cores (taskset -c 2-7) beside the run of bb16c19, carried div2 with its slave outputs and the phase selector's bench as well. Its spec stage failed iq_spacing_error, 3.512 deg at slow_hot sample 18 against 3 deg (doc/notes/div2-slave-phases-iq.md), and passed every other row that is not pending, including the phase selector's nominal rows (step_error_ps 0.302, 0.680 and 0.191 ps, runt_count 0, at typical, slow_hot and fast_cold) and the loop bench at the three corners (power_mw 34.55 mW at typical). It was stopped in its fault stage, and that tree did not land.

- The run of commit bb16c19 on 2026-12-23 is .ci/run under taskset -c 0,1, started to measure the two-core time of the tree before the halvers, with the other six cores running CI-11 and then the run of 528c84b. div2_quad ended SIGNOFF PASS, and the gendramclock spec stage passed 47 of 49 items in 6393 s with only the pending random_jitter and pump_slope failing. The run was stopped in its fault stage, after about 111 minutes, so the two-core bound of 100 minutes is missed (signoff/pending, ci_two_core_time).

- CI-10 is .ci/run on a clean clone of commit ac75736 on 2026-12-23 with an empty HOME, held to six of the 8 cores (taskset -c 0-5) while make ring-noise, make power and make phase-noise ran on the other two, with the ring's second cut in the design. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock, whose spec stage passed 43 of 45 items in 3757 s with random_jitter and pump_slope failing, both pending, caught the three planted faults in 970 s and took 82.1 minutes. Its vco_bypass figures equal those of the signoff sim runs of the same tree to the printed digits. Against the whole configuration run of attempt 13, whose tree differs only in the boost's base pull-down (doc/notes/ring-second-cut.md, section 5), the oscillator figures moved by at most 0.01% and the loop's within the settling run's spread (static phase 4.47 against 4.93 ps and spur -61.81 against -62.32 dBc at fast_cold).

- CI-9 is .ci/run on a clean clone of commit addb21c on 2026-12-23 with an empty HOME, held to six of the 8 cores (taskset -c 0-5) while hand benches of the ring's second cut ran on the other two. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock with every failure pending, caught the three planted faults in 1015 s and took 83.1 minutes, and every worst-corner figure in its report equals the tables' to the printed digits.

- CI-8 is .ci/run on a clean clone of commit b8fb106 on 2026-12-22 with an empty HOME, with the band DAC as its own cell and bench, the vco_bypass bench, the estimate's shares by source and the logic bench's bypass checks. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock with every failure pending, caught the three planted faults in 844 s (1268 s in CI-7, because the band DAC slip now runs the band DAC's bench alone) and took 58.9 minutes on the 8 cores. Every figure that CI-7 also gave is equal to the printed digits, except reference_spur and static_phase_error at typical and fast_cold (-54.58 and -60.85 dBc, 0.56 and 1.16 ps) and model_agreement at typical and fast_cold (5.90 and 11.50%), which moved within the settling run's numerical spread.

- CI-7 is .ci/run on a clean clone of commit 9d4e5b9 on 2026-12-22 with an empty HOME, with clk_mc timed at the oscillator's top frequency. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock with every failure pending, caught the three planted faults in 1268 s and took 78.0 minutes. Its figures equal CI-6's except the flow's, which are given with the flow below.

- CI-6 is .ci/run on a clean clone of commit 6c9cb11 on 2026-12-22 with an empty HOME. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock with every failure pending, caught the three planted faults in 1241 s and took 78.4 minutes. It gave CI-5's figures except the clamp rows, now from the pump-driven bench (1.196 / 1.200 / 1.195 V and 1.910 / 1.904 / 1.915 V), and quad_above_vco, which moved by less than 1 MHz.

- CI-5 is .ci/run on a clean clone of commit 07fc06e on 2026-12-22 with an empty HOME and the flow bench in it. It ended SIGNOFF OPEN on gendramclock with every failure pending and SIGNOFF PASS on div2_quad, caught the three planted faults of the models configuration in 1632 s, took 94.4 minutes beside the supply-noise runs, and gave the flow's figures. Every other figure equals CI-3's.

- CI-3 is .ci/run on a clean clone of commit 995f730 on 2026-12-21 with an empty HOME, with div2_quad drawn and extracted, the two-stage converters, the vco's four output followers a side and the 2.0 us settling run, and it gave every figure in the tables. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock, with every failure on the pending list, and it caught the three planted faults of the models configuration in 1309 s. It took 80.9 minutes in all, while two other jobs kept about four more cores busy (doc/notes/bench-time-extracted-divider.md). Its figures equal those of CI-2, the same run of commit ace5715, wherever both gave one, except the settling run's static phase and spur: in CI-2 the settling run ended at 1.5 us and still drifted by 2.13 ps over its last 200 ns at slow_hot, so no static phase was printed there (doc/notes/settling-drift-slow-hot.md).

- CI, named in the text below, is .ci/run on a clean clone of commit c065c30, before the divider was drawn. The divider's quadrature figures are the worst of 20 mismatch samples at slow_hot, and the quad figures come from signoff/div2_quad.toml in the same run. doc/phase_noise.png comes from `make phase-noise` at typical on commit d003d95 (8.34 ps with the nominal loop parameters).

## 2. The loop bench in earlier runs

In CI, at typical the loop bench's calibration picked band 37 and pump code 18 for N = 32, at slow_hot band 54 and at fast_cold band 25 with code 17. In CI-2 and CI-3 it picks band 37 with code 19 at typical, band 55 with code 21 at slow_hot and band 25 with code 17 at fast_cold, and the settling run of CI-3 ends with a static error of 0.57, 3.05 and 1.21 ps. The rest of this paragraph describes the loop bench of CI. The loop's trimmed bandwidth is worst at N = 24 with the gain count slipped by one. In the loop bench the transistor run follows the model at every corner (at typical -194.6 ps at the tenth edge against the model's -210.8 ps, at fast_cold -313.2 against -338.9 ps), and the settling run locks with a static error of 0.66 to 1.38 ps, about what the PFD, pump and leakage offsets of the block runs give. The 7 to 8 ps of earlier runs came from the settling run's 150 ps time step (doc/notes/settling-time-step.md). Both runs start from a supply ramp with bypass asserted and then a 15 us hold at the preset, because a start before the pump's reference and the filter's common mode had settled put the ring 0.3% off and read a model error of 62.7% (doc/notes/loop-start-state.md). In a hand run of the settling deck at typical at its former 150 ps step (doc/notes/settling-run-start.md, run r3, schematic) the pump delivered 0.81 to 0.97 of 2 Icp a pulse, against 0.97 to 1.03 in the transfer bench at the same code. This has not been measured again at the 50 ps step. The random-jitter figure is an estimate from the impulse sensitivity function and .noise at bias points, and the ring's own devices give almost all of it (doc/notes/random-jitter-ring.md, doc/phase_noise.png). The crossing runs are in doc/crossings.md. Since then the clamp bench drives the filter with the pump itself at code 31 in place of ideal 320 uA sources, and the lowest clamped node holds 1.190 V at slow_cold, where the ideal sources had given 0.43 V (doc/notes/clamp-hold-cold.md). The clamp figures in the tables come from CI-3's ideal-source bench and lie within 2.1 mV of the pump-driven bench's at the three corners.

## 3. Planted faults in earlier runs

Three planted faults are patches in tests/faults/ that signoff applies to a copy, and the run CI caught all three. The band DAC slip then raised step_pct to 44.7 to 46.4% (vco_band_step). Since commit 8409c49 it is aimed at the band DAC's own bench, where it raised dac_step_pct to 38.69, 38.29 and 38.71% (vco_dac_step) in 36 s, in place of three vco benches of 5 to 14 minutes (doc/notes/band-dac-bench.md). In the run CI the sequencer slip failed 22 of the 25 logic cases (logic_failures), and the pump code slip moved the model's bandwidth to 2.12 MHz at typical, 2.45 MHz at slow_hot and 2.05 MHz at fast_cold, below the 3.0 MHz of loop_bandwidth.

The fourth planted fault crosses the base and collector wires of one hold transistor in layout/div2_quad.py (tests/faults/div2_quad_layout_crossed_hold.patch), and signoff/div2_quad.toml caught it by LVS in CI-3, as it caught it in every run of that configuration. CI-3 caught the other three as well. div2_quad occupies 3572.1 um2 (div2_quad.area_um2 in CI-3), and doc/div2_quad_layout.png shows it, drawn by `make layout-plot` from the GDS of `make layout`.

## 4. Release check of the first cut

The release check was run on a clean clone of commit 771d864 on 2026-12-22 with `signoff run --release` on both configurations. div2_quad ended SIGNOFF PASS in 2.9 minutes. gendramclock ended SIGNOFF FAIL after 91.9 minutes, because a release admits no open row, and the four rows that failed are the specification rows that stand in signoff/pending. It caught the three planted faults in 1299 s, and its figures equal CI-5's. The rows that stand at the release are given in the following table with the records of their attempts.

| Row | Figure in the release check | Limit | Attempts |
|---|---|---|---|
| random_jitter | 13.21 ps at typical | at most 6 ps | three, doc/notes/random-jitter-ring.md |
| vco_kvco_min | 11.20 %/V at slow_hot | at least 12 %/V | three, doc/notes/vco-kvco-spread.md |
| vco_drift_temperature | 5.398% at fast_cold | at most 2% | three, doc/notes/vco-drift-temperature.md |
| pump_slope | 21.85% at typical | at most 3% | seven, doc/notes/pump-transfer-surplus.md |
| divider_headroom (own) | hold pairs' Vce 0.26 to 0.35 V | 0.4 V in the plan | three, doc/notes/divider-headroom-hot.md |
| crossing_vco_kvco (own) | 11.07 to 15.62 %/V over the crossings | 12 to 15 %/V | those of vco_kvco_min |
| vco_line_jitter (own) | 8.34 ps at typical (CI-8) | at most 1.0 ps | the second cut's eleven attempts, doc/notes/ring-second-cut.md |
| bench_time (own) | loop 43.6 to 51.4 minutes a corner | 25 minutes in the plan | doc/notes/vco-bench-time.md, model-bench-time.md, ci-time.md, bench-time-extracted-divider.md |

The first three, vco_line_jitter and crossing_vco_kvco are the ring's. Its second cut (architecture, section 4) landed with the thirteenth recorded attempt (doc/notes/ring-second-cut.md, section 5). It puts three units of current in the mixer, its weight network and the three shared cells, filters the ring's copies of vg and vm at 20 kHz with no DC current in either resistor and shorts both resistors while bypass is high, and hangs both tail lines from sg13_hv followers, which removes the tail mirror's base-current term. Since it landed, vco_kvco_min and vco_drift_temperature are met at every corner and vco_line_jitter at typical (CI-10), every row that the first cut met stays met, and random_jitter and pump_slope are the specification's rows that still stand: the estimate fell from 13.22 to 8.65 ps, of which the mixer gives 7.81 ps against its 3.0 ps budget. The table above gives the release check of the first cut. Attempts 10 to 12 missed the band settling at slow_hot: the band DAC's wider bit switches turned off slowly under their 1.2 uA pull-ups, and the master loop and the swing loop carried the filter capacitors while bypass was high (doc/notes/ring-band-settling-bypass.md). Attempt 11 also found no operating point for the supply run at slow_hot (doc/notes/vco-supply-operating-point.md), and the whole configuration run of attempt 10 showed that the solver's 1 Gohm shunt pulls a filtered line whose resistor carries no DC current (doc/notes/rshunt-filtered-lines.md). `make sweep` was rerun on the first cut's parameter sets from CI-3's model benches (doc/sweep.md), and no figure misses its limit over the three corners, the three ratios and the 32 pump codes. The parameter sets and the sweep have not been made again from the second cut; the plots and the datasheet have.
