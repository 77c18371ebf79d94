# pll_ctrl

pll_ctrl is the calibration and lock logic of gendramclock. It runs on REFCLK, counts the oscillator on clk_mc divided by 2 (VCO/8), searches the 64 bands, measures the oscillator gain between the two cal voltages, trims the pump, closes the loop and watches lock. It is synthesisable SystemVerilog, one module a file, and passes `yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"` with no latch.

## 1. Ports

The ports are listed in the following table. Every output leaves a flop.

| Port | Direction | Width | Function |
|---|---|---|---|
| refclk | in | 1 | 100 MHz reference, clock of the sequencer and registers |
| rst_n | in | 1 | Asynchronous reset, released in step with each clock |
| fb | in | 1 | Divider output, counted by the lock detector |
| clk_mc | in | 1 | VCO/4 from the memory-controller converter |
| addr, wdata, we | in | 4, 8, 1 | Register port, written on the rising REFCLK edge while we is high |
| rdata | out | 8 | Register read data, combinational from addr |
| band | out | 6 | Oscillator band code |
| icp | out | 5 | Pump code, (icp + 1) x 10 uA |
| nsel | out | 2 | TSPC ratio: 0 gives 6 (N = 24), 1 gives 7 (N = 28), 2 and 3 give 8 (N = 32) |
| half | out | 1 | Half-integer ratio: the PFD compares at 50 MHz, fb divides by 2N + 1 and Rz is doubled |
| pre, cal_lo, cal_hi | out | 1 each | Filter precharge and cal switches, never two at once |
| bypass | out | 1 | Bypass of the reference low-pass filters |
| pfd_rst | out | 1 | Holds the PFD in reset, so the pump is off |
| div_rst | out | 1 | Divider reset, pulsed at every sequence start |
| locked, lol, cal_err | out | 1 each | Lock, sticky loss of lock, failed calibration |

## 2. Sequence

The sequencer steps through the table below after reset, after a loss of REFCLK and, from the gap before precharge, after a loss of lock or a write to the control or override registers. Times are in REFCLK cycles. Every count window is taken between two samples of the VCO/8 count on rising REFCLK edges.

| Step | pre | cal_lo | cal_hi | bypass | pfd_rst | Length | Action |
|---|---|---|---|---|---|---|---|
| Reference detect | 0 | 0 | 0 | 1 | 1 | at least 32 | 32 consecutive periods with 1 to 15 VCO/8 counts each |
| Gap | 0 | 0 | 0 | 1 | 1 | 4 | Every switch open |
| Precharge | 1 | 0 | 0 | 1 | 1 | 100 | Band 32 (or the override), div_rst high for the first 4 cycles |
| Band search | 1 | 0 | 0 | 1 | 1 | 6 x (8 + 32) | One bit a probe from bit 5, kept when the count is at most 4M |
| Band choice | 1 | 0 | 0 | 1 | 1 | 2 x (8 + 128) | The band and the one above, keeping the count nearer 16M (the lower one on a tie) |
| Gap | 0 | 0 | 0 | 1 | 1 | 4 | pre released |
| Gain count, low | 0 | 1 | 0 | 1 | 1 | 48 + 256 | count_lo |
| Gap | 0 | 0 | 0 | 1 | 1 | 4 | cal_lo released |
| Gain count, high | 0 | 0 | 1 | 1 | 1 | 48 + 256 | count_hi |
| Check and trim | 0 | 0 | 1 | 1 | 1 | 1 + 7 | Tests, then the division |
| Close | 0 | 0 | 0 | 0 | 0 | 150 | Loop acquires |
| Run | 0 | 0 | 0 | 0 | 0 | | Lock detector enabled |

M is the oscillator frequency over REFCLK, N in integer mode and N + 0.5 in half mode (section 7). A band override skips the search and the choice. A pump override skips the gain count and the trim, and the loop closes 4 cycles after pre falls. Outputs follow the sequencer state by one cycle, so every length above holds at the pins.

bypass is high from reset, and from the reset that a loss of REFCLK gives, to the end of the gain count, and it falls with pfd_rst when the loop closes. The logic bench checks this on every REFCLK cycle of its cold_start and reference_lost cases, and every case checks that bypass is high exactly while pfd_rst is. The reset test counts the stretches in which bypass is wrong through reset, a failed calibration, a REFCLK loss and a closed loop, and prints them as bypass_errors.

## 3. Calibration arithmetic

The gain count is d = count_hi - count_lo over 256 cycles of VCO/8. Calibration fails when any of the following holds, and then the sequencer opens cal_hi, waits the 4-cycle gap, holds pre with the PFD in reset and sets cal_err until a register write restarts it:

- the target count 32M lies outside count_lo to count_hi,
- d is below the least gain count of the table below (16 M x 0.09),
- the unclamped code round(K M / d) - 1 lies outside 0 to 31.

All three tests are made on the counts before the division starts, so a dead or weak control path never reaches the divider. The trim is icp = floor((2 x 100 K M + 100 d) / (200 d)) - 1, which is round(K M / d) - 1 with halves rounded up. The sequencer forms 2M = 2N + half and holds K as 100 K, so every product is an integer. A six-step restoring divider computes the trim, because the quotient is at most 32 once the tests pass.

The targets and constants are given in the following table. Every count scales with M, so at equal Kvco_rel the gain count in half mode is (N + 0.5)/N times the integer one and K M / d sees the same gain in both modes.

| Mode | N | M | Search target (32 cycles) | Choice target (128 cycles) | Gain target (256 cycles) | Least d | K |
|---|---|---|---|---|---|---|---|
| integer | 24, 28, 32 | N | 96, 112, 128 | 384, 448, 512 | 768, 896, 1024 | 35, 40, 46 | 40.76 |
| half | 24, 28, 32 | N + 0.5 | 98, 114, 130 | 392, 456, 520 | 784, 912, 1040 | 36, 42, 47 | 37.68 |

K_half is lower than K because the half-mode loop, with Rz doubled and the PFD sampling at 50 MHz, is about 10% wider at the same pump code. 37.68 puts the nominal half-mode loop (13.5 %/V at 3.25 GHz, unrounded code) at 3.96 MHz in the sampled model, where K would put it at 4.35 MHz. At equal gain the half-mode icp + 1 is therefore K_half/K of the integer one, and the half-mode code equals the code that the integer count gives with K_half.

## 4. Lock detection

Lock windows are 32 REFCLK cycles long in integer mode and 64 in half mode, so each holds 32 fb cycles in lock. The fb count is a Gray counter on fb, sampled by two flops on falling REFCLK edges, which lie half a period from the fb edges in lock, so a window boundary never meets an fb edge. The sample is registered once more on the rising edge, so that the window arithmetic has a whole REFCLK period. At the end of each window the detector adds the window's fb count less 32 to a difference that it keeps from the moment the loop closes. In integer mode the first window only takes the count that the next one is measured from. In half mode the count is taken on every cycle before the detector is enabled, so the first window already counts, because a priming window of 64 cycles would end the cold start at 20.04 us (doc/notes/logic-half-lock-time.md). Lock is declared after 8 consecutive windows of exactly 32 fb edges, and the difference at that moment is stored. Loss of lock is declared when the difference moves by 2 from the stored value. It clears locked, sets lol and restarts the sequence from the gap before precharge. lol stays set until a 1 is written to bit 1 of STATUS or rst_n is asserted.

## 5. Clock domains and reference loss

The VCO/8 count is a 12-bit Gray counter on a clock of its own, clk_mc divided by 2 in a flop, because at the oscillator's highest frequency an enable on clk_mc leaves one clk_mc period for the next-state logic, which the slow library can't meet (doc/notes/flow-vco8-clock.md). The divide-by-2 flop and its clock copy are released by a reset synchroniser of their own on clk_mc, beside the one that releases the VCO/8 logic, so that their recovery check has a short reset net of its own (doc/notes/flow-clock-top-band.md). Its binary count is split into two 6-bit halves, and the upper half adds a carry taken from a flop that is set one increment ahead, so no carry runs through all twelve bits in one VCO/8 period. The Gray register is loaded from the next count, so one bit moves an increment, and the counts are the same as those of a plain 12-bit counter on the same edges (doc/notes/flow-counter-margin.md). Two flops on rising REFCLK edges bring the count into the sequencer's domain, where the count of a window is a difference of two samples and is right to within one count. The fb count crosses the same way with 8 bits on falling REFCLK edges.

A REFCLK toggle flop is brought into the VCO/8 domain by two flops. When 16 VCO/8 counts pass with no REFCLK edge, the sequencer and lock detector are reset asynchronously, so every switch opens, pfd_rst and div_rst assert and locked falls at once. Sixteen counts are two REFCLK periods with the oscillator at 6.4 GHz, so a slower oscillator only lengthens the detection and never gives a false loss. The reset is released two REFCLK edges after REFCLK returns, and the sequence starts again from reference detect. A lock held on the cycle before that reset sets lol. The registers are reset by rst_n alone and keep their values.

## 6. Registers

The register map is given in the following table. A write to CONTROL, BAND_OVR or ICP_OVR restarts the sequence from the gap before precharge, unless reference detect is still running. A write of the half bit therefore restarts the sequence as a write of nsel does.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read, write | [1:0] nsel, [2] half | 0x02 |
| 0x1 | BAND_OVR | read, write | [7] enable, [5:0] band | 0x00 |
| 0x2 | ICP_OVR | read, write | [7] enable, [4:0] pump code | 0x00 |
| 0x3 | STATUS | read, write 1 to clear lol | [0] locked, [1] lol, [2] cal_err | 0x00 |
| 0x4 | BAND | read | [5:0] band output | 0x20 |
| 0x5 | ICP | read | [4:0] icp output | 0x15 |
| 0x6 | GAIN_LOW | read | [7:0] of the last gain count d, two's complement | 0x00 |
| 0x7 | GAIN_HIGH | read | [3:0] = [11:8] of d | 0x00 |
| 0x8 | STATE | read | [4:0] sequencer state | 0x00 |
| 0x9 to 0xF | | read | 0 | 0x00 |

## 7. Half-integer ratio

With CONTROL bit 2 set, the half output is asserted, REFCLK is halved in the analog reference path, the oscillator runs at (N + 0.5) x 100 MHz and fb runs at 50 MHz (2N + 1 oscillator cycles after the phase selector). pll_ctrl keeps running on REFCLK and counts VCO/8 over REFCLK cycles, so only the targets, the least gain count and the trim constant change (section 3) and the lock windows double in REFCLK cycles (section 4). The cold start then locks at 19.40 us at every ratio and corner of the logic bench, against 17.16 us in integer mode (`signoff sim signoff/gendramclock.toml logic` on commit 6a31a9f). half comes from the register flop, as nsel does, and like nsel it is kept through a loss of REFCLK and cleared by rst_n alone.
