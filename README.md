# gendramclock

gendramclock is the clock generator of a DRAM PHY on IHP SG13G2. It is an integer-N charge-pump PLL that locks a delay-interpolating HBT CML ring oscillator at 2.4, 2.8 or 3.2 GHz to a 100 MHz reference. A CML divide-by-2 gives quadrature clocks at 1.2 to 1.6 GHz for CK and DQS timing, and a second CML divide-by-2 gives VCO/4 for the memory controller and for the TSPC divider by 6, 7 or 8 that closes the loop. The oscillator's control is differential end to end: a three-cell short path and a six-cell long path meet in one interpolating mixer whose weight the control sets, and 64 tail-current codes from a linear 6-bit DAC form the bands. The logic, pll_ctrl, runs on REFCLK. It searches the bands by counting VCO/8, counts the oscillator gain between two preset control voltages, trims the pump so that Icp·Kvco/N holds the bandwidth, closes the loop and watches lock. AVDD is 2.5 V for the CML blocks, bias, pump and filter, and DVDD is 1.2 V for the PFD, divider, buffers and logic.

A half-integer ratio is being added beyond the specification's rows. With the half bit of CONTROL set, the PFD compares at 50 MHz and the oscillator runs at (N + 0.5)·100 MHz, that is 2.45, 2.85 or 3.25 GHz. pll_ctrl's half mode, the half-mode loop model and jitter estimate, the filter's switched Rz segment and both DVDD halvers are built and judged in CI, and the half-mode loop is closed at 3.25 GHz in a settling run around a fitted clock path with an ideal phase selector. The phase selector's cell is built, but it needs the four VCO/4 phases, which div2 does not bring out yet, so the transistor path still divides by 8R rather than 8R + 1 with the half pin high. signoff/pending lists what remains.

## 1. Block diagram

The signal path is shown below. Every analog block is a hand-written ngspice subcircuit in spice/, described in spice/README.md with its levels and ports. div2_quad is also drawn, by layout/div2_quad.py from the kit's npn13G2 cells and PCells with explicit wires, and every bench simulates its extracted netlist (capacitance only). The logic is SystemVerilog in rtl/, described in rtl/README.md.

```
REFCLK -> refclk_rx -> ref -> half_div2 -> pfd -> up,upb,dn,dnb -> chargepump -> outp,outm
  -> loopfilter (Rz, switched half-mode Rz segment, C1, C2, active clamps, precharge and cal, CM bleed) -> vctrl_p,vctrl_m
  -> clock_path: vco (vco_delay x6, vco_mixer, 6-bit band DAC, swing OTA) -> vco_p,vco_m
       -> div2_quad -> I -> cml2cmos -> ck_i        Q -> cml2cmos -> ck_q
                    -> I (follower) -> div2         Q (follower) -> dummy load
       div2 -> VCO/4 -> cml2cmos -> clk_mc
                     -> cml2cmos -> tspc_div678 -> half_div2 -> fb -> pfd
bias_ptat feeds every AVDD block; pll_analog.sp wires them.
pll_ctrl reads ref, fb and clk_mc and drives band, icp, nsel, half, pre, cal_lo, cal_hi, bypass and the resets.
```

Both half_div2 cells pass their input through while half is low, so in integer mode the two PFD inputs see the same added delay. With half high each halves its input. phase_sel (spice/phase_sel.sp), the CML 4:1 selector that steps the feedback converter's input forward by one VCO/4 phase once per fb cycle, has no place in clock_path yet.

## 2. Results

The tables below give every row of the specification and of the project's own configuration with its limit, the figure at each corner, its source and the run that made it. Schematic figures come from `signoff sim signoff/gendramclock.toml BENCH --corner CORNER`, which judges the same rows as `signoff run`. Rows not met yet stand in signoff/pending with their reasons. The runs are named in the second table.

| Row | Limit | typical | slow_hot | fast_cold | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| vco_low_edge | at most 2.4 GHz | 1.922 | 1.648 | 2.219 | schematic, extracted divider | CI-12 | met |
| vco_high_edge | at least 3.2 GHz | 4.765 | 3.892 | 5.651 | schematic, extracted divider | CI-12 | met |
| vco_band_overlap | at least 5% | 12.59 | 11.61 | 13 | schematic, extracted divider | CI-12 | met |
| loop_bandwidth | 3.0 to 5.0 MHz | 4.167 | 4.557 | 3.686 | model, per-cycle pump transfer | CI-12 | met |
| loop_peaking | at most 1.5 dB | 0.9627 | 0.7995 | 1.18 | model, per-cycle pump transfer | CI-12 | met |
| bandwidth_ceiling | at most 10 MHz | 7.907 | 8.221 | 7.645 | model | CI-12 | met |
| random_jitter | at most 6 ps rms | 8.631 (estimate) |  |  | model estimate | CI-12 | unmet |
| cold_start_lock | at most 20 us | 17.16 | 17.16 | 17.16 | model and RTL | CI-12 | met |
| lock_typical | locked = 1 | 1 |  |  | schematic, extracted divider, two runs | CI-12 | met |
| lock_corners | locked = 1 | 1 | 1 | 1 | schematic, extracted divider, two runs | CI-12 | met |
| reference_spur | at most -32 dBc | -54.02 | -49.51 | -61.91 | schematic, settling run | CI-12 | met |
| static_phase_error | at most 80 ps | 4.11 | 9.38 | 0.93 | schematic, settling run | CI-12 | met |
| model_agreement | at most 20% | 8.21 | 13.4 | 12.81 | model against schematic | CI-12 | met |
| power | at most 40 mW | 30.86 |  |  | schematic, extracted divider, transistor run | CI-12 | met by pll_analog alone (30.86 mW); with pll_ctrl's flow figure the clock generator draws up to 44.6 mW |
| iq_spacing_error | at most 3 degrees |  | not measured (sample 19 gave no figure; 7.253 at sample 15, the worst of the other 19) |  | extracted divider, both converters, transistor oscillator | CI-15 | unmet |
| duty_cycle_low, duty_cycle_high | 48 to 52% |  | not measured (49.08, 50.25 over the other 19 samples) |  | extracted divider, both converters, transistor oscillator | CI-15 | unmet |
| quad_max_input (signoff/div2_quad.toml) | at least 6 GHz | 22.64 | 17.62 | 26.77 | extracted | CI-3 | met |
| logic_failures, logic_cases, logic_unknown_outputs | 0, at least 5, 0 | 0, 38, 0 |  |  | RTL | CI-12 | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | 0, 0.1416, 0.1122 |  |  | stock OpenROAD flow, slow and fast libraries with 5% derate | CI-12 | met |
| random_jitter_stretch, loop_bandwidth_stretch | 4 ps, 3.4 to 4.6 MHz | 8.631, 4.167 | 4.557 | 3.686 | model | CI-12 | stretch, gates nothing |

The project's own rows are given in the following table. They hold the plan's budgets that the specification's rows rest on.

| Row | Limit | typical | slow_hot | fast_cold | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| vco_fmin_margin, vco_fmax_margin | at most 2.28 GHz, at least 3.36 GHz | 1.922, 4.765 | 1.648, 3.892 | 2.219, 5.651 | schematic, extracted divider | CI-12 | met |
| vco_band_step | at most 3.5% | 2.364 | 2.315 | 2.418 | schematic, extracted divider | CI-12 | met |
| vco_halfspan | at least 5% | 6.191 | 5.92 | 6.247 | schematic, extracted divider | CI-12 | met |
| vco_kvco_min, vco_kvco_max | 12 to 15 %/V | 12.69, 14.67 | 12.03, 14.1 | 13.18, 14.97 | schematic, extracted divider | CI-12 | met |
| vco_drift_temperature | at most 2% | 0.6047 | 1.299 | 1.527 | schematic, extracted divider | CI-12 | met |
| vco_drift_supply | at most 0.5% | 0.2286 | 0.2068 | 0.3664 | schematic, extracted divider | CI-12 | met |
| bias_startup | at most 5 us | 0.199 | 0.335 | 0.169 | schematic | CI-12 | met |
| divider_range | 0 failing dividers at fmax_all | 0 | 0 | 0 | schematic, extracted divider | CI-12 | met |
| quad_above_vco | quad fmax above fmax_all | 17.54 | 13.44 | 20.73 | schematic oscillator, extracted divider | CI-12 | met |
| tspc_self_correction | 0 bad states | 0 | 0 | 0 | schematic | CI-12 | met |
| pump_slope | at most 3% | 21.87 | 17.49 | 15.38 | schematic | CI-12 | unmet |
| clamp_hold_low, clamp_hold_high | at least 1.15 V, at most 1.95 V | 1.196, 1.91 | 1.2, 1.904 | 1.195, 1.915 | schematic | CI-12 | met |
| clamp_leakage | at most 20 nA | 0.006131 | 0.4251 | 0.009104 | schematic | CI-12 | met |
| filter_switch_release | at most 5 ns | 2.564 | 3.748 | 1.785 | schematic | CI-12 | met |
| vco_dac_step | at most 4.5% | 3.025 | 3.023 | 3.026 | schematic, band DAC alone | CI-12 | met |
| vco_bypass_move | at most 1% | 0.1558 | 0.4151 | 0.6065 | schematic | CI-12 | met |
| vco_band_settle | at most 80 ns | 43.79 | 62.69 | 31.76 | schematic | CI-12 | met |
| vco_power | at most 14 mW at typical | 12.45 |  |  | schematic | CI-12 | met |
| vco_line_jitter | at most 1.0 ps at typical | 0.7282 |  |  | model estimate | CI-12 | met |
| pump_dac_step | at most 50% | 7.583 | 11.94 | 10.03 | schematic, pump DAC alone | CI-12 | met |

The half-integer ratio's rows are rows of the project's own, given in the following table. The half-mode figures come from the sampled model with K_half, from pll_ctrl's half-mode cold start in Icarus and from the half-mode settling run (loop_half) with an ideal selector, and rz_switch from a DC sweep of the filter's segment and its switch. half_random_jitter is the model bench's estimate at 3.25 GHz with the half-mode loop.

| Row | Limit | typical | slow_hot | fast_cold | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| rz_switch | at most 2% of Rz | 0.9161 | 1.331 | 0.6481 | schematic | CI-12 | met |
| half_loop_bandwidth, half_loop_peaking | 3.0 to 5.0 MHz, at most 1.5 dB | 4.134, 0.6133 | 4.567, 0.5165 | 3.676, 0.7468 | model | CI-12 | met |
| half_cold_start_lock | at most 20 us | 19.4 | 19.4 | 19.4 | model and RTL | CI-12 | met |
| half_random_jitter | at most 6 ps rms at typical | 9.548 (estimate) |  |  | model estimate | CI-12 | unmet |
| half_loop_locked | locked = 1 | 1 | 1 | 1 | schematic, settling run, ideal selector | CI-12 | met |
| half_reference_spur | at most -32 dBc | -54.16 | -48.84 | -60.61 | schematic, settling run, ideal selector | CI-12 | met |
| half_static_phase | at most 80 ps | 10.55 | 15.73 | 5.34 | schematic, settling run, ideal selector | CI-12 | met |

CI-12 is .ci/run on a clean clone of commit 7aa3d05 on 2026-12-23 with an empty HOME, on the 8 cores (taskset -c 0-7), while hand runs of other benches held about four of them for its first half. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock, whose spec stage passed 51 of 54 items in 2317 s with random_jitter, pump_slope and half_random_jitter failing, all three pending, and it caught the three planted faults of the models configuration in 63 s. The whole run took 2456 s. The commits after 7aa3d05 change only README.md, doc/, the datasheet, its generator's source labels for the half-mode rows and the reasons and own items of signoff/pending. CI-14, the same run on a clean clone of commit f344595 on an otherwise idle machine, gave every figure of CI-12 to the printed digits, ended green and took 2209 s. CI-15, the same run on a clean clone of commit 46b5a33 on 2026-12-24, carries the divider bench driven by the transistor oscillator. It ended SIGNOFF PASS on div2_quad and SIGNOFF OPEN on gendramclock, whose spec stage passed 48 of 54 items in 2718 s with random_jitter, pump_slope, half_random_jitter, iq_spacing_error, duty_cycle_low and duty_cycle_high failing, all six pending, caught the three planted faults in 62 s and took 2875 s. Every figure that it shares with CI-12 is equal to the printed digits, so the tables name CI-12 for those rows and CI-15 for the divider's. CI-16 and CI-17, the same run on clean clones of commits 6e3b200 and 2b71abb, whose circuits, benches and configuration are CI-15's, gave every figure of CI-15 to the printed digits and ended green in 3010 and 3014 s. On the oscillator-driven bench the I/Q spacing error reaches 7.25 deg, because the ring's duty spreads from 47.11 to 51.85% with mismatch (doc/notes/vco-duty-iq-skew.md). Earlier runs, with what each changed, are described in doc/runs.md. The filter's half-mode switch adds about 32 ohm to Rz in integer mode, which moved the trimmed bandwidth by about 0.8% (3.867 to 4.167 MHz at typical, where the worst of the stack moved from its low to its high end), and the halver in the feedback path adds its delay inside the loop, which moved model_agreement from 5.93 to 8.21% at typical and static_phase_error at slow_hot from 4.53 to 9.38 ps.

Three planted faults of the models configuration are patches in tests/faults/ that signoff applies to a copy: a pump code slip caught by the pump DAC's own bench (pump_dac_step, doc/notes/pump-dac-bench.md), a band DAC slip caught by the band DAC's own bench (vco_dac_step), and a sequencer slip caught by the logic bench (logic_failures). CI-12 caught all three. A fourth patch, tests/faults/phase_sel_wrong_edge.patch, swaps the phase selector's retiming clocks; it has no [[fault]] entry until the selector's bench is in the configuration. The fourth planted fault of the specification crosses the base and collector wires of one hold transistor in layout/div2_quad.py (tests/faults/div2_quad_layout_crossed_hold.patch), and signoff/div2_quad.toml caught it by LVS in CI-3, as it caught it in every run of that configuration. CI-3 caught the other three as well. div2_quad occupies 3572.1 um2 (div2_quad.area_um2 in CI-3), and doc/div2_quad_layout.png shows it, drawn by `make layout-plot` from the GDS of `make layout`.

The datasheet that the chip team integrates from is [doc/datasheet.rst](doc/datasheet.rst). It is generated by `make datasheet` from a signoff run, which it names, and gives every row with its margin and source beside the ports, registers, start-up times, supply-noise sensitivity, power and area. The present one is generated in the clone of CI-17 from its build folder, build/signoff, with the power figures of run p13, and gives the half-integer ratio's rows in a table of their own (section 2.5). Its supply-noise section is still that of run s02 on the first cut (commit 995f730), since `make supply-noise` has not been run on the second cut.

pll_ctrl goes through the stock OpenROAD flow for ihp-sg13g2 by flow/run.sh (configuration flow/config.mk, constraints flow/pll_ctrl.sdc), from Yosys's read_slang to a routed and filled layout, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries in one session and a 5% derate. REFCLK is constrained at 100 MHz, clk_mc at the oscillator's top frequency over 4 at both libraries (the top band at the filter's clamped control at fast_cold, 5.2412 GHz in vco_dividers of CI-6, so 0.763 ns, set once as CLK_MC_PERIOD_NS in flow/config.mk, which the SDC and abc read), the VCO/8 clock at twice that, and fb at 250 MHz, above the 218 MHz that the top band gives at N = 24. The Gray buses into REFCLK and the REFCLK toggle into the VCO/8 domain cross with their delay bounded by the period of the VCO/8 clock (1.526 ns) or of fb (4 ns), and rst_n reaches the reset synchronisers within 2 ns. Until commit 7eb4b95 clk_mc was timed at 0.817 ns, from band 63 at cal_hi, which is below what the oscillator reaches at a clamp (doc/notes/flow-clock-top-band.md). CI-5, CI-6 and the release check ran the flow at that constraint (setup slack 0.131 and 0.547 ns, hold slack 0.248 and 0.101 ns at the slow and fast libraries, 119375 um2, 5.70 and 8.78 mW). `make flow` on a clean clone of commit 7eb4b95 gave a setup slack of 3 ps at the slow library, on the VCO/8 counter's carry chain at 1.526 ns. The counter's binary count is now split into two 6-bit halves with a registered carry, and `make flow` on a clean clone of commit d882a55, with pll_ctrl's half mode, gave the figures in the following table (2 cores, 6.5 minutes), and the flow bench of CI-12 printed the same. The least setup slack at the slow library, 0.142 ns, is a recovery check of the VCO/8 loss detector's flops, and the counter keeps about 0.17 ns (doc/notes/flow-counter-margin.md). The power estimate rose from 9.84 to 13.70 mW at the fast library because keeping u_toggle_reset as a module changed abc's mapping of the sequencer's arithmetic, whose nets OpenSTA's activity estimate toggles far above their 100 MHz clock. It counts routing, antenna and KLayout DRC results as violations; the deck's nine whole-die density results are printed apart as density_violations, because those rules judge a filled chip inside its seal ring (doc/notes/flow-density-rules.md).

| Figure | slow library | fast library |
|---|---|---|
| Setup slack | 0.142 ns | 0.528 ns |
| Hold slack | 0.270 ns | 0.112 ns |
| Power, every clock at its constraint's frequency | 8.93 mW | 13.70 mW |
| Routing, antenna and DRC violations | 0 | |
| Core area | 127574 um2 | |

Three changes to the logic came from the flow. The VCO/8 counter, the reference synchroniser and the loss detector run on a clock of their own, clk_mc divided by 2 in a flop, because an enable on clk_mc at 1.22 GHz left one clk_mc period for the next-state logic (doc/notes/flow-vco8-clock.md). The lock detector registers its falling-edge fb sample once more on the rising edge, so that the window arithmetic has a whole REFCLK period (doc/notes/flow-lock-window-arithmetic.md). The clk_mc divide-by-2 flop and its clock copy are released by a reset synchroniser of their own, because on the shared reset net their recovery check missed by 10 ps at 0.763 ns (doc/notes/flow-clock-top-band.md). The logic bench passed its 25 cases with all three. The flow now keeps u_toggle_reset as a module of its own, because synthesis had merged it into u_mc_reset, which removed that separate release from the layout.

The power row is met by pll_analog alone (30.86 mW); with pll_ctrl's flow figure the clock generator draws up to 44.6 mW. The power and area by block are given in the following table, with the ring's second cut. pll_analog's 30.86 mW is the loop bench's power_mw at typical in lock (CI-12), with both halvers in place. Its split by block is the power bench's (`make power`, run p13 on the analog design of commit ac75736, AVDD and DVDD together, 30.84 mW in all, doc/power_by_block.csv), and pll_ctrl's power is the flow's, with clk_mc at 1.31 GHz, above the 0.8 GHz of lock at 3.2 GHz. The second cut raised the vco from 8.62 to 12.53 mW, within the 14 mW of vco_power, and the whole from 27.09 to 30.84 mW, within the 40 mW of the power row. The datasheet, section 4, gives each block's current by supply and an area estimate for each schematic block.

| Part | Power | Area | Source |
|---|---|---|---|
| pll_analog | 30.86 mW at typical | | loop bench, transistor run, CI-12 |
| bias_ptat | 1.045 mW | | power bench, p13 |
| refclk_rx, pfd | 0.011, 0.118 mW | | power bench, p13 |
| chargepump, loopfilter | 1.871, 0.085 mW | | power bench, p13 |
| vco with its band DAC and output stage | 12.529 mW | | power bench, p13 |
| div2_quad (drawn), div2 | 5.697, 2.536 mW | 3572.1 um2 (div2_quad) | power bench, p13; div2_quad.area_um2, CI-5 |
| cml2cmos i, q, mc, fb | 1.792, 1.792, 1.635, 1.648 mW | | power bench, p13 |
| tspc_div678 | 0.086 mW | | power bench, p13 |
| pll_ctrl | 8.93 mW (slow), 13.70 mW (fast) | 127574 um2 core | flow bench, CI-12 |

A 10 mV sine on AVDD modulates the ring far more than its DC pushing of -17.96 MHz/V predicts. In lock it leaves a spur at ck_i of -21.5, -11.4 and -19.8 dBc at 1, 10 and 100 MHz, against -38.7, -38.4 and -44.3 dBc for the same sine on DVDD (`make supply-noise`, run s02 at typical, datasheet section 3). The cause is the ring's vg capacitor, returned to AVSS while the loads it biases sit on AVDD (doc/notes/vco-supply-ripple.md). The second cut returns both vg capacitors to AVDD, and `make supply-noise` has not been run on it.

## 3. Use

Every target installs the Python packages first (pinned in pyproject.toml). The targets are listed in the following table.

| Command | What it does |
|---|---|
| `make test` | Runs the pytest cases of the measurement code, the loop model and the calibration arithmetic |
| `make vco`, `make loop`, `make model`, `make tspc` | Runs that bench at the typical corner through `signoff sim` and prints its figures |
| `make logic` | Runs the pll_ctrl cocotb cases around the loop model and the Icarus reset test |
| `make cases` | Runs the model bench at each corner and writes the parameter sets tests/cases/loop_CORNER.json that the logic bench reads |
| `make sweep` | Runs the loop model over every corner, ratio and pump code and writes doc/sweep.md |
| `make phase-noise` | Runs the random-jitter estimate at typical and draws doc/phase_noise.png |
| `make layout`, `make layout-plot` | Draws build/layout/div2_quad.gds with the kit's Python (PYTHON_EXE), and draws doc/div2_quad_layout.png from it |
| `make crossings` | Runs each block's shortest bench at the crossing corners (benches/crossings.toml) and writes doc/crossings.md |
| `make pumpfilter` | Runs the PFD, pump and filter block bench at CORNER (typical unless given) |
| `make seed RUN=FOLDER` | Writes the loop bench's clock path seed benches/loop_clock_seed_CORNER.txt from a signoff run folder of the loop bench at that corner |
| `make plots` | Redraws doc/tuning_curves.png and doc/lock_transient.png from the last vco and loop runs |
| `make flow` | Runs the stock OpenROAD flow of pll_ctrl for ihp-sg13g2 in build/flow (flow/run.sh, FLOW_CORES cores, 2 unless given) and prints the flow bench's figures |
| `make datasheet RUN="..."` | Writes doc/datasheet.rst from the signoff build folder SIGNOFF_BUILD (build/signoff unless given), naming the run RUN |
| `make power RUNS=FOLDER` | Measures each block's supply current in lock at typical and writes doc/power_by_block.csv (about 15 minutes) |
| `make supply-noise RUNS=FOLDER` | Measures the oscillator's pushing and the spur and jitter of a 10 mV sine on AVDD and DVDD at 1, 10 and 100 MHz at typical, and writes doc/supply_noise.csv (about 2.5 hours on two cores) |
| `make ring-noise` | Runs the random-jitter estimate at typical, then about 1000 cycles of the free-running ring with seeded noise sources sized from it and the same deck without noise, and prints the period jitter's L(1 MHz) against the estimate's white part (about an hour on one core, outside CI) |
| `make closed-loop-plot` | Draws doc/closed_loop.png, the trimmed model's closed-loop response at each corner and ratio, from tests/cases |
| `make signoff` | Runs the whole sign-off and prints signoff/pending |

CI runs .ci/run, which installs everything on a fresh machine, runs `make test`, draws the divider's GDS, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

The project needs the `signoff` tool, which judges the benches against the locked limits in signoff/gendramclock.limits.toml and the project's own rows in signoff/gendramclock.toml at the typical, slow_hot and fast_cold corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the project's one list of rows and parts not yet met. The drawn divider has a configuration of its own, signoff/div2_quad.toml of kind analog, which includes the locked signoff/div2_quad.limits.toml. It checks the layout's DRC with the kit's KLayout deck, its LVS against spice/div2_quad.sp with Magic and netgen, and the quad bench on the extracted netlist at every corner. .ci/run draws the GDS with `make layout` before either configuration runs.

## 4. Benches

The benches are command benches. Each ngspice run has one thread and its own folder, with the corner's models, supplies and temperature from signoff. A bench runs its jobs one after another while the machine is full. It starts an independent job beside the running one, at most two at a time, only when a core is free at that moment (ngspice.SideBySide, doc/notes/ci-time.md). Every deck that a script fills is a plain ngspice deck in benches/. Their wall-clock time per corner, in minutes, is given in the following table.

| Bench | typical | slow_hot | fast_cold |
|---|---|---|---|
| vco | 7.4 | 7.4 | 10.1 |
| vco_drift, vco_supply | 0.7, 0.9 | 1.0, 0.8 | 0.8, 0.9 |
| vco_bypass | 3.1 | 3.5 | 4.1 |
| vco_dividers | 4.3 | 4.1 | 4.7 |
| model, with the jitter estimates at typical | 10.1 | 6.9 | 7.8 |
| loop | 15.3 | 15.1 | 12.5 |
| loop_half | 14.5 | 14.1 | 16.2 |
| tspc | 4.4 | 4.6 | 5.0 |
| band_dac, bias, pump_dac | 0.1, 0.1, 0.4 | 0.1, 0.1, 0.5 | 0.1, 0.1, 0.4 |
| divider, 20 samples | | 11.6 in all (CI-15) | |
| logic, flow (no corners) | 1.3, 7.8 | | |

The divider's time is CI-15's, in which the oscillator drives div2_quad. The other times are wall-clock minutes of CI-14, .ci/run on a clean clone of commit f344595 on an otherwise idle 8-core machine, from each bench folder's first and last file. Its spec stage took 2072 s, its planted faults 64 s and the whole run 2209 s. loop_half started only after the loop benches, about 19 minutes into the spec stage, so it ended the stage. Every bench keeps the plan's 15 minutes (vco and model) and 25 minutes (loop) a corner. A run of the tree before the halvers under taskset -c 0,1 spent 6393 s in its spec stage alone, so .ci/run does not fit 100 minutes on two cores, and signoff/pending lists it as ci_two_core_time. The history of earlier bench times is in doc/runs.md and doc/notes/ci-time.md.

The vco bench steps five controls in one transient a band over all 64 bands, with the ring's reference current taken from a supply ramp of bias_ptat at the corner. vco_drift and vco_supply move the band nearest 3.2 GHz at zero control to the other end of the temperature range and AVDD 5% the other way. vco_dividers runs the top band at the control that the filter's clamps hold and then the dividers and converters at that frequency, and then the quad bench's sweep on the same extracted divider, so that the divider's range is held above the oscillator's (row quad_above_vco). The model bench measures the oscillator's differential and common-mode gain, the PFD-plus-pump transfer, the pump current at every code, the filter and its clamps and switches, applies the calibration arithmetic for N = 24, 28 and 32, and runs the sampled loop model and pll_ctrl's cold start around it. At typical it also makes the random-jitter estimate, at 3.2 GHz for the integer row and at 3.25 GHz with the half-mode loop for half_random_jitter (doc/notes/half-mode-jitter.md). The tspc bench runs its six ratio and clock cases in one ngspice session, and the drift benches find the band nearest 3.2 GHz in fewer probes and reuse the search's run of it (doc/notes/tspc-bench-time.md).

The band DAC (spice/vco_band_dac.sp) has a bench of its own, benches/band_dac.sp, which feeds it from bias_ptat through a diode of the vco's reference size, loads it with the tail master, steps all 64 codes in one transient and prints the largest relative current step (dac_step_pct), so that the band DAC slip is caught in seconds. The vco_bypass bench works at the band nearest 3.2 GHz at zero control. It compares the frequency with bypass high against the frequency 10 us after bypass falls, with the ring held at its balanced point for those 10 us so that the run stays short, and it times the settling of a 32-code band step up and down with bypass high and the filter capacitance in place, and reads the vco's own AVDD power (doc/notes/vco-bypass-bench.md).

The model bench at typical prints the random-jitter estimate by source beside the plan's budget (architecture, section 6). The shares of CI-8 are listed in the following table. The estimate takes each bias line's noise at the node that the ring's cells see, so a filter resistor's own noise counts in its line (doc/notes/jitter-estimate-faults.md).

| Source | Estimate | Budget |
|---|---|---|
| Mixer | 9.29 ps | 3.0 ps |
| Delay cells | 4.29 ps | 2.5 ps |
| vg and vm lines together | 8.34 ps (vg 7.46, vm 3.71) | 1.0 ps |
| Tail reference after its low-pass | 0.71 ps | 1.0 ps |
| Pump and its reference | 0.08 ps | 1.0 ps |
| Rz | 0.16 ps | 0.5 ps |
| Reference path | 0.02 ps | 0.5 ps |
| Dividers and PFD | 0.002 ps | 0.5 ps |
| Total | 13.22 ps | 4.4 ps |

`make ring-noise` checks the estimate against a transient with noise. On the first-cut ring at typical the period jitter gave L(1 MHz) of -74.75 dBc/Hz against the estimate's white part of -72.89 dBc/Hz, 1.86 dB apart against the 3 dB allowed, with the noiseless run 41.3 dB lower (commit 1c903ab, doc/notes/ring-noise-cross-check.md). On the landed second cut the two lay 0.81 dB apart (-75.59 against -76.40 dBc/Hz) with the noiseless run 27.6 dB lower (make ring-noise at typical, schematic, on commit 3e78b78, whose ring differs from the landed one only in a switch that bypass low holds on; doc/notes/ring-noise-cross-check.md).

The loop bench uses the two runs that the specification allows when a corner's whole transistor loop would exceed 30 minutes (doc/notes/loop-cpu-time.md). Both start from the end of a supply ramp of the settling deck with pre and bypass asserted, and the settling run then holds the preset for 15 us with the PFD in reset, so that the pump's reference and the filter's common mode have settled. The transistor deck's clock path is seeded from the whole deck's operating point at the same corner (benches/loop_clock_seed_CORNER.txt, written by `make seed`), because the whole deck's operating point fails from the ramp's state alone. KLU is tried first and the sparse solver after it. The settling run closes the loop with the clock path replaced by its fitted model of the same ports (benches/behavioural/clock_path_behav.sp), which carries the common-mode control gain measured at the corner, and gives static_phase_ps and spur_dbc. The transistor run holds the whole transistor deck for ten reference cycles from the same preset and 0.5 ns error. locked is 1 when the settling run holds the phase within 100 ps with equal counts over its last 40 cycles, and the transistor run counts as many fb edges as REFCLK edges with each of its ten edges within 30% of the starting error of the model's prediction from the same start and measured frequency error. model_error_pct is the larger of the fitted loop-gain error and the remaining difference over the settling run's first 60 edges.

The loop_half bench closes the half-mode loop at N = 32.5 (3.25 GHz) with the half pin high, both halvers and the filter's half-mode segment on transistors, around a fitted clock path whose selector steps one VCO/4 phase forward every fb cycle (benches/behavioural/clock_path_half_behav.sp and divider_half_behav.sp). Its preset comes from the half-mode calibration, and it starts from a supply ramp and a 15 us hold as the loop bench does. Each selector phase can carry a timing offset, which the phase_sel deck is to measure at the corner. Until div2 brings out its slave phases the offsets are zero (--ideal-selector), and the fractional-spur row stays out of the configuration (signoff/pending, half_loop_spacing). The run lasts 2.0 us at a 20 ps step, because at 50 ps the PFD edges wandered by 5 to 10 ps at fast_cold (doc/notes/half-loop-time-step.md). It prints locked over the last 40 fb cycles, spur_dbc at 50 MHz and fractional_spur_dbc, the worst of 12.5, 25 and 37.5 MHz, over the last 40 cycles, and static_phase_ps over the last 16 edges, which are four whole turns of the selector.

The divider bench drives the extracted div2_quad from the vco on transistors, with the vco's, div2_quad's, div2's and the four converters' sinks at bias_ptat's own currents from a supply ramp at the corner, and the control held 40 mV positive about vcm_ref through Rz and C2. Mismatch moves a sample's bands by up to about 15%, so short probe runs choose for each sample the band within 2.5% of 3.2 GHz, and the measured run must lie within 3% of it. div2 and the clk_mc and fb converters load div2_quad as in clock_path, and ck_i, ck_q and clk_mc each drive a PHY clock input and 30 fF. The bench measures the I/Q spacing and both duty cycles at ck_i and ck_q at DVDD/2 over 32 output periods after 20 ns, fails when the two halves of that window disagree, and prints beside them the spacing at div2_quad's CML outputs and the vco's duty at the crossing of vco_p and vco_m. It runs with 20 fixed-seed mismatch samples at slow_hot. A sample whose operating point fails with self-heating is seeded by an isothermal sweep of the same deck, and where that fails too it runs without self-heating (selft=0) and prints self_heating = 0. On the bench's former form, ideal ring levels through a copy of the vco's loads and followers, the ring's own offsets never reached the divider (doc/notes/vco-duty-iq-skew.md). The quad bench of signoff/div2_quad.toml drives the extracted divider alone from ideal ring levels through a copy of the vco's 845 ohm loads and four followers a side, with its pll_analog loads, sweeps the input upward from 2 GHz in steps of 1.25 and then 8 finer steps, and prints the highest input frequency below which every point divides by two with I leading Q by 90 +/- 10 degrees and every output period reaching +/- 0.12 V differential. Both decks try the sparse solver when KLU fails (doc/notes/divider-bench-operating-point.md).

## 5. Registers

pll_ctrl's register map is given in the following table. A write to CONTROL, BAND_OVR or ICP_OVR restarts the sequence from the gap before precharge. The sequence and its time table are in rtl/README.md.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read, write | [1:0] nsel (0 gives N = 24, 1 gives 28, 2 gives 32), [2] half (ratio N + 0.5) | 0x02 |
| 0x1 | BAND_OVR | read, write | [7] enable, [5:0] band | 0x00 |
| 0x2 | ICP_OVR | read, write | [7] enable, [4:0] pump code | 0x00 |
| 0x3 | STATUS | read, write 1 to clear lol | [0] locked, [1] lol, [2] cal_err | 0x00 |
| 0x4 | BAND | read | [5:0] band output | 0x20 |
| 0x5 | ICP | read | [4:0] icp output | 0x15 |
| 0x6 | GAIN_LOW | read | [7:0] of the last gain count | 0x00 |
| 0x7 | GAIN_HIGH | read | [3:0] = [11:8] of the last gain count | 0x00 |

## 6. Tree

The source tree is listed in the following table.

| Folder | Contents |
|---|---|
| spice/ | Cells, one subcircuit a file, clock_path.sp and pll_analog.sp |
| layout/ | div2_quad.py, which draws the quadrature divider, and plot.py, which draws its picture |
| rtl/ | pll_ctrl, one module a file |
| tb/ | The cocotb bench with its loop plant, the reset test and run_logic.py |
| benches/ | Plain ngspice decks, the bench scripts, the fitted behavioural models and the crossing corners |
| model/gendramclock/ | The loop model, measurement code, calibration arithmetic, jitter arithmetic, the ngspice runner and the plots |
| signoff/ | The configuration, the copies of the locked limits and the pending list |
| tests/ | pytest cases, parameter sets in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design_review.rst, sweep.md, crossings.md, notes/ with one note a design failure, and the plots |

The plots in doc/ are generated from named runs: tuning_curves.png and lock_transient.png by model/gendramclock/plots.py (the module that `make plots` runs) from the typical vco and loop runs of CI-10 in section 2, and phase_noise.png by `make phase-noise` at typical on commit d003d95, the ring's second cut (8.34 ps with the nominal loop parameters, mixer 7.53 ps).

## 7. Packages

Every package named by the specification is served and pinned: numpy 2.4.6, scipy 1.17.1, control 0.10.2, matplotlib 3.11.2, spicelib 1.6.4, pytest 9.2.0 and cocotb 2.1.0. Icarus Verilog and ngspice come with the machine, and .ci/run stops when either is missing.
