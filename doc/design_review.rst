.. ----------------------------------------------------------------------
.. design_review.rst   Review findings and what covers them
.. ----------------------------------------------------------------------

==============================
gendramclock design review
==============================

1. Findings
===========

The plan was reviewed against the specification before any circuit was drawn, by working concrete cases through it. Each finding is listed below with its failing case, its severity, the fix that the design carries and the run that covers it. Where the covering run is not built yet, the row of signoff/pending that stands for it is named.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - With the control common mode at 1.25 V the mixer's degenerated steering pair leaves its tail 0.05 to 0.2 V at fast_cold, so Kvco and band span collapse.
     - high
     - vcm_ref 1.55 V, nodes 1.30 to 1.80 V, clamps at 1.2 and 1.9 V, at most 0.2 V across the degeneration at balance.
     - signoff bench vco at fast_cold; crossing runs pending (``crossings``)
   * - DR-02
     - A follower-fed lower pair at 2.375 V and -40 C keeps only about 0.2 V across a transistor tail.
     - medium
     - Headroom counted with the kit's Vbe at the device's current density, rppd tails on follower-fed lower pairs.
     - signoff bench loop at fast_cold (dividers inside the loop)
   * - DR-03
     - A four-probe search on 64-cycle counts over bands 6% apart can keep a band whose centre is 7.6% from the target.
     - high
     - 32 bands at most 4% apart, a 128-cycle neighbour probe, cal_err when the target lies outside the chosen band's cal_lo and cal_hi counts.
     - logic cases target_between_bands and calibration_out_of_range; cold start in the model bench at every corner and ratio
   * - DR-04
     - The bandwidth spread after trim was understated and reached 2.9 MHz.
     - medium
     - Gain stated relative to the carrier, pump nominal 220 uA with C1 100 pF and Rz 3.6 kohm, curvature within 5% over the chord, centre 4.0 MHz.
     - model bench rows loop_bandwidth and loop_peaking
   * - DR-05
     - The gain count settled for 320 ns against Rz C1 of 376 ns, so C1 still charged through Rz during the count.
     - medium
     - Precharge and cal switches on both ends of Rz, 48 cycles of settling, low-impedance references.
     - loopfilter circuit; no bench measures the filter's settling during the gain count yet
   * - DR-06
     - The old preset pump code gave 10.3 MHz sampled bandwidth at the highest gain and N = 24.
     - medium
     - Preset at the nominal code 21 and a ceiling row over every pump code and band.
     - model bench row bandwidth_ceiling
   * - DR-07
     - Unfiltered noise of the delta-Vbe core modulates the ring at about -73 dBc/Hz at 1 MHz, 12.6 ps integrated.
     - high
     - RC low-pass at or below 100 kHz on the tail, replica and pump references, bypassed by its own signal during precharge.
     - jitter estimate (make phase-noise, model bench row random_jitter); bias noise after the low-pass 0.68 ps
   * - DR-08
     - A 2 ns starting error leaves 11 to 14 ps at 1.2 us, and a 2 us run exceeds 30 minutes a corner.
     - high
     - Start at 0.5 ns with the control from the same corner's oscillator tuning, and judge phase and spur over the last 200 ns once the drift is below 2 ps.
     - signoff bench loop, rows static_phase_error and reference_spur
   * - DR-09
     - CI needs 175 to 225 CPU minutes.
     - medium
     - Corners run side by side, each command bench runs its simulations in turn on one thread, loop bench within 25 minutes a corner.
     - loop bench CPU time in the README
   * - DR-10
     - The follower and route on I alone skew I by about 3.3 ps, 1.9 degrees at 1.6 GHz.
     - medium
     - Matched followers on I and Q, the one on Q into a dummy with div2's clock load, both in div2_quad.
     - signoff bench divider at slow_hot with 20 mismatch samples on the extracted div2_quad (rows iq_spacing_error, duty_cycle_low, duty_cycle_high); section 6, DD-1
   * - DR-11
     - Count windows on REFCLK rising edges close where the locked fb edges are, so a locked loop counts 31, 32 or 33.
     - high
     - Windows on REFCLK falling edges, lock after 4 windows at 32, loss of lock after 2 outside 32 +/- 1.
     - logic case fb_edge_on_reference
   * - Divider range
     - In precharge the fastest band at the fast corner can run above what a divider can follow, and a miscount drives the search further up.
     - high
     - Every divider works up to the highest frequency of the fastest band with clamped control, which the vco bench prints as fmax_all_ghz.
     - signoff bench vco_dividers (row divider_range) at every corner

2. Second review
================

A second reading of the plan found the cases below. Each is kept here in short form with its state.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Failing case
     - State
   * - 1
     - A band chosen cold drifts with the PTAT tail current as the die warms, and can pass the control range that the search left.
     - The ring's swing reference is the same PTAT current through an rppd resistor, so the frequency at a fixed code follows R C rather than the tail current. The second cut blends the swing reference from PTAT and flat currents, and the drift at a fixed band is a row of its own (vco_drift_temperature, met at typical, pending at the extremes).
   * - 2
     - A window count of 31 or 32 never declares loss of lock for a 3% frequency error.
     - The rule is carried into the logic's description: the fb minus REFCLK count difference is kept across windows and loss of lock is declared when it moves by 2 from its value at lock. The logic cases frequency_error_after_lock and small_frequency_error cover it.
   * - 3
     - I/Q spacing and duty measured at the CML divider outputs hide the skew and threshold offset of the two converters.
     - The divider bench measures at ck_i and ck_q at DVDD/2, with both cml2cmos loaded and inside the mismatch samples (benches/divider_bench.py, model/gendramclock/quadrature.py).
   * - 4
     - Count resolution in the band search can keep a band from which cal_lo and cal_hi cannot reach the target.
     - The rule that both candidate bands are counted over 128 cycles on VCO/8 is built into pll_ctrl, and the logic case target_between_bands covers it.
   * - 5
     - pre held through the gain count halves the calibrated gain, and the vco and chargepump have no pre port for the bias bypass.
     - Fixed in the ports: vco and chargepump take their own bypass input, and pre, cal_lo and cal_hi never overlap. The sequencer keeps 4 REFCLK cycles between pre and cal, which every logic case checks on every cycle.

3. Review of the first transistor loop
======================================

The first loop was read cell by cell, with short runs of single cells at single corners, and its measurement code was run against known answers. The findings are listed below with the run or test that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - The swing replica drove the load gates through 87.7 kohm, so the gate could not rise above about 1.30 V at fast_cold, and band 31 stopped at 2.70 GHz at slow_hot.
     - high
     - Swing OTA integrating on a 1 pF gate node with range 0.1 V to AVDD - 0.4 V, load PMOS 1.5 times wider, a 6-bit linear band DAC whose tail spans 2.9:1.
     - signoff bench vco at every corner (rows vco_low_edge, vco_high_edge, vco_band_overlap, vco_fmin_margin, vco_fmax_margin, vco_band_step)
   * - DR-13
     - At a fixed code the ring moved -5.8% from -40 to 105 C with a PTAT swing and +22% with a flat one, so a band chosen cold loses lock hot.
     - high
     - Swing reference of the PTAT current plus about a third drawn from AVDD through an rppd, flat over temperature, made inside the vco.
     - signoff bench vco_drift at every corner (row vco_drift_temperature, met at typical and slow_hot, 5.40% at fast_cold in the clean-clone CI of commit 26f6a1b and pending, doc/notes/vco-drift-temperature.md); logic case drift_to_clamp
   * - DR-14
     - PFD and pump delivered 1.25 times 2·Icp·Δt near lock, about 8 fC of surplus a pulse, so the nominal loop ran near 5.0 MHz.
     - high
     - PFD reset pulse 1.3 ns, half-size feedthrough dummies on the pump outputs, 24 pF dump capacitors. The worst chord still lies 15 to 22% from 2·Icp, and the model takes the pump gain from the measured transfer.
     - model bench row pump_slope (pending, doc/notes/pump-transfer-surplus.md); tests/test_pumpfilter.py
   * - DR-15
     - The transistor run passed on the last error alone, which a dead pump with a 0.5% preset error also meets, and its preset came from a bench current 1.55% off the core's.
     - high
     - Transistor run preset from the whole deck's own bias, each of its ten edges within 30% of the starting error of the model's prediction with the measured frequency error.
     - signoff bench loop (loop.locked = 1 at typical, slow_hot and fast_cold); tests test_dead_pump_fails_trajectory and test_reversed_sign_fails_trajectory
   * - DR-16
     - The lower clamp's sense transistor saturated at slow_hot, so outp fell to 0.758 V at 320 uA and the clamped control reached 1.24 V.
     - medium
     - Comparator clamps at 1.20 and 1.90 V that turn on only beyond their knee.
     - model bench rows clamp_hold_low and clamp_hold_high at every corner; bench vco_dividers takes fmax_all at the clamped control
   * - DR-17
     - The TSPC divider started in some states divided by 2 for good, or gave periods of 2, 3 and 3 clocks.
     - medium
     - Correcting terms in the TSPC's first stage in every ratio, and div_rst pulsed at every sequence start.
     - signoff bench tspc, row tspc_self_correction at every corner; logic case ratio_change
   * - DR-18
     - The filter's switch shifters released in 25.5 ns at slow_hot, so pre and cal changed on adjacent edges shorted vcm_ref to vcal for about 23 ns.
     - medium
     - Break-before-make shifters with a 20 uA load that release within 3.8 ns, and at least 4 REFCLK cycles between pre and cal in the sequencer.
     - model bench row filter_switch_release at every corner; the overlap and gap check on every cycle of every logic case; fault sequencer_slip
   * - DR-19
     - The fitted oscillator ignored the mixer's common-mode gain, so the pump's common-mode charge never reached the spur figure, and the 29 ps static phase error was unexplained.
     - medium
     - Common-mode gain in the fitted oscillator. The fitted divider's fb edge follows the TSPC's, which removed 35 ps of PFD slew dependence, and the preset follows the filter's own common mode.
     - signoff bench loop, rows reference_spur and static_phase_error at every corner; the 6.7 to 8.3 ps left after the earlier fixes came from the settling run's 150 ps time step, and at 50 ps the run ends at 0.5 to 1.3 ps, as the block runs give (doc/notes/settling-static-phase.md, doc/notes/settling-time-step.md)
   * - DR-20
     - The track pairs of div2_quad and div2 dipped to a transient Vce of 0.28 and 0.21 V at 2.625 V and 105 C.
     - low
     - div2 loads in rhigh for a lower swing hot. The track pairs keep at least 0.417 V, while the hold pairs stay at 0.26 to 0.35 V hot, which the 300 mV CML level cannot avoid.
     - divider chain runs at 2.625 V and 105 C and at slow_hot on the schematic divider (doc/notes/divider-headroom-hot.md); hold pairs open (pending ``divider_headroom``). Not run again on the extracted divider, whose latch devices and currents are those of the schematic; the signoff benches vco_dividers and quad run it at every corner.
   * - DR-21
     - An ASCII raw file whose header stated one point fewer than it held was read short with no error.
     - low
     - The ASCII reader counts points against the header and fails on a short, long or garbled record.
     - tests test_ascii_point_count_raises

4. Review of the revised plan
=============================

The plan as revised after the first loop was reviewed by reading, arithmetic and a small sampled model of the loop. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - A degenerated steering pair reaches only 0.45·Kvco_rel either side of a band's centre, so a band kept 1.6% off target at fast_cold cannot follow the die warming by 145 C.
     - high
     - Chord 12 to 15 %/V, band choice over 128 cycles, drift at most 2% over temperature and 0.5% over supply, least half-span 5%.
     - rows vco_halfspan, vco_drift_supply, vco_kvco_min (pending at slow_hot) and vco_drift_temperature (pending at fast_cold, where 5.40% drift with a 1.6% calibration offset exceeds the 6.55% half-span, both from the clean-clone CI of commit 26f6a1b); logic case drift_holds_lock
   * - DR-23
     - The trim stack was stated in continuous time and missed the pump slope term, so a slope 5% high reached 5.11 MHz sampled.
     - medium
     - Trim constant 40.76, 0.965 of its continuous-time value, and the bandwidth judged in the sampled model over the three ratios with the count off by one.
     - model bench rows loop_bandwidth and loop_peaking; fault pump_code_slip (pump_dac_step at every corner, loop_bandwidth before the pump DAC bench); tests test_sampled_loop_near_the_hand_loop and test_trim_constant_gives_nominal_sampled_bandwidth
   * - DR-24
     - A passive clamp that holds 320 uA at 105 C leaks 0.69 to 3.2 uA inside the control range, worth 24 to 180 ps of static phase.
     - medium
     - Active clamps, at most 20 nA a node from 1.30 to 1.80 V.
     - model bench row clamp_leakage at every corner
   * - DR-25
     - The largest phase-error difference over the first edges reads only 10.8% for a loop 1.25 times too fast.
     - medium
     - model_error_pct is the larger of the fitted loop-gain error and the remaining difference over the first 60 edges, with the transistor run's fitted gain beside it.
     - signoff bench loop, row model_agreement; test test_model_error_reads_the_gain_error
   * - DR-26
     - With a dead steering pair both gain counts are equal, the trim divides by 0 or 1 and an open loop is declared locked.
     - medium
     - cal_err when the count difference is below 16·N·0.09 or the unclamped code falls outside 0 to 31, tested before the division.
     - logic cases dead_control_path and weak_control_path; test test_trim_refuses_weak_gain_or_code_outside_range

5. Findings while closing the corners
=====================================

The loop and block benches were run at every corner after the second cut of each block was merged. The failures met there are listed below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SC-1
     - The loop runs started before the pump's reference low-pass and the filter's common mode had settled, and the control preset was lost to the cap_cmim inner nodes, so the ring ran about 0.3% faster than the start probe and model_error_pct read 62.7% (loop bench at typical, clean-clone CI of commit 428e2c5, schematic).
     - high
     - bypass asserted with pre during the supply ramp, the preset on every filter plate, and a 15 us hold at the preset with checks on the common mode, the pump reference and the control before the PFD is released.
     - signoff bench loop at every corner (rows lock_corners, model_agreement, static_phase_error); tests in tests/test_loop_bench.py and tests/test_measure.py; doc/notes/loop-start-state.md and doc/notes/settling-run-start.md
   * - SC-2
     - The ring's operating point failed below about 27 C and at the temperature ends, so the fast_cold common-mode probe, the drift runs and two crossings gave no figure.
     - medium
     - The ring and divider are seeded apart, isothermal and swept in temperature from near 27 C; the run itself keeps self-heating and no shunt.
     - signoff benches vco, vco_drift and loop at every corner; doc/notes/vco-operating-point-cold.md
   * - SC-3
     - The model bench stopped at fast_cold under the pump code slip, where the held-code pump run swapped up and dn and ngspice aborted the transient, and its bias noise deck found no operating point at typical.
     - medium
     - The held-code current comes from two runs with up and dn held, and the noise deck starts from a supply ramp.
     - fault pump_code_slip at every corner; model bench row random_jitter at typical; doc/notes/pump-current-swap.md and doc/notes/jitter-bias-operating-point.md

   * - SC-4
     - The clean-clone CI took 47.7 and 54.6 minutes against 45 (commits 26f6a1b and 0b4e212). Each bench ran its jobs one after another while signoff left cores idle, holding each planted fault to two corners at a time. The slow_hot loop start probe fell back to the sparse solver from a clock path seed taken at typical.
     - medium
     - A bench starts an independent job beside the running one, at most two at a time, only when a core is free (ngspice.SideBySide). Each corner has its own clock path seed.
     - clean-clone CI of commit c065c30 (36.3 minutes); tests in tests/test_side_by_side.py and tests/test_loop_bench.py; doc/notes/ci-time.md and doc/notes/loop-operating-point-merged.md section 6
   * - SC-5
     - The settling run's phase error at slow_hot moved by up to 11 ps an edge for input changes below 1 ps. model_error_pct read 19.21, 20.01 and 19.59 in three runs against 20, and the static-phase drift check failed in one of them. At every corner the 150 ps step left a 6.7 to 8.3 ps static offset in the loop itself.
     - high
     - The settling run steps at up to 50 ps. In hand runs of the same deck, the static phase error fell to 0.5 to 1.3 ps at the three corners, and the model error at slow_hot to 11.3%.
     - signoff bench loop at every corner in the clean-clone CI of commit c065c30 (static phase 0.66 / 0.71 / 1.38 ps, model_error_pct 6.18 / 11.35 / 11.81% at typical / slow_hot / fast_cold); doc/notes/settling-time-step.md
   * - SC-6
     - A phase offset held at the trimmed code loses part of each pulse's charge in the pump's dump followers, so the model's per-cycle pump transfer overstates the transistor loop's bandwidth.
     - medium
     - None in the circuit yet. The datasheet labels the bandwidth rows' source.
     - pump_slope in signoff/pending; datasheet section 2.2


6. Findings of the drawn divider
================================

div2_quad was drawn (layout/div2_quad.py) and every bench now simulates its extracted netlist. The divider bench then measured the quadrature rows for the first time, with mismatch, and the failures below were met.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DD-1
     - At slow_hot with 20 mismatch samples the I/Q spacing at ck_i and ck_q reached 7.90 deg against 3, with a sigma of 3.4 deg. The converters' delay spread gave about 3.2 deg of it, and the npn offsets of the vco output followers and of div2_quad's clock and hold pairs most of the rest (signoff sim of the divider bench, commit 3250793).
     - high
     - Two-stage converter with large inverters, a 2u bias mirror and an input pair of two devices a side at 480 uA, so that its first inverter decides on a steeper edge. Four vco output followers a side and doubled clock pairs and output followers in div2_quad, because the kit draws one offset for each device.
     - signoff bench divider, rows iq_spacing_error, duty_cycle_low and duty_cycle_high; doc/notes/quadrature-mismatch-slow-hot.md, doc/notes/cml2cmos-iq-accuracy.md and doc/notes/div2-quad-iq-spread.md
   * - DD-2
     - The three-stage converter's duty sat 1.2% low at slow_hot without mismatch, and one sample of 20 reached 47.65%.
     - medium
     - The two-stage converter's output stage is sized to centre the duty at slow_hot (49.71% without mismatch there, 49.36% at typical and 49.46% at fast_cold, signoff sim of the divider bench with no samples on commit 387f96f). Without mismatch the spacing is 90.56 to 90.63 deg at the three corners, a systematic skew that takes about 0.6 deg of the 3 deg.
     - signoff bench divider, rows duty_cycle_low and duty_cycle_high
   * - DD-3
     - The divider bench's transient operating point failed on one to four samples of 20 with KLU, through a NaN in the VBIC self-heating of the vco output follower.
     - medium
     - The quad and divider decks run as written and then with the sparse solver, through gendramclock.ngspice.with_solvers, which the loop bench uses too.
     - signoff benches divider and quad; tests in tests/test_side_by_side.py; doc/notes/divider-bench-operating-point.md
   * - DD-4
     - The first layouts failed LVS with every collector open and DRC with 334 violations next to the kit's npn13G2 cell and the rppd heads.
     - low
     - Collector jogs that span both cuts, no Via1 of the script's own over the cell's emitter Metal2, and rppd bodies placed by their pSD.
     - signoff configuration div2_quad (drc, lvs, faults); doc/notes/div2-quad-layout.md
   * - DD-5
     - Driven by the transistor oscillator, the I/Q error reached 7.25 deg at slow_hot, because the ring's duty spreads from 47.11 to 51.85% with mismatch.
     - high
     - Not mended; redesign after the rest of the specification (eleven attempts).
     - divider bench; doc/notes/vco-duty-iq-skew.md
   * - DD-6
     - The datasheet of CI-16 printed iq_spacing_error as not measured and not judged, though 19 of 20 samples gave up to 7.253 deg.
     - low
     - The worst of the samples with a figure, and their count; unmet where one lies outside.
     - tests/test_datasheet.py


7. Review of the corners closed, and of the ring's second cut
=============================================================

The findings DR-27 to DR-32 of the review of the closed corners are listed below with the runs and tests that cover them. The ring's second cut landed with its thirteenth attempt (doc/notes/ring-second-cut.md, section 5), and random_jitter is the one row resting on it that stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-27
     - The first-cut ring's seven tails run at 0.09 to 0.27 mA, and the estimate at typical gives 12.8 ps from the ring alone against 6 ps.
     - high
     - Second cut of the ring with the current in the mixer and the shared cells and filtered line copies, landed as attempt 13. It brings the model bench's estimate from 13.22 to 8.65 ps at typical, of which the mixer gives 7.81 ps against its 3.0 ps budget.
     - model row random_jitter at typical, with the shares printed by source against the budget (rj_mixer_ps to rj_dividers_ps); vco_power row (12.45 mW at typical); whole configuration run of attempt 13 and CI-10 (README); doc/notes/ring-second-cut.md. Open: random_jitter is pending.
   * - DR-28
     - A filter resistor that carries the tail bases' current drops volts once bypass falls, which the calibration never sees.
     - high
     - The vco_bypass bench prints the frequency move from bypass high to 10 us after bypass falls, and the band settling time with bypass high and the filter capacitance in place.
     - rows vco_bypass_move (at most 1%) and vco_band_settle (at most 80 ns) at every corner; doc/notes/vco-bypass-bench.md. The bench failed the second cut's attempt 10 at every corner and attempts 11 and 12 at slow_hot; attempt 13 meets both rows at the three corners (move at most 0.607%, settling at most 62.7 ns, doc/notes/ring-band-settling-bypass.md).
   * - DR-29
     - The plan asserted bypass only from precharge.
     - medium
     - The logic already holds bypass high from reset and after a loss of REFCLK to the end of the gain count. The logic bench now checks it on every cycle, and the reset test counts bypass errors.
     - logic bench cases cold_start, reference_lost and reset_bypass (failures counts them); four broken RTL copies each caught (doc/notes/logic-bypass-checks.md)
   * - DR-30
     - A line filter given by its pole alone lets its resistor's noise exceed the lines' share.
     - medium
     - The estimate takes each line's noise with .noise at the node that the cells see, so every filter resistor is among its sources, and prints the two lines' root sum.
     - row vco_line_jitter (at most 1.0 ps, typical): 0.73 ps on the second cut in the model bench (8.34 ps on the first cut); doc/notes/jitter-estimate-faults.md
   * - DR-31
     - A 37 to 1 tail mirror loses 37/beta of its current, which moves with temperature.
     - medium
     - Tail-line followers in the second cut remove the base-current term, and with the swing reference retuned the landed attempt 13 gives 0.605, 1.299 and 1.527% at typical, slow_hot and fast_cold.
     - row vco_drift_temperature at every corner; doc/notes/ring-drift-slow-hot.md
   * - DR-32
     - A transient noise run read as a spectrum needs about 100 us of records.
     - medium
     - `make ring-noise` compares the period jitter of about 1000 cycles of the free-running ring, with seeded trrandom sources sized from the white part of .noise, against the white part of the estimate, with a noiseless run of the same deck as the floor.
     - make ring-noise at typical on the first-cut ring: 1.90 and 1.86 dB below the estimate in two runs, floor 41.4 and 41.3 dB down (doc/notes/ring-noise-cross-check.md). On attempt 11 of the second cut, 0.82 dB from the estimate with the floor 35.5 dB down (branch tree of commit fc2b299), and on the landed attempt 13, 0.81 dB with the floor 27.6 dB down (commit 3e78b78).


8. Review of the drawn divider, the flow and the datasheet, and of the two modes
================================================================================

The findings DR-33 to DR-40 of the review of the drawn divider, the flow, the datasheet and the plan of the half-integer ratio and the duty-cycle corrector are listed below with the runs and tests that cover them. Where the covering part is not built yet, the row of signoff/pending that stands for it is named.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-33
     - A half-mode trim written for the ratio 2N + 1 while the gain count scales with N + 0.5 gives codes of 34 to 43, so every half-mode cold start sets cal_err.
     - high
     - The half-mode trim is icp = round(K_half (N + 0.5) / count) - 1, so that at equal gain the half-mode code equals the integer code to within the ratio of the constants.
     - logic bench cases half_cold_start (every corner and ratio), half_code_matches_integer, half_write_in_lock and half_reference_lost; row half_cold_start_lock at every corner. Because K_half is 0.92 K, the half-mode code is K_half/K of the integer code at equal gain (19 against 18 in the case), so the case checks that the gain counts scale as (N + 0.5)/N and that the code is the one K_half gives; doc/notes/half-mode-loop-model.md
   * - DR-34
     - The integer trim constant in half mode, with Rz doubled and sampling at 50 MHz, centres the loop near 4.36 MHz and puts the budget's edge at 5.42 MHz.
     - medium
     - A half-mode constant K_half from the sampled model, judged on its own stack.
     - rows half_loop_bandwidth and half_loop_peaking at every corner, the worst over the three ratios and the gain count off by one either way; K_half = 37.68 in rtl/ and in model/gendramclock/cases.py, tested against 3.96 MHz in tests/; doc/notes/half-mode-loop-model.md
   * - DR-35
     - A corrector stepping one LSB every 20 ns behind a 1 MHz detector pole oscillates by +/- 3.6 LSB.
     - high
     - Detector pole near 1 MHz, one step every 32 REFCLK cycles, a 6-bit code reaching +/- 5.5% in steps of at most 0.2%.
     - Not built: the corrector stands in signoff/pending as duty_cycle_corrector.
   * - DR-36
     - Swapping the comparator's inputs on alternate decisions cannot cancel its offset.
     - medium
     - The offset is trimmed at start by a DAC of 1 mV or finer, and the swap stays as a stuck-comparator check.
     - Not built: duty_cycle_corrector in signoff/pending.
   * - DR-37
     - A trim of both edges moves the rising-edge I/Q spacing by half its correction.
     - medium
     - The trim moves only the falling edge through the pull-down strength.
     - Not built: duty_cycle_corrector in signoff/pending.
   * - DR-38
     - The first cut's vg capacitor returned to AVSS, and a 10 mV sine on AVDD left spurs of -21.5, -11.4 and -19.8 dBc at ck_i.
     - high
     - The ring's second cut returns the vg capacitors to AVDD.
     - The second cut carries the fix. `make supply-noise` has not been run on it, so the datasheet's supply-noise section is still the first cut's.
   * - DR-39
     - The flow's setup slack at the slow library was 3 ps on the VCO/8 counter's carry chain, and the clk_mc period was typed in two files.
     - low
     - The counter's binary count is split into two 6-bit halves with a registered carry, and flow/config.mk sets the clk_mc period once for the SDC and abc.
     - flow rows; tests/test_gray_counter.py; doc/notes/flow-counter-margin.md. `make flow` on a clean clone of commit d882a55 gave 0.142 ns of setup slack at the slow library, on a recovery check of the VCO/8 loss detector, with the counter at about 0.17 ns.
   * - DR-40
     - The datasheet's first line named a build folder of one machine and an uncommitted tree.
     - low
     - The datasheet is generated from a clean clone's run of a named commit, with the folder given relative to the project.
     - make datasheet from the clean-clone run named in the datasheet's first line, read from build/signoff relative to the project, with the half-mode rows in a table of their own (section 2.5).
