# Whole-deck operating point with the repaired pump, filter and oscillator

## 1. Seen
After the repaired chargepump, loopfilter and pfd and the oscillator with its swing reference blended from an AVDD share were merged, the whole transistor deck's operating point at typical failed. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, naming the bias core's unit npn (xbias.xq_c1). The first attempts are listed in the following table.

| Attempt | Result |
|---|---|
| Sparse solver, the deck's seven bias hints | failed after 5 minutes |
| Sparse solver, every bias node from the last converged whole-deck solution (same bias_ptat) | failed after 5 minutes |
| KLU, the same hints | failed after 32 s, with a singular matrix reported at the oscillator's xvco.rtd in the first steps |
| Sparse solver, seven bias hints, the oscillator as in the last converged run with the repaired pump, filter and PFD | failed after 4.3 minutes |

The later runs at typical separate the clock path from the rest of the deck. Each is a hand run of the bench's own functions in the worktree's build folder, with band 39 and pump code 18. They are listed in the following table.

| Run | Result |
|---|---|
| Settling deck (fitted clock path), supplies and enable ramped from 0 in 1 us, uic | bias core started (vbn 0.745 V, su 0.032 V), 2.2 us in 2 minutes |
| Transistor deck, .nodeset of every node outside the clock path from that ramp, KLU | transient operating point failed, singular matrix at xclock.xquad.xq_fol_qp and xvco.xmix.tl, then xfilter.xr_zm |
| Transistor deck, the same nodes as .ic, KLU | failed the same way |
| Transistor deck, the same nodes as .ic with uic | failed at the first time point at xbias.xq_c1, with a NaN temperature from self-heating |
| Transistor deck from 0 with uic, supplies ramped in 100 ns, no .ic | started, but took over 7 minutes for 150 ns because the ring runs through the ramp |
| Transistor deck, .ic outside the clock path, sparse solver | failed after 2 minutes |
| Transistor deck, .ic outside the clock path, clock path .nodeset from the last converged whole-deck solution, sparse solver | converged in 68 s |
| The same on KLU | converged in 59 s |

## 2. Cause
The failing cell was not isolated. With every node outside the clock path held by .ic at a solution that the ramp reached, the operating point still fails, and the solver reports the quadrature divider's followers and the oscillator's mixer. It converges once the clock path is seeded, so the failure lies in finding the clock path's own DC solution and not in the bias core that the messages name first. The repaired pump, filter and PFD change the nets that the clock path sees (the control common mode and the bias sinks' voltages), which is consistent with the deck converging before they were merged, but no run swapped one repaired cell back to tell which one moves the solution out of reach. A uic start from the ramp's state fails because the devices' internal nodes start at 0 V while their terminals do not.

## 3. Fix
The loop bench no longer takes an operating point of the whole deck. Its steps are:

1. The settling deck is run from 0 with uic, with AVDD, DVDD and the load supply ramped in 1 us and en ramped with them. The PFD and dividers stay in reset, and pre holds the filter at vcm_ref until 6 us so that the control reaches the filter's own common mode. The run stops at 6.5 us.
2. The end state of every node outside the clock path becomes an .ic of each later run, with outp, outm and both C1 nodes set to the control preset. The bench stops when the core's vbn is outside 0.5 to 1.0 V after the ramp.
3. The transistor deck's clock path is given a .nodeset from benches/loop_clock_seed.txt, which holds the clock path nodes of the last whole-deck operating point that converged at typical (written by `loop_bench.py --write-seed`).
4. The 0.5 ns phase error and the control preset are set as before.

The seed is a typical solution, so the slow_hot and fast_cold runs start their clock path from hints taken at typical.

A clock path seed from each corner's own bias was tried at typical (band 37, control -0.013 V about 1.560 V). The ring and the quadrature divider were solved apart as the vco bench does, on the bias core's own iptat7 from a ramp of bias_ptat alone, and their nodes were used as hints. The attempts are listed in the following table (hand runs and one bench run in build/signoff/gendramclock.sim.loop/spec/loop/typical/clock_op and build/clockop).

| Attempt | Result |
|---|---|
| Clock path alone (loop_clock_op.sp), sinks at bias_ptat's own currents, ring and divider hints, KLU | failed (gmin and source stepping), the kit's rhigh models reported voltages beyond vmax in the cml2cmos loads |
| The same on the sparse solver | still in the transient operating point after 1 minute, stopped |
| The same with i_p, i_m, q_p and q_m held by sources at the divider's own solution, KLU | failed after 2.3 minutes, singular matrix at the quadrature divider's dummy and reference transistors |
| Whole transistor deck, .ic outside the clock path from the ramp, ring and divider hints only, KLU | failed after 1.6 minutes, singular matrix at vco_p and in xbuf_i |

| Clock path alone at slow_hot with vco_p, vco_m, i_p, i_m, q_p and q_m held by sources at the ring's and divider's own solutions, KLU | converged in 5 s |
| Whole transistor deck at slow_hot, .ic from the ramp, .nodeset from that clock path solution, KLU | converged in 67 s |
| The same clock path deck with the sources written as parameters (values 3 uV apart) or placed ahead of the clock path, KLU | failed |
| The same with rshunt=1e9 on KLU, or on the sparse solver | failed |

The ring and divider hints alone do not carry the operating point of the div2, cml2cmos and TSPC cells. With the ring's and divider's outputs held, the clock path converged once at slow_hot and gave a seed from which the whole deck converged, but the same deck failed after changes that leave the circuit as it was (node order, a few microvolts on the held outputs). A seed that converges only by chance cannot serve the bench, so the bench still uses the seed file and the seed at each corner stays open.

At slow_hot the whole deck's operating point from the seed file also failed on KLU after the ramp was changed (section 5), while it converged on the sparse solver in 1.7 minutes. The bench now tries KLU first and then the sparse solver, and the transistor run uses the solver with which the start probe succeeded.

## 4. Results
With this start the bench runs to its end at typical. The figures of that run (build/signoff/gendramclock.sim.loop/spec/loop/typical, band 37, pump code 18) are listed in the following table.

| Figure | Value |
|---|---|
| locked | 0 (the settling run locked, the transistor run failed its trajectory check) |
| static_phase_ps | not printed, the phase error drifts 15.7 ps over the final 200 ns |
| spur_dbc | -54.98 |
| power_mw | 23.257 |
| model_error_pct | 62.7 |
| loop_gain_transistor | 0.724 |
| Wall time on one thread | 25.5 minutes, of which the ramp took 7 minutes |

The transistor run starts 0.658% fast, against 0.637% from the probe's prediction at the same control. Its phase error follows the model for four edges and then falls to -520.7 ps at the tenth, against the model's -294.9 ps. The cause was the start state and not the loop (loop-start-state.md).

## 5. Runs of the mended start
Each change was run as the whole loop bench at typical, one after another, in build/signoff/gendramclock.sim.loop/spec/loop/typical. The folder of run 1 was kept as build/run1_typical, and that of run 3 was cleared by the next signoff run, so its figures come from its printed summary. The runs are listed in the following table.

| Run | Change | locked | Tenth edge, run against model | model_error_pct | loop_gain_transistor | Wall time |
|---|---|---|---|---|---|---|
| 1 | reference held low during the ramp | 0 | -520.5 against -294.9 ps | 62.76 | 0.724 | 17.5 minutes, ramp under 1 minute |
| 2 | run 1 with the clock path seeded from its own operating point | stopped in the clock path's operating point (section 3) | | | | |
| 3 | run 1 with bypass asserted during the ramp and the filter caps' inner nodes preset | 1 | -194.6 against -210.7 ps | 5.56 | 0.918 | 18.3 minutes |

| 4 | run 3 at slow_hot, with the sparse solver after KLU failed the start probe's operating point (build/run_slow_hot) | 1 | -74.3 against -84.5 ps | 14.4 | 0.914 | 23.9 minutes, of which the failed KLU attempt took 2.5 minutes |
| 5 | run 4 at fast_cold, with part-vcocold's oscillator seed merged, KLU (build/run_fast_cold) | 1 | -313.2 against -338.8 ps | 10.41 | 0.949 | 22.4 minutes |
| 6 | run 5 at typical (build/run_typical) | 1 | -194.6 against -210.7 ps | 5.56 | 0.918 | 18.6 minutes |

Run 3 also gave static_phase_ps = 13.04, spur_dbc = -53.82 and power_mw = 23.862, run 4 gave 9.41 ps, -50.95 dBc and 24.047 mW, and run 5 gave 8.99 ps, -60.31 dBc and 24.388 mW. Run 6 repeated every figure of run 3. Runs 4 and 5 start the clock path from the seed file taken at typical.

## 6. A seed of each corner's own
The seed of section 3 was a typical solution, and it had fallen out of date: 9 of its 512 nodes no longer existed, and ngspice ignored them with a warning. At slow_hot, KLU failed from it in the clean-clone CI run of commit 0b4e212 (transient operating point, timestep too small). The start probe then took 4.7 minutes on the sparse solver.

Each corner now has its own file, benches/loop_clock_seed_CORNER.txt, written by `make seed RUN=FOLDER`. FOLDER is a signoff run folder of the loop bench at that corner (loop_bench.py --write-seed). The writer solves the whole deck's operating point as the start probe does: from the same supply ramp and .ic, with the clock path given the seed that the bench would use at that time. It then stops 20 ps later and writes the clock path's nodes at time 0. A corner without a file of its own takes the typical one and says so on the bench's error output.

The three files were written from the run folders of that CI run, whose cells are the same as now:

| Corner | Hint | Solver that converged |
|---|---|---|
| typical | the old typical seed | KLU |
| slow_hot | the typical seed (the old file, or the new one once the typical pass beside it had written it) | KLU failed, then the sparse solver |
| fast_cold | the old typical seed | KLU |

A second writing pass, from each corner's own file, converged on KLU at all three corners. The files in the tree come from that pass. From its own seed, the slow_hot start probe converged on KLU at its first attempt (`signoff sim signoff/gendramclock.toml loop --corner slow_hot`, section 4 of ci-time.md).
