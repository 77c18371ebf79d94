# gendramclock

gendramclock is the clock generator of a DRAM PHY on IHP SG13G2. It is an integer-N charge-pump PLL that locks a delay-interpolating HBT CML ring oscillator at 2.4, 2.8 or 3.2 GHz to a 100 MHz reference. A CML divide-by-2 gives quadrature clocks at 1.2 to 1.6 GHz for CK and DQS timing, and a second CML divide-by-2 gives VCO/4 for the memory controller and for the TSPC divider by 6, 7 or 8 that closes the loop. The oscillator's control is differential end to end: a three-cell short path and a six-cell long path meet in one interpolating mixer whose weight the control sets, and 32 tail-current codes form the bands. AVDD is 2.5 V for the CML blocks, bias, pump and filter, and DVDD is 1.2 V for the PFD, divider and buffers.

## 1. Block diagram

The signal path is shown below. Every block is a hand-written ngspice subcircuit in spice/, described in spice/README.md with its levels and ports.

```
REFCLK -> refclk_rx -> ref -> pfd -> up,upb,dn,dnb -> chargepump -> outp,outm
  -> loopfilter (Rz, C1, C2, clamps, precharge and cal, CM bleed) -> vctrl_p,vctrl_m
  -> vco (vco_delay x6, vco_mixer, band DAC, filtered tail reference) -> vco_p,vco_m
  -> div2_quad -> I -> cml2cmos -> ck_i        Q -> cml2cmos -> ck_q
               -> I (follower) -> div2         Q (follower) -> dummy load
  div2 -> VCO/4 -> cml2cmos -> clk_mc
                -> cml2cmos -> tspc_div678 -> fb -> pfd
bias_ptat feeds every AVDD block; pll_analog.sp wires them.
```

## 2. Results

The table below gives every row of the specification with its limit, the figure measured, its source and the run that made it. Schematic figures come from `signoff run signoff/gendramclock.toml` (configuration gendramclock, kind models) at the corner named. Rows not met yet stand in signoff/pending with their reasons.

| Row | Limit | Figure | Source | Run | Status |
|---|---|---|---|---|---|
| vco_low_edge | at most 2.4 GHz | 2.232 GHz at typical; no value at slow_hot and fast_cold | schematic | gendramclock, vco, each corner | met at typical, pending at the extremes |
| vco_high_edge | at least 3.2 GHz | 3.536 GHz at typical; no value at slow_hot and fast_cold | schematic | gendramclock, vco, each corner | met at typical, pending at the extremes |
| vco_band_overlap | at least 5% | 13.38% at typical; no value at slow_hot and fast_cold | schematic | gendramclock, vco, each corner | met at typical, pending at the extremes |
| loop_bandwidth | 3.0 to 5.0 MHz | not built | model | none | pending |
| loop_peaking | at most 1.5 dB | not built | model | none | pending |
| bandwidth_ceiling | at most 10 MHz | not built | model | none | pending |
| random_jitter | at most 6 ps rms | not built | model estimate | none | pending |
| cold_start_lock | at most 20 us | not built | model | none | pending |
| lock_typical | locked = 1 | 1 | schematic, two runs | gendramclock, loop, typical | met |
| lock_corners | locked = 1 | 1 at typical; no value at slow_hot and fast_cold | schematic, two runs | gendramclock, loop, each corner | pending |
| reference_spur | at most -32 dBc | -69.93 dBc at typical; no value at the extremes | schematic, settling run | gendramclock, loop, typical | met at typical, pending at the extremes |
| static_phase_error | at most 80 ps | 29.33 ps at typical; no value at the extremes | schematic, settling run | gendramclock, loop, typical | met at typical, pending at the extremes |
| model_agreement | at most 20% | not built | model against schematic | none | pending |
| power | at most 40 mW | 23.32 mW | schematic, transistor run | gendramclock, loop, typical | met |
| iq_spacing_error | at most 3 degrees | not built | extracted | none | pending |
| duty_cycle_low, duty_cycle_high | 48 to 52% | not built | extracted | none | pending |
| logic_failures, logic_cases, logic_unknown_outputs | 0, at least 5, 0 | not built | RTL | none | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | not built | flow | none | pending |
| random_jitter_stretch, loop_bandwidth_stretch | 4 ps, 3.4 to 4.6 MHz | not built | model | none | stretch, gates nothing |

The figures above come from .ci/run on clean clones of commits fba5cfa and afc881b, which gave the same figures (signoff run signoff/gendramclock.toml, all three corners). At typical the calibration picked band 25 and pump code 18 (Kvco 13.97 %/V over the cal chord), and the control for 3.2 GHz was -0.047 V. The transistor run counted 11 REFCLK and 11 fb edges, its phase error fell from +500 ps to +29 ps in ten reference cycles, the control rose by 47 mV on average over the first four, and the ring ran at 3.2074 GHz. At slow_hot the fastest band reaches only 2.70 GHz at cal_hi, so calibration fails there, and at fast_cold the whole deck's operating point does not converge (doc/notes/vco-corner-coverage.md, doc/notes/bias-operating-point.md).

The loop bench uses the two runs that the specification allows when a corner's whole transistor loop would exceed 30 minutes (doc/notes/loop-cpu-time.md). The settling run closes the loop for 1.2 us with the oscillator and dividers as models fitted at that corner (benches/behavioural/) around the transistor bias, receiver, PFD, pump and filter, and gives locked, static_phase_ps and spur_dbc. The transistor run holds the whole transistor deck (spice/pll_analog.sp) for ten reference cycles from the same preset and 0.5 ns error, and must count exactly as many fb edges as REFCLK edges and move the control and the phase error in the right direction. It gives power_mw, averaged over its last 50 ns. locked is 1 only when the settling run holds the phase within 100 ps with equal counts over its last 40 reference cycles and the transistor run passes both checks.

## 3. Use

Two commands do all the set-up on a fresh clone (Python packages pinned in pyproject.toml):

| Command | What it does |
|---|---|
| `make loop` | Runs the loop bench at the typical corner and prints its figures |
| `make test` | Runs the pytest cases of the measurement code and the calibration arithmetic |

`make vco` runs the oscillator tuning bench at typical, `make plots` redraws doc/tuning_curves.png and doc/lock_transient.png from the last vco and loop runs, and `make signoff` runs the whole sign-off. CI runs .ci/run, which installs everything on a fresh machine, runs `make test`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

The project needs the `signoff` tool, which judges the benches against the locked limits in signoff/gendramclock.limits.toml at the typical, slow_hot and fast_cold corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the project's one list of rows and parts not yet met.

## 4. Benches

The benches are command benches that run their ngspice jobs one after another on one thread, in their own folder, with the corner's models, supplies and temperature from signoff. Their CPU time per corner is given in the following table.

| Bench | Typical | slow_hot | fast_cold |
|---|---|---|---|
| vco | 12.2 and 12.7 minutes | stops at an operating point that fails | stops at an operating point that fails |
| loop | 23.2 and 25.0 minutes (in the first: probes 1.0, operating point 0.3, transistor run 16.0, settling run 5.9) | stops at calibration | stops at the whole deck's operating point |

The two times of each bench come from the CI runs of commits fba5cfa and afc881b. The loop bench sits at the edge of the 25 minutes a corner that "gendramclock architecture", section 7 (Verification), allows, so its time-out in the configuration is the specification's 30 minutes, beyond which the two-run form applies anyway. The vco bench's time-out is 25 minutes. The times are wall-clock on one thread while the other benches ran beside it on the 8 cores.

The vco bench runs the transistor oscillator, loaded by the transistor div2_quad, at each of the 32 bands and at -0.5, -0.25, +0.25 and +0.5 V differential control, and at the fastest band with the control at its clamps. The oscillator's reference sink is fed by a bench current equal to the bias core's VT ln(10) / R with the corner's rppd (doc/notes/bias-operating-point.md). It prints fmin_ghz, fmax_ghz, overlap_pct and fmax_all_ghz and writes the tuning table.

The loop bench first repeats the calibration at the corner: it probes the oscillator as the band search and gain count would, picks the band and pump code by the sequencer's arithmetic (model/gendramclock/tuning.py) and fits the control voltage for 3.2 GHz with N = 32. REFCLK comes from a 50 ohm source with 200 ps edges into 200 fF, and ck_i, ck_q, clk_mc, ref and fb drive their next stage's inputs.

## 5. Tree

The source tree is listed in the following table.

| Folder | Contents |
|---|---|
| spice/ | Cells, one subcircuit a file, and pll_analog.sp |
| benches/ | The vco and loop bench scripts and the fitted behavioural models |
| model/gendramclock/ | Measurement code, calibration arithmetic, the ngspice runner and the plots |
| signoff/ | The configuration, the copy of the locked limits and the pending list |
| tests/ | pytest cases |
| doc/ | design_review.rst, notes/ with one note a design failure, and the plots |

The plots in doc/ are generated by `make plots` (model/gendramclock/plots.py) from the typical vco and loop runs of commit fba5cfa.

## 6. Packages

Every package named by the specification is served and pinned: numpy 2.4.6, scipy 1.17.1, control 0.10.2, matplotlib 3.11.2, spicelib 1.6.4, pytest 9.2.0 and cocotb 2.1.0.
