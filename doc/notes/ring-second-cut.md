# Ring second cut for noise

## 1. Design

The second cut puts the ring's current where its impulse sensitivity is. The mixer and the three delay cells that both paths share (xd1 to xd3) are three units each, and the three cells of the long path alone (xd4 to xd6) stay at one unit. A unit is the first cut's cell: a 0.09 to 0.27 mA tail (npn13G2 Nx=2 over 740 ohm rppd), a pair at Nx=1 and PMOS loads of w=12u, l=0.45u, ng=6. vco_delay and vco_mixer take a `units` parameter that scales the pair, the tail, its degeneration width and the loads together, so swing and current density stay those of one unit and the mixer's output swing equals a delay cell's. In the mixer the weight network (weight diodes, split pair, steering pair and their resistors) scales with the units as well. The weight is a current ratio, but the diodes' shot noise reaches the output through the split pair, whose transconductance grows with the tail (see the note on mixer noise of the second cut). The steering degeneration is 363 kohm over units (360 kohm up to attempt 11). Each three-unit node (mx, n1, n2, n3) carries 24 fF of cap_cmim a side, the wire and pin load of two more units, so the bands keep the first cut's span.

The ring's bias lines are filtered copies. The OTA's gate node vg keeps 1 pF, now returned to AVDD, and still drives the replica, so the swing loop is unchanged. The ring's loads see vgf, behind 1.14 Mohm of rhigh on 7 pF of cap_cmim returned to AVDD (DR-38), 20 kHz (800 kohm on 10 pF up to attempt 11). The tail master now takes its base from an sg13_hv follower (xn_ha) on its own collector, so the DAC current reaches the master whole and the base-current term of DR-31 is gone. The ring's tail bases (vt) are driven by a second follower (xn_hb, ten times xn_ha with ten times its 10 uA sink, for the ring's 30 tail units against the master's and replica's 3), whose gate vmf sits behind 8 Mohm on 1 pF to AVSS (800 kohm on 10 pF up to attempt 10, 4 Mohm on 2 pF in attempt 11), and a diode-connected npn13G2 keeps the master's Vce inside the model's 1.6 V. Neither filter resistor carries DC current. A PMOS switch (vm) and a transmission gate (vg) short the resistors while bypass is high.

The swing reference draws 5 uA of its 25 uA from AVDD (xr_sup, 440 kohm), a fifth of the swing where the first cut drew a third, and xr_sw (12 kohm) holds the swing at 0.3 V. The node capacitors are flat over temperature, so the first cut's share made the ring faster when hot (see the note on oscillator drift at slow_hot after the second cut).

The band DAC is the cell vco_band_dac. The helper raises its output by one NMOS Vgs, so its three upper bit switches are widened with their weight and its mirrors, the reference diode and the fixed line get two fingers a unit (see the note on band DAC headroom under the tail line helper).

## 2. Attempts

The attempts ran on a branch that was merged into main with attempt 13 (merge commit d5b9967), so the commits named below are in the project's history. The device lines of attempt 10 that differ from the first cut, and those of attempt 11 that differ from attempt 10, are listed in section 6, so that both can be rebuilt. The sizes that changed between attempts are listed in the following table. Filters are 800 kohm rhigh on 10 pF in attempts 1 to 10. Attempt 11 keeps attempt 10's sizes and changes the vm filter and the bypass circuits only (section 5). Attempt 12 was a variant of attempt 11 at slow_hot only. Attempt 13 changes the filters, the master and the bypass circuits again and the steering degeneration by 0.9%, and it is the one that landed (section 5). The steering degeneration is given as the resistance of one unit, which the mixer divides by its units from attempt 6 on.

| Attempt | Commit | Shared cells and mixer | Node load | Weight network | Steering degeneration | AVDD share of the swing | Helpers (xn_ha, xn_hb) | DAC |
|---|---|---|---|---|---|---|---|---|
| 1 | 86933ea | 3 units | none | 1 unit | 200 kohm | 11 uA, 207 kohm | 4u/1u, 40u/1u | first cut |
| 2 | 74c08e7 | 3 units | 24 fF a side | 1 unit | 206 kohm | 11 uA, 207 kohm | 4u/1u, 40u/1u | first cut |
| 3 | f8b2f33 | 3 units | 24 fF a side | 1 unit | 245 kohm | 11 uA, 207 kohm | 4u/1u, 40u/1u | first cut (not run alone) |
| 4 | eefa816 | 3 units | 24 fF a side | 1 unit | 245 kohm | 11 uA, 207 kohm | 20u/1u, 200u/1u | bit switches 16u, 8u, 4u; mirrors two fingers a unit |
| 5 | 29c3c16 | 3 units | 24 fF a side | 1 unit | 285 kohm | 11 uA, 207 kohm | 20u/1u, 200u/1u | as 4 |
| 6 | 806fe67 | 3 units | 24 fF a side | 3 units | 285 kohm | 11 uA, 207 kohm | as 4 | as 4 |
| 7 | 981a292 | 3 units | 24 fF a side | 3 units | 285 kohm | 7 uA, 321 kohm | as 4 | as 4 |
| 8 | 6b67eeb | 3 units | 24 fF a side | 3 units | 285 kohm | 3 uA, 733 kohm | as 4 | as 4 |
| 9 | be4cfbd | 3 units | 24 fF a side | 3 units | 351 kohm | 5 uA, 440 kohm | as 4 | as 4 |
| 10 | 626f7d7 | 3 units | 24 fF a side | 3 units | 360 kohm | 5 uA, 440 kohm | as 4 | as 4 |
| 11 | 11dad2e, 8820739 | as 10 | as 10 | as 10 | as 10 | as 10 | as 10 | as 10 |
| 13 | a1dcae7, ac75736 | as 10 | as 10 | as 10 | 363 kohm | as 10 | as 10 | bit-switch pull-ups 4, 2 and 1 um for bits 5 to 3 |

The vco bench figures of each attempt are listed in the following table (signoff sim, bench vco, schematic, run folders under /work/runs/ring named by attempt and corner, for example a10_vco_slow_hot; attempt 13 from its whole configuration run, section 5).

| Attempt | Corner | fmin_ghz | fmax_ghz | overlap_pct | step_pct | halfspan_pct | kvco_min_pct | kvco_max_pct |
|---|---|---|---|---|---|---|---|---|
| 1 | typical | 2.8017 | 5.9408 | 23.006 | 2.1548 | 8.3866 | 22.486 | 24.783 |
| 2 | typical | 1.8927 | 4.1198 | 14.361 | 2.2958 | 7.104 | 14.576 | 16.511 |
| 2 | slow_hot | 1.6241 | 2.9900 | 13.934 | 4.7937 | 6.7681 | 14.095 | 15.559 |
| 4 | typical | 1.9043 | 4.6194 | 13.137 | 2.3010 | 6.4124 | 13.230 | 15.405 |
| 4 | slow_hot | 1.6426 | 3.8265 | 11.871 | 2.2559 | 5.7794 | 12.222 | 14.550 |
| 4 | fast_cold | 2.1747 | 5.3781 | 13.566 | 2.3494 | 6.6514 | 13.617 | 16.094 |
| 5 | typical | 1.9085 | 4.6107 | 12.424 | 2.2958 | 6.0847 | 12.485 | 14.596 |
| 5 | fast_cold | 2.1798 | 5.3688 | 12.775 | 2.3544 | 6.3208 | 12.924 | 15.237 |
| 7 | typical | 1.9041 | 4.7425 | 13.683 | 2.349 | 6.669 | 13.707 | 15.776 |
| 9 | slow_hot | 1.639 | 3.88 | 11.796 | 2.309 | 5.9835 | 12.171 | 14.19 |
| 9 | fast_cold | 2.2041 | 5.6127 | 13.202 | 2.4197 | 6.3048 | 13.264 | 15.098 |
| 10 | typical | 1.9114 | 4.7382 | 12.637 | 2.3516 | 6.2074 | 12.739 | 14.667 |
| 10 | slow_hot | 1.6395 | 3.8791 | 11.706 | 2.3171 | 5.9341 | 12.059 | 14.095 |
| 10 | fast_cold | 2.2046 | 5.6114 | 13.081 | 2.4081 | 6.2766 | 13.187 | 14.99 |
| 13 | typical | 1.9224 | 4.7652 | 12.588 | 2.3642 | 6.1909 | 12.685 | 14.671 |
| 13 | slow_hot | 1.6477 | 3.8916 | 11.612 | 2.3150 | 5.9202 | 12.026 | 14.100 |
| 13 | fast_cold | 2.2193 | 5.6505 | 12.998 | 2.4182 | 6.2468 | 13.180 | 14.974 |

The drift benches gave the figures in the following table (signoff sim, schematic, run folders under /work/runs/ring named by attempt, bench and corner). The limits are 2% over temperature and 0.5% over supply.

| Attempt | Bench | Corner | Band | Figure | First cut |
|---|---|---|---|---|---|
| 4 | vco_drift | slow_hot | 43 | 3.704% | 1.850% |
| 5 | vco_drift | typical | 29 | 0.482% | 0.306% |
| 5 | vco_drift | fast_cold | 18 | 3.754% | 5.396% |
| 5 | vco_supply | typical | 29 | 0.134% | |
| 5 | vco_supply | slow_hot | 43 | 0.208% | |
| 5 | vco_supply | fast_cold | 18 | 0.081% | |
| 7 | vco_drift | slow_hot | 41 | 2.769% | 1.850% |
| 7 | vco_drift | fast_cold | 17 | 2.928% | 5.396% |
| 8 | vco_drift | slow_hot | 43 | 0.437% | 1.850% |
| 8 | vco_drift | fast_cold | 16 | 0.067% | 5.396% |
| 8 | vco_drift | typical | 27 | 1.343% | 0.306% |
| 8 | vco_supply | slow_hot | 43 | 0.484% | |
| 8 | vco_supply | typical | 27 | 0.376% | |
| 8 | vco_supply | fast_cold | 16 | 0.639% | |
| 9 | vco_drift | slow_hot | 42 | 1.361% | 1.850% |
| 9 | vco_drift | fast_cold | 17 | 1.590% | 5.396% |
| 9 | vco_supply | fast_cold | 17 | 0.382% | |
| 10 | vco_drift | typical | 27 | 0.575% | 0.306% |
| 10 | vco_supply | slow_hot | 42 | 0.185% | |
| 10 | vco_supply | typical | 27 | 0.241% | |

Attempt 1 ran far too fast (see the note on ring speed with three-unit cells). Attempt 2 lost the top bands at slow_hot to the DAC's headroom (see the note on band DAC headroom under the tail line helper). Attempt 4 meets every coverage row at the three corners and meets kvco_min at slow_hot (12.22 %/V, pending in the first cut), but its chord reaches 15.41 %/V at typical and 16.09 %/V at fast_cold. Its spread over bands and corners is 12.22 to 16.09 %/V (1.32:1), wider than the 12 to 15 %/V window (1.25:1), so the steering degeneration alone cannot meet both ends. Attempt 5 raises the degeneration to 285 kohm. The chord moved only as about the 0.36 power of the degeneration (16.09 to 15.24 %/V at fast_cold for 1.16 times the resistance), so fast_cold still misses 15 %/V, while typical now meets every row.

Attempt 6 scales the mixer's weight network with its units for the mixer's noise (section 4). Its chord was measured only together with attempt 7's swing share, at typical, where it rose by about 8% against attempt 5 (13.71 to 15.78 %/V). Which of the two changes raised it was not separated. Attempts 7 and 8 cut the AVDD share of the swing reference for the drift at slow_hot and fast_cold. Attempt 8 nulls the temperature slope but loses the supply compensation at fast_cold (0.639%), so attempt 9 keeps 5 uA, which meets the temperature row at slow_hot and fast_cold and the supply row at fast_cold. Attempt 9 also raises the degeneration by 1.23 times to bring the chord back by the 0.36 power law, which left fast_cold at 15.10 %/V. Attempt 10 raises it by another 2.5% and meets both chord rows at slow_hot and fast_cold by narrow margins (12.06 %/V and 14.99 %/V). Its drift at slow_hot and fast_cold and its supply drift at fast_cold were run on attempt 9 only. The bench holds the control at zero, where the steering degeneration carries no current.

The chord falls with the band at every corner, which a steering current that is fixed while the tail grows with the code would explain (not tested). At typical attempt 7 gave 15.77 %/V at band 0 and 13.71 %/V at band 63 (1.15:1), and the process corners add about 4% each way, so the spread over bands and corners nearly fills the 1.25:1 window by itself. Attempt 10 gives 12.06 to 14.99 %/V over slow_hot and fast_cold (1.24:1), inside the window with under 1% to spare at each end. A steering current that rises slightly with the band code, for example a share of the band DAC's current, would narrow the spread over bands and was not tried.

## 3. Power

A hand operating point of attempt 2 at typical, band 34 (3.21 GHz at zero control), gave 4.83 mA from AVDD for the vco alone, 12.07 mW, against 14 mW (/work/runs/ring/hand/op34.sp, the bench's deck with div2_quad's supply on its own source). Attempt 4 adds about 4% to the tail at each band through the wider DAC mirrors. Attempt 6 adds two more units of the weight network (about 0.2 mA, 0.5 mW), and attempts 7 to 9 take 6 uA less from the swing reference. None of these was measured one by one. The vco_bypass bench gave 12.40 mW at typical at band 27 for attempt 11 (bypass low, /work/runs/ring2/a11c_byp_typical), against 14 mW, and 11.28 mW at fast_cold at band 17 (/work/runs/ring2/a11c_byp_fast_cold). Attempt 10 drew 4.96 mA from AVDD at typical at band 27 with bypass high, 12.4 mW (the bench's bypass-high run in /work/runs/ring2/spec_a10). The first cut gives 8.54 mW (vco_power in CI-8).

## 4. Random jitter

The estimate is run at typical with the nominal loop (`benches/jitter.py --typical RUNFOLDER`, 10 kHz to 50 MHz, against 6 ps). Attempt 4 gave 9.65 ps at band 29 (/work/runs/ring/a4_jitter, tree of commit a80a66b) and attempt 6 gave 8.31 ps at band 27 (/work/runs/ring/a6_jitter, commit 806fe67, with the estimate's mended crossing count, see the note on the crossing count of the impulse sensitivity run). Attempt 10 gave 8.32 ps at band 27 (/work/runs/ring/a10_jitter, commit 626f7d7), so its weaker steering and smaller swing share changed nothing that the estimate resolves. In the model bench at typical, with the trimmed loop, attempt 10 gave 8.70 ps (mixer 7.84, delay cells 3.64, lines 0.58 ps, /work/runs/ring2/spec_a10). Attempt 11 gave 8.33 ps stand-alone, with vg 0.43 ps and vm 0.42 ps, so its vm filter of 4 Mohm on 2 pF adds 0.1 ps to the vm line and the lines give 0.60 ps against 1.0 ps (/work/runs/ring2/a11_jitter, commit 11dad2e). The shares are listed in the following table beside the first cut's, which main's earlier estimate gave (12.85 ps).

| Source | Attempt 10 | Attempt 6 | Attempt 4 | First cut |
|---|---|---|---|---|
| Ring, mixer | 7.50 ps | 7.48 ps | 9.07 ps | 9.12 ps |
| Ring, delay cells | 3.50 ps | 3.49 ps | 3.17 ps | 4.04 ps |
| Ring, vg | 0.43 ps | 0.43 ps | 0.42 ps | 7.24 ps |
| Ring, vm | 0.31 ps | 0.31 ps | 0.35 ps | 3.56 ps |
| Bias after the low-pass | 0.70 ps | 0.81 ps | 0.76 ps | 0.68 ps |
| Pump | 0.08 ps | 0.08 ps | 0.08 ps | 0.08 ps |
| Rz | 0.17 ps | 0.17 ps | 0.17 ps | 0.17 ps |
| Reference, dividers | 0.02 ps | 0.02 ps | 0.02 ps | 0.02 ps |
| Total | 8.32 ps | 8.31 ps | 9.65 ps | 12.85 ps |

The mixer's share did not move with its threefold tail in attempt 4 because of its weight network, which had stayed at one unit. At the mixer's worst point the weight diodes gave 73% of its output noise and the split pair 19% (see the note on mixer noise of the second cut). Attempt 6 scales the network with the units, which halved the mixer's peak white density (33.9 to 16.2e-23 A2/Hz) and cut its share to 7.48 ps. At the same point the diodes then give 48%, the split pair 35% and the loads 14% (/work/runs/ring/hand/mxnoise6). The delay cells' share rose from 3.17 to 3.49 ps because the point moved from band 29 to band 27, where the tails are smaller.

The split noise reaches the output only while the two paths drive the mixer in opposite directions (points 2 to 5 of 12), so the remaining levers are a smaller phase difference between the paths at the mixer and more charge on the mixer node (a mixer of more units with its node load). Neither was tried in this pass. A weight network of twice the mixer's units would cut only the diodes' part, about a quarter of the mixer's variance, for another 0.5 mW.

## 5. State

Attempt 13 has landed (merge commit d5b9967 and commit ac75736). It meets every row that the first cut met and vco_kvco_min, vco_drift_temperature and vco_line_jitter, which the first cut missed, and it misses random_jitter (8.65 ps against 6 ps in the model bench at typical), the one row that stays pending. Attempts 10 and 11 are kept below for the record.

### Whole configuration run of attempt 10
Attempt 10 was merged with main's tree of commit addb21c, its loop clock seeds were made again by `make seed` at each corner, and the band DAC slip's patch was moved to the new mirror lines. `signoff run` of the whole configuration on that tree (commit d4aa450, 8 cores beside a ring-noise run, /work/runs/ring2/spec_a10) passed 36 of 45 spec items in 2950 s, and its fault stage was stopped. It gave the vco figures of section 2 again to the printed digits, vco_kvco_min and vco_drift_temperature met at every corner (drift 0.575, 1.362 and 1.587% at typical, slow_hot and fast_cold, supply drift 0.241, 0.185 and 0.374%), vco_line_jitter 0.58 ps and the estimate at 8.70 ps. vco_dividers found no failing divider (fmax_all 5.07, 4.16 and 5.99 GHz, quadrature margin 17.6, 13.5 and 20.8 GHz), tspc no bad state, the divider bench CI-8's figures, and the model bench's loop rows stayed within their limits (bandwidth 3.81, 4.48 and 3.74 MHz, peaking 1.00, 0.81 and 1.20 dB). Three faults were found.
- The vco_bypass bench failed at every corner, because the filters' capacitors stay on the lines while bypass is high (see the note on band settling of the second cut with bypass high).
- The loop bench's whole deck ran 3.98% fast at typical and 7.13% at fast_cold against the probes, and at fast_cold the transistor run missed the model (locked = 0). The solver's 1 Gohm shunt on the load devices' inner nodes pulled the filtered vg line 17 mV low (see the note on the solver shunt on the ring's filtered lines).
- The loop bench at slow_hot stopped on the operating point of its common-mode probe at the higher common mode. The cause was not found. With attempt 11 and the 1 Tohm shunt the same probe converged.

### Attempt 11
Attempt 11 keeps attempt 10's ring and changes the circuits around its filters. The swing OTA gets nine more tails while bypass is high, the vm copy's filter is 4 Mohm on 2 pF, the bypass switches are wider, with a dummy on vmf, and a 1 Mohm keeper holds the off boost's emitter, whose float stopped the bench's held run at slow_hot. In the benches, every deck that holds the ring shunts at 1 Tohm, and the bias bench loads iptat7 with a copy of the second cut's reference diode (26 um, two fingers a unit), which moved the vco's reference current at typical from 20.096 to 20.148 uA. The loop clock seeds were made again (commit 8abcd75).

The figures of attempt 11 are listed in the following table. Every run is of the schematic, by signoff sim of the named bench (with the extracted divider where the bench uses it), by benches/jitter.py or by make ring-noise.

| Bench | Corner | Figures | Run folder |
|---|---|---|---|
| vco_bypass | typical | move 0.120%, settle 76.2 ns (up 64.3, down 76.2), 12.40 mW | a11c_byp_typical |
| vco_bypass | fast_cold | move 0.432%, settle 64.0 ns, 11.28 mW | a11c_byp_fast_cold |
| vco_bypass | slow_hot | failed, the step from band 42 down to band 10 still creeping by 0.785% over its last 20 ns | a11c_byp_slow_hot |
| loop | typical | whole deck +0.015% from the probes, locked 1, static phase 5.47 ps, spur -54.61 dBc, model error 6.50%, 30.75 mW | a11_loop_typ |
| loop | fast_cold | whole deck +0.096% from the probes, locked 1, static phase 1.05 ps, spur -59.87 dBc, model error 11.08%, 31.11 mW | a11_loop_fc |
| loop | slow_hot | whole deck -0.026% from the probes, locked 1, static phase 6.12 ps, spur -49.70 dBc, model error 11.28%, 32.04 mW | a11_loop_sh |
| vco | typical | fmin 1.9139, fmax 4.7425 GHz, overlap 12.625%, step 2.3532%, halfspan 6.2032%, kvco 12.745 to 14.667 %/V | a11_vco_typ |
| vco | slow_hot | fmin 1.6420, fmax 3.8811 GHz, overlap 11.676%, step 2.3095%, halfspan 5.9478%, kvco 12.083 to 14.111 %/V | a11_vco_sh2 |
| vco | fast_cold | fmin 2.2072, fmax 5.6163 GHz, overlap 13.094%, step 2.4154%, halfspan 6.255%, kvco 13.166 to 14.9999 %/V | a11_vco_fc |
| estimate | typical | 8.33 ps, lines 0.60 ps | a11_jitter |
| make ring-noise | typical | L(1 MHz) -75.58 dBc/Hz against the estimate's white -76.40 dBc/Hz (0.82 dB), floor 35.5 dB down, on commit fc2b299 | ringnoise11 |
| vco_drift | typical, slow_hot, fast_cold | 0.562, 1.355 and 1.603% at bands 27, 42 and 17 | a11_vco_drift_CORNER |
| vco_supply | typical, fast_cold | 0.236 and 0.361% | a11_vco_supply_CORNER |
| vco_supply | slow_hot | failed, the operating point at 2.625 V did not converge with any solver (the transient's own point, from the seed's .nodeset) | a11_vco_supply_slow_hot |
| vco_dividers | typical, slow_hot, fast_cold | no failing divider, fmax_all 5.076, 4.157 and 5.997 GHz, quadrature margin 17.57, 13.46 and 20.77 GHz | a11_vco_dividers_CORNER |

The run folders are under /work/runs/ring2, on the trees of commits 8820739 and 8abcd75, which differ in the loop clock seeds only, and the estimate on commit 11dad2e, before the keeper. The supply run at slow_hot is the one failure besides band settling. Its seed is solved with a 1 Gohm shunt (oscillator.SEED_OPTIONS), which on the second cut's lines gives a .nodeset some millivolts from the unshunted point, but with the seed's shunt at 1 Tohm it failed the same way (a11_seed12_supply_sh), so that is not its cause. The point failed on the tail master (timestep too small at the initial point, xq_m) and the cause was not found. Every vco row is met at the three corners, but kvco_max at fast_cold is met with 0.0001 %/V to spare, since the bias bench's reference current rose by 0.26%, so the chord's spread over bands must narrow before the ring lands.

At slow_hot the ring needs vg at 0.67 V at band 42, where the boosted OTA's NMOS pull-down leaves saturation, and after the step down to band 10 the master loop and the swing loop both settle with about 20 ns (hand run of the bench's settling deck, /work/runs/ring2/diag/sh). A variant with the OTA's NMOS mirror three times wider and the master capacitor halved (attempt 12, /work/runs/ring2/a12_byp_sh) still crept by 0.747%. A variant with the vb follower at four times its current, and one with the master capacitor at 2 pF, changed the settling at typical by a few ns only (hand runs c and d in /work/runs/ring2/diag). vco_band_settle therefore has three recorded attempts on the second cut (10, 11 and 12) and still misses at slow_hot, where the first cut settles in 60.1 ns. Because a row that is met now must stay met, the second cut cannot land until it settles there.

The next pass should find what holds the master loop and the swing loop at about 20 ns at slow_hot near band 10 (the band DAC's reference node, which keeps 10 pF while bypass is high, moved by under 0.4 mV over both steps at typical, /work/runs/ring2/diag/settle11, so it is not the cause there), then run the vco benches at the three corners and the whole configuration, and land the ring. The mixer's share of the jitter (7.5 ps against 3 ps) is the next step after it.

### Attempt 13
Attempt 13 keeps attempt 11's ring and changes what held the band settling at slow_hot and the supply point there (see the notes on band settling of the second cut with bypass high and on the vco supply run's operating point): the band DAC's bit switches get pull-ups sized to their gates, vm carries 0.5 pF and its copy is filtered by 8 Mohm on 1 pF, vg's copy by 1.14 Mohm on 7 pF (both still 20 kHz), the OTA's boost is switched at its base with a weak pull-down, and a diode-connected npn13G2 takes a Vbe off the master's Vce, which the follower had set near 1.65 V against the model's vce_max of 1.6 V. The steering degeneration rises by 0.9% (705 um, 363 kohm over units), which the 0.36-power law of section 2 put at 0.3% off the chord, to centre it in the 12 to 15 %/V window: kvco_max at fast_cold went from 14.9999 to 14.974 %/V and kvco_min at slow_hot from 12.083 to 12.026 %/V, together with the diode.

`signoff run` of the whole configuration on the branch's commit 3e78b78, which is attempt 13 before the weak pull-down, with its loop clock seeds made again by `make seed`, passed 40 of 45 spec items in 2618 s on 8 cores beside make ring-noise, and caught the three planted faults in 1295 s (build/signoff of the branch's worktree /work/wt/ring2). It failed random_jitter and pump_slope, both pending, and the vco_bypass bench, whose held run found no operating point at typical and slow_hot and whose move at fast_cold was 1.835%. The weak pull-down (commit ac75736) mends both (see the note on band settling, section on the bypass release). Every other row was met, with the figures in the following table.

Every figure in the table is of the schematic, with the extracted div2_quad where the bench uses it.

| Bench | Figures at typical / slow_hot / fast_cold |
|---|---|
| vco | fmin 1.9224 / 1.6477 / 2.2193 GHz, fmax 4.7652 / 3.8916 / 5.6505 GHz, overlap 12.59 / 11.61 / 13.00%, step 2.364 / 2.315 / 2.418%, halfspan 6.191 / 5.920 / 6.247%, kvco 12.685 to 14.671, 12.026 to 14.100 and 13.180 to 14.974 %/V |
| vco_drift, vco_supply | 0.605 / 1.299 / 1.527% at bands 27, 42 and 16, supply 0.229 / 0.207 / 0.366% |
| vco_dividers | no failing divider, fmax_all 5.105 / 4.172 / 6.036 GHz, quadrature margin 17.54 / 13.44 / 20.73 GHz |
| loop | locked at the three corners, static phase 2.33 / 4.53 / 4.93 ps, spur -54.28 / -49.61 / -62.32 dBc, model error 6.03 / 11.63 / 11.44%, 30.84 / 32.16 / 31.06 mW |
| model | bandwidth 3.867 / 4.501 / 3.676 MHz, peaking 0.99 / 0.82 / 1.21 dB, estimate 8.65 ps at typical (mixer 7.81, delay cells 3.57, vg 0.52, vm 0.51, lines 0.73 ps) |
| vco_bypass (ac75736, signoff sim, /work/runs/ring2/a13b2_byp_CORNER) | move 0.156 / 0.415 / 0.607%, band settling 43.8 / 62.7 / 31.8 ns, vco 12.45 / 14.42 / 11.20 mW |

CI-10, .ci/run on a clean clone of commit ac75736 (six cores, 82.1 minutes), passed 43 of 45 spec items with random_jitter (8.65 ps) and pump_slope failing, both pending, and caught the three planted faults. Its figures are given in the README, section 2.

The stand-alone estimate at typical with the nominal loop (benches/jitter.py, the first step of make ring-noise on commit 3e78b78, /work/runs/ring2/ringnoise13/estimate) gave 8.34 ps, with the mixer at 7.53 ps, the delay cells at 3.45 ps and the lines at 0.69 ps (vg 0.48, vm 0.49 ps). The smaller filter capacitors raised the lines from attempt 11's 0.60 ps, within the 1.0 ps of vco_line_jitter.

## 6. Device lines of attempts 10 and 11

The lines below are those that attempt 10 adds or changes against main's spice (commit caed37b), file by file. Every removed first-cut line has a changed line of the same name here.

```
spice/vco.sp:

xp_ref  iptat iptat avdd avdd sg13_hv_pmos w=26u l=4u ng=26   $ 13 units of 1.54 uA, two fingers a unit for a low Vsd,sat under the DAC
xq_m    vm  vb  md1  avss npn13G2 Nx=1                        $ half of a unit tail, base from xn_ha
xc_vm   vm  avss cap_cmim w=26u l=26u                         $ 1 pF, dominant pole of the master loop

* ----------------------------------------------------------------------
* Tail line helper and low-pass
* ----------------------------------------------------------------------
* Both base lines hang from sg13_hv followers, so the DAC current reaches
* the master whole and no filter resistor carries base current. xn_hb is
* ten copies of xn_ha with ten times its sink, as the ring holds ten times
* the master's and replica's tail units, so both lines sit at one voltage.
xn_ha   avdd vm   vb   avss sg13_hv_nmos w=20u l=1u ng=5      $ master and replica bases, 3 units, wide for a low Vgs under the DAC
xr_ha   vb   avss avss rppd w=0.5u l=180u                     $ 95 kohm, 10 uA sink
xn_hb   avdd vmf  vt   avss sg13_hv_nmos w=200u l=1u ng=50    $ ring bases, 30 units
xr_hb   vt   avss avss rppd w=5u l=180u                       $ 9.5 kohm, 100 uA sink
xc_vt   vt   avss cap_cmim w=36u l=36u                        $ 2 pF holds the ring's bases against kickback

* The ring's copy is filtered at 20 kHz, far below the loop bandwidth.
xr_vmf  vm   vmf  avss rhigh w=0.5u l=247u                    $ 800 kohm, 20 kHz with xc_vmf
xc_vmf  vmf  avss cap_cmim w=82u l=82u                        $ 10 pF, above fp/C for the resistor's own noise
xp_vmf  vm   xbyp vmf avdd sg13_hv_pmos w=2u l=0.45u ng=1     $ shorts xr_vmf while bypass is high
xp_fix  vs  fg  avdd avdd sg13_hv_pmos w=26u l=4u ng=26       $ 20 uA
xr_sw   avdd vref avss rppd w=0.5u l=23.4u                    $ 12 kohm, 0.3 V below AVDD with both shares
xr_sup  vref avss avss rppd w=0.5u l=850u                     $ 440 kohm, 5 uA from AVDD, a fifth, as the node capacitors are flat over temperature
xq_rt   rt  vb   rtd  avss npn13G2 Nx=2
xc_vg   vg   avdd cap_cmim w=26u l=26u                        $ 1 pF integrates the OTA current, to AVDD as the loads' sources

* ----------------------------------------------------------------------
* Load gate low-pass
* ----------------------------------------------------------------------
* The replica keeps the unfiltered vg, so the swing loop is unchanged.
* xc_vgf returns to AVDD, so AVDD ripple does not reach the loads' gate
* drive. vg runs from 0.1 V to AVDD - 0.4 V, so the bypass is a full
* transmission gate.
xr_vgf  vg   vgf  avss rhigh w=0.5u l=247u                    $ 800 kohm, 20 kHz with xc_vgf
xc_vgf  vgf  avdd cap_cmim w=82u l=82u                        $ 10 pF, above fp/C for the resistor's own noise
xp_vgf  vg   xbyp vgf  avdd sg13_hv_pmos w=2u l=0.45u ng=1
xn_vgf  vg   byph vgf  avss sg13_hv_nmos w=2u l=0.45u ng=1
xp_bi   byph xbyp avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1    $ bypass high at AVDD level
xn_bi   byph xbyp avss avss sg13_hv_nmos w=1u l=0.45u ng=1
* The mixer and the cells both paths share carry nearly all of the ring's
* impulse sensitivity, so they get the current.
xmix    avdd avss n3_p n3_m n6_p n6_m mx_p mx_m vctrl_p vctrl_m vgf vt vco_mixer units=3
xd1     avdd avss mx_m mx_p n1_p n1_m vgf vt vco_delay units=3
xd2     avdd avss n1_p n1_m n2_p n2_m vgf vt vco_delay units=3
xd3     avdd avss n2_p n2_m n3_p n3_m vgf vt vco_delay units=3
xd4     avdd avss n3_p n3_m n4_p n4_m vgf vt vco_delay
xd5     avdd avss n4_p n4_m n5_p n5_m vgf vt vco_delay
xd6     avdd avss n5_p n5_m n6_p n6_m vgf vt vco_delay

* node loads
* Each three-unit node gets the wiring of two more units, so that its
* time constant stays that of one unit and the bands keep their span. The
* charge per swing, which sets the white phase noise, grows with it.
xc_mxp  mx_p avss cap_cmim w=4u l=4u                          $ 24 fF, two units of wire and pins
xc_mxm  mx_m avss cap_cmim w=4u l=4u
xc_n1p  n1_p avss cap_cmim w=4u l=4u
xc_n1m  n1_m avss cap_cmim w=4u l=4u
xc_n2p  n2_p avss cap_cmim w=4u l=4u
xc_n2m  n2_m avss cap_cmim w=4u l=4u
xc_n3p  n3_p avss cap_cmim w=4u l=4u
xc_n3m  n3_m avss cap_cmim w=4u l=4u
xw_vm      vm       avss cparasitic c=8f
xw_vb      vb       avss cparasitic c=6f
xw_vmf     vmf      avss cparasitic c=4f
xw_vt      vt       avss cparasitic c=20f
xw_vgf     vgf      avss cparasitic c=17f
xw_byph    byph     avss cparasitic c=3f
xw_vg      vg       avss cparasitic c=6f

spice/vco_band_dac.sp:

xp_base out fg  avdd avdd sg13_hv_pmos w=66u l=4u ng=66         $ band 0 current, 51 uA
xp_b5   d5  fg  avdd avdd sg13_hv_pmos w=64u l=4u ng=64
xp_b4   d4  fg  avdd avdd sg13_hv_pmos w=32u l=4u ng=32
xp_b3   d3  fg  avdd avdd sg13_hv_pmos w=16u l=4u ng=16
xp_b2   d2  fg  avdd avdd sg13_hv_pmos w=8u l=4u ng=8
xp_b1   d1  fg  avdd avdd sg13_hv_pmos w=4u l=4u ng=4
xp_b0   d0  fg  avdd avdd sg13_hv_pmos w=2u l=4u ng=2         $ 1.54 uA least significant bit
xp_s5   out xb5   d5 avdd sg13_hv_pmos w=16u l=0.45u ng=4     $ wide on the upper bits, whose drop eats the mirror's headroom
xp_s4   out xb4   d4 avdd sg13_hv_pmos w=8u l=0.45u ng=2
xp_s3   out xb3   d3 avdd sg13_hv_pmos w=4u l=0.45u ng=1

spice/vco_delay.sp:

.subckt vco_delay avdd avss in_p in_m out_p out_m vg vt units=1

* A cell of several units keeps the swing and the current density of one
* unit, so only its charge per swing grows.
xm_p   out_p vg avdd avdd sg13_hv_pmos w={12u*units} l=0.45u ng={6*units}   $ 1.1 to 3.2 kohm a unit in triode, gate set by the replica
xm_m   out_m vg avdd avdd sg13_hv_pmos w={12u*units} l=0.45u ng={6*units}
xq_p   out_m in_p tail avss npn13G2 Nx={units}              $ 0.09 to 0.27 mA a unit
xq_m   out_p in_m tail avss npn13G2 Nx={units}
xq_t   tail vt deg avss npn13G2 Nx={2*units}                $ twice the Nx=1 master a unit, at equal current density
xr_t   deg avss avss rppd w={1u*units} l=2.6u               $ 740 ohm over units, 0.2 V at the top band

spice/vco_mixer.sp:

.subckt vco_mixer avdd avss s_p s_m l_p l_m out_p out_m vctrl_p vctrl_m vg vt units=1

* Units scale every device, the weight network too. The weight is a
* current ratio, but the diodes' shot noise reaches the output through the
* split pair's transconductance, which grows with the tail.
xm_p   out_p vg avdd avdd sg13_hv_pmos w={12u*units} l=0.45u ng={6*units}   $ as vco_delay, total current equals one delay tail of equal units
xm_m   out_m vg avdd avdd sg13_hv_pmos w={12u*units} l=0.45u ng={6*units}
xq_sp  out_m s_p ts avss npn13G2 Nx={units}
xq_sm  out_p s_m ts avss npn13G2 Nx={units}
xq_lp  out_m l_p tl avss npn13G2 Nx={units}
xq_lm  out_p l_m tl avss npn13G2 Nx={units}
xq_ws  ts wb tail avss npn13G2 Nx={units}
xq_wl  tl wa tail avss npn13G2 Nx={units}
xq_t   tail vt deg avss npn13G2 Nx={2*units}
xr_t   deg avss avss rppd w={1u*units} l=2.6u               $ 740 ohm over units, as in vco_delay
xq_da  avdd avdd wa avss npn13G2 Nx={units}
xq_db  avdd avdd wb avss npn13G2 Nx={units}
xr_da  wa avss avss rppd w={0.5u*units} l=56u                 $ 29 kohm over units, 60 uA a unit
xr_db  wb avss avss rppd w={0.5u*units} l=170.6u              $ 88 kohm over units, 20 uA a unit
xq_cp  wa vctrl_p ep avss npn13G2 Nx={units}
xq_cm  wb vctrl_m em avss npn13G2 Nx={units}
xr_tp  ep avss avss rppd w={0.5u*units} l=155.4u              $ 80 kohm over units, 10 uA a side a unit
xr_tm  em avss avss rppd w={0.5u*units} l=155.4u
xr_dg  ep em   avss rppd w={0.5u*units} l=699u                $ 360 kohm over units, carries nothing at balance, sets the chord against the stronger shared path
```

### Lines of attempt 11 against attempt 10

The lines below are those that attempt 11 adds or changes against attempt 10, file by file. Besides these, rshunt=1e9 becomes rshunt=1e12 in the solver list of model/gendramclock/ngspice.py and in benches/loop_transistor.sp, dividers.sp, supply_noise.sp and ring_noise.sp, and the band DAC slip patch (tests/faults/band_dac_slip.patch) swaps the lines xp_b5 and xp_b4 as they stand in attempt 10.

```
spice/vco.sp:

* While bypass is high xc_vmf hangs on vm, so it is kept small for the
* master loop to settle a band step within 80 ns. The switch's channel
* charge lands on vm, which the master loop holds, and the dummy takes
* back what reaches vmf.
xr_vmf  vm   vmf  avss rhigh w=0.5u l=1235u                   $ 4 Mohm, 20 kHz with xc_vmf
xc_vmf  vmf  avss cap_cmim w=37u l=37u                        $ 2 pF, master loop near 8 ns with it in bypass
xp_vmf  vm   xbyp vmf avdd sg13_hv_pmos w=8u l=0.45u ng=2     $ about 1 kohm, 2 ns with xc_vmf
xp_vmd  vmf  byph vmf avdd sg13_hv_pmos w=4u l=0.45u ng=1     $ dummy, half the switch
* While bypass is high vg also carries xc_vgf, so nine more tails raise
* the OTA's transconductance and slew with the capacitance.
xq_ax   at   vs   axd avss npn13G2 Nx=9                       $ 180 uA more while bypass is high
xr_ax   axd  axs  avss rppd w=4.5u l=19u                      $ 1.1 kohm, nine tails' degeneration
xn_ax   axs  byph avss avss sg13_hv_nmos w=10u l=0.45u ng=2   $ enables the boost, 0.1 kohm on
xr_axk  axs  avss avss rhigh w=0.5u l=309u                    $ 1 Mohm keeps the off boost's emitter from floating

xp_vgf  vg   xbyp vgf  avdd sg13_hv_pmos w=16u l=0.45u ng=4    $ with xn_vgf shorts xr_vgf while bypass is high
xn_vgf  vg   byph vgf  avss sg13_hv_nmos w=16u l=0.45u ng=4    $ about 0.3 kohm together, 3 ns with xc_vgf
xw_xbyp    xbyp     avss cparasitic c=5f
xw_byph    byph     avss cparasitic c=5f
xw_axd     axd      avss cparasitic c=2f
xw_axs     axs      avss cparasitic c=2f

benches/bias.sp:

xd7    l7  l7  avdd avdd sg13_hv_pmos w=26u l=4u ng=26    $ vco reference input (xp_ref), two fingers a unit
```
