# I/Q spacing spread at the CML outputs of div2_quad

## 1. Seen
At slow_hot with 20 mismatch samples, the I/Q spacing at the CML outputs of div2_quad (i_p - i_m against q_p - q_m, rising differential zero crossings) spreads with a sigma of 2.02 deg on the extracted layout of commit 3250793, against 0.8 deg asked. The figures come from the raw files of `signoff sim signoff/gendramclock.toml divider --corner slow_hot --samples 20`, measured over the same 32 output periods as the bench. Sample 2 gave no value, because the bench's transient operating point failed ("timestep too small"). Without mismatch the deck gives 90.29 deg at the CML outputs.

## 2. Method
Turning the mismatch of one group off (mm_ok = 0) does not keep the other devices' draws. With mm_ok = 0 on the reference resistor alone, which carries no differential signal, sample 1 moves from 87.31 to 89.30 deg. The shares were therefore taken one device at a time from the same nominal point instead. A scratch copy of the kit's HBT mismatch library takes each npn13G2's area as 1 + 0.1 dq, which is the kit's own draw of agauss(1, 0.1, 1) written as a parameter. Each device was moved by one sigma alone: dq = 1 for an npn13G2, and for an rppd a change of length equal to its total resistance sigma (sheet, width and length terms of r3_cmc added in quadrature). MOS and capacitor mismatch were left out, as they do not reach the CML outputs. The share of a group is the root sum of squares of its devices' shifts, and the sum over every device predicts the sigma of a mismatch run. Each run is the divider bench deck of the extracted layout at slow_hot with a 6 ns settling time, and repeated runs agree to within 0.001 deg. Note that the scratch library must be included by an absolute path, because ngspice otherwise resolves the relative include of cornerHBT.lib in the kit's own folder and draws areas again.

## 3. Shares at slow_hot
The following table lists the shares of the spacing sigma at the CML outputs and at ck_i and ck_q, on the extracted layout of commit 3250793.

| Group | Devices | CML outputs (deg) | ck (deg) |
|---|---|---|---|
| vco output followers (bench xq_fp, xq_fm) | 2 | 1.24 | 1.39 |
| vco output sinks (bench xr_fp, xr_fm) | 2 | 0.07 | 0.07 |
| div2_quad clock pairs | 4 | 0.63 | 0.65 |
| div2_quad output followers | 4 | 0.55 | 0.04 |
| div2_quad hold pairs | 4 | 0.42 | 0.50 |
| div2_quad loads | 4 | 0.20 | 0.10 |
| div2_quad sinks, npn and rppd | 8 | 0.15 | 0.09 |
| div2_quad dummy load on Q | 14 | 0.08 | 0.10 |
| div2_quad track pairs | 4 | 0.06 | 0.17 |
| div2_quad tails and bias reference | 4 | 0.01 | 0.06 |
| div2 clock pair | 4 | 0.08 | 0.10 |
| cml2cmos input pairs and loads | 8 | 0.09 | 0.86 |
| every device | 62 | 1.58 | not summed (converter MOS left out) |

div2_quad's own devices give 0.97 deg, and the clock that drives it gives 1.24 deg alone. The largest single devices are the two vco followers (0.87 deg each), then the clock pairs (0.27 to 0.35 deg each), the output followers (0.26 to 0.29 deg each) and the hold pairs (0.17 to 0.25 deg each). Each npn13G2 draws one area with a 10% sigma whatever its Nx, so a larger Nx does not lower its offset in simulation. Only devices in parallel do.

The output followers and the loads set a DC offset at the CML outputs, which moves their zero crossings. The converters couple their input pair to the inverters through capacitors, so that offset does not reach ck. The clock pairs and hold pairs move the latch switching instants instead, which both measurements see.

## 4. Change
Each clock device and each output follower of div2_quad is now two Nx = 1 devices in parallel, which halves the variance of those groups. The tail and sink currents are unchanged, so each device carries half of them. The layout places the four added clock devices in the free places of the second row and the four added followers in two more columns at each end of the first row, with the I and Q halves still mirror images. The hold pairs were left single, because the first row has no free place beside them. With the vco followers at 1.29 deg the sum over every device comes to about 1.5 deg, so the 0.8 deg target cannot be met while the clock source stays as it is.

## 5. Results
The following table compares the two layouts at slow_hot. The spacing figures come from the raw files of `signoff sim signoff/gendramclock.toml divider --corner slow_hot --samples 20`, the shares from the one-device runs of section 2 on each extracted layout, fmax from `signoff sim signoff/div2_quad.toml quad`, and the area from `signoff run signoff/div2_quad.toml --only drc,lvs`.

| Figure | Commit 3250793 | Two clock devices and two followers a side |
|---|---|---|
| CML spacing sigma over the samples (deg) | 2.02 (19 samples) | 1.79 (16 samples) |
| CML spacing range (deg) | 86.20 to 93.28 | 86.95 to 93.29 |
| CML duty sigma, I and Q (%) | 0.27, 0.27 | 0.14, 0.19 |
| ck spacing sigma over the samples (deg) | 4.05 | 3.58 |
| Samples whose operating point failed | 1 (sample 2) | 4 (samples 6, 8, 10, 14) |
| Clock pair share, CML outputs (deg) | 0.63 | 0.41 |
| Output follower share, CML outputs (deg) | 0.55 | 0.35 |
| Hold pair share, CML outputs (deg) | 0.42 | 0.43 |
| vco follower share, CML outputs (deg) | 1.24 | 1.29 |
| div2_quad share, CML outputs (deg) | 0.97 | 0.74 |
| Spacing without mismatch, CML outputs (deg) | 90.29 | 90.44 |
| quad fmax, slow_hot, typical, fast_cold (GHz) | | 18.11, 23.94, 29.93 |
| div2_quad.area_um2 | 2739.2 | 3572.1 |

The two sample columns use different draws, because the added instances change the order of the kit's draws, and a sigma from 16 to 19 samples is known to about 17%. In the new layout the two slave clock devices on clk_m could not be moved alone, because the operating point failed with either of them one sigma larger, so their share of 0.14 deg each is taken from the master's. At typical, from a transient of the divider deck on the extracted layout at 3.2 GHz, div2_quad draws 2.21 mA (2.18 mA before) and div2 1.01 mA, which is 8.06 mW together.

The failed operating points are a convergence failure of the bench's transient operating point (singular matrix at the dummy and converter nodes, then failed gmin and source stepping). Added gmin and source steps, and nodesets on the four latch nodes in either state, did not make sample 6 converge. That a one-sigma slave clock device alone makes it fail points at the slave latch, which holds at the operating point with its clock pair unbalanced.

## 6. Proposed change outside div2_quad
The vco's output stage sets the duty of the clock that div2_quad divides, and a divide-by-two turns that duty into spacing. Its two followers alone give 1.24 deg, so a spacing spread of 0.8 deg at the CML outputs needs them near 0.4 deg. A scratch copy of the divider deck with four Nx = 1 followers on each side in place of one, with the same sinks, brings their share down to 0.49 deg (0.17 deg for each device) by the method of section 2 on the new layout. With the div2_quad of section 4 that predicts about 0.90 deg at the CML outputs, and doubling the hold pairs of div2_quad as well about 0.84 deg. Steeper clock edges at the follower inputs should also help, since an offset moves a crossing less on a steeper edge, but that has not been simulated. The bench drives that stage from ideal ring levels, so the mismatch of the ring and of the 845 ohm loads is not in these figures. The divider bench copies the vco's output stage (845 ohm loads, Nx = 1 followers, rppd sinks of l = 12.6 um), so the change must be made in spice/vco.sp and the bench copy together. For the spacing at ck, doubling the hold pairs of div2_quad is worth more than doubling its followers.

The follower change was made in spice/vco.sp and in the bench copies in commit 3b2612c, four Nx = 1 followers a side with sinks of four times the area. Its effect on the rows is in doc/notes/quadrature-mismatch-slow-hot.md, section Attempts. The hold pairs were not doubled.
