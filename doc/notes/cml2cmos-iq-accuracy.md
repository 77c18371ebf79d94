# cml2cmos I/Q accuracy at slow_hot

## Seen
The divider bench (signoff sim of signoff/gendramclock.toml, bench divider, slow_hot, 20 samples, div2_quad extracted from build/layout/div2_quad.gds, working tree at 3250793) was run again with the three-stage converter. The spread of (ck spacing - CML spacing) over the samples, which is the converters' own share, was 3.22 deg sigma, and the duty at ck_i and ck_q averaged 48.81% with a sigma of 0.69% (47.14 to 50.35%). Sample 2 gave no figures, because its transient operating point failed. The converters took 319 ps from the CML crossing to the ck crossing.

## Cause
In the three-stage converter the first self-biased inverter sees only about 0.5 V peak to peak at its gate, and the cross-coupled pair that combined the two halves held the next nodes at full swing. Moved onto the first inverter's outputs in a two-stage trial, the pair fought the inverter, and that stage alone took 137 ps with an I to Q difference of 8 ps in one sample. Without the pair the first stage still takes about 100 ps, so any difference in drive or swing between the I and Q converters moves the edge.

The share of each device group was found on the two-stage trial (attempt 3 below) with copies of the kit's mismatch libraries, each with one group's sigmas set to zero. These copies were kept in the run folder for this purpose and are not used by any bench. Each sigma below comes from 10 to 19 samples, so it is known to about 20%.

| Mismatch off | Samples | Converter share sigma (deg) | CML spacing sigma (deg) |
|---|---|---|---|
| none | 19 | 1.94 | 2.00 |
| lv MOS length and width | 19 | 1.93 | 1.99 |
| lv MOS threshold and mobility | 19 | 1.89 | 1.99 |
| npn13G2 area | 10 | 2.07 | 0.24 |
| rppd and rhigh | 10 | 1.96 | 1.02 |
| hv MOS (the bias mirror) | 9 | 1.04 | 1.65 |

The bias mirror was the largest single source. Its 1u devices set each converter's tail current to within a few percent, the tail current sets the swing at the first inverter's gate, and the slow first stage turns a swing difference into delay. Note that the npn13G2 area spread carries most of the spacing spread at the CML outputs, which belongs to div2_quad and its drive.

## Fix
The converter now has two CMOS stages. Each AC-coupled collector drives a self-biased inverter of 6u/12u (four times the old area), and the inverter on g_p drives the output stage of 5.2u/10.7u directly. The g_m half drives an equal dummy, so that both collectors and both halves carry the same load. The bias mirror uses 2u devices, which settle within the bench's start-up, where 4u devices did not. The coupling capacitors grow to 384 fF to keep their ratio to the larger gates, and the rhigh feedback resistors fall to 7.4 kohm, so that the self-bias settles in 2.9 ns. With 15 kohm (5.7 ns) three of 20 samples drifted by more than 0.2 deg between the halves of the bench's window.

The attempts are listed in the following table. All ran the divider deck at slow_hot with the same 20 seeds and with div2_quad extracted. Attempts 1 to 5 ran through a copy of the deck in the run folder, and attempt 6 through signoff sim.

| Attempt | Change | Samples run | Share sigma (deg) | Duty mean (%) | Duty sigma (%) | Latency (ps) |
|---|---|---|---|---|---|---|
| 0 | three stages, as committed | 19 | 3.22 | 48.81 | 0.69 | 319 |
| 1 | two stages, pair on the first inverters' outputs, 3u/6u and 4u/6.4u | 7 | 2.64 | 49.11 | 0.34 | 252 |
| 2 | as 1 without the pair | 3 | 1.55 | 48.69 | 0.15 | 217 |
| 3 | as 2 with 6u/12u and 6u/9.6u | 19 | 1.94 | 48.55 | 0.26 | 201 |
| 4 | as 3 with the mirror at 3u and 4u, output 5.2u/10.7u | 17 | 1.46 | 50.07 | 0.25 | 193 |
| 5 | as 4 with the mirror at 2u and 15 kohm feedback | 20 (3 drifted) | 1.62 | 50.17 | 0.26 | 189 |
| 6 | as 5 with 7.4 kohm feedback (kept) | 20 | 1.70 | 50.11 | 0.29 | 171 |

In attempt 4 two samples failed their transient operating point and in attempt 5 none did. Attempts 4 to 6 differ by less than the uncertainty of a 20-sample sigma.

## Result
The kept design gives the following figures (signoff sim of the divider and vco_dividers benches, working tree at 3250793 with this cell). The duty at typical and fast_cold is without mismatch. The supply current comes from a copy of the divider deck at typical in the run folder, with div2_quad from its schematic and the converters on their own supplies.

| Figure | Value | Target |
|---|---|---|
| converter share of the spacing spread, slow_hot | 1.70 deg sigma | at most 0.8 deg |
| duty at ck_i and ck_q, slow_hot, 20 samples | 50.11% mean, 0.29% sigma, 49.40 to 50.82% | 49.5 to 50.5% mean, at most 0.3% sigma |
| duty without mismatch, typical and fast_cold | 49.69% at typical, 49.82% at fast_cold (50.13% at slow_hot) | 48.5 to 51.5% |
| divider_failures of vco_dividers, typical, slow_hot, fast_cold | 0, 0, 0 (top band at 4.531, 3.794 and 5.240 GHz) | 0 |
| supply current a converter, typical, 1.6 GHz | 279 uA from AVDD and 437 uA from DVDD, 1.22 mW (was 277 uA and 329 uA, 1.09 mW) | 5 mW for four |

## Open
The share is halved but still twice its target. The first inverter decides on a gate swing of about 0.5 V peak to peak at 1.6 GHz, a slope near 2.6 mV/ps at the crossing. Its own threshold spread of about 2.4 mV (4.4 mV on the nmos, 1.8 mV on the pmos) then costs about 0.9 ps a converter, which is the whole budget for 0.8 deg between two converters. A larger swing at the gate, or a first stage that compares g_p with g_m instead of with its own threshold, is the next step. The spacing row stays missed with 8 of 20 samples over 3 deg, since the CML outputs spread by 2.0 deg sigma themselves.
