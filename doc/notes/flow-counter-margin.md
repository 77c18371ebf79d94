# VCO/8 counter margin at the slow library

## 1. Seen

`make flow` on a clean clone of commit 7eb4b95 (2 cores) left 3 ps of setup slack at the slow library, on the VCO/8 counter's carry chain at the period of clk_vco8 (1.526 ns, twice the clk_mc period of 4 / 5.2412 GHz). A 1% faster clk_mc constraint or one more gate in the counter would have broken the flow_setup_slack row. The clk_mc period was also written twice, as 4 / 5.2412 GHz in flow/pll_ctrl.sdc and as 763 ps for abc in flow/config.mk.

The first run with the split counter showed a second fault. Its least slack (0.072 ns) was the recovery check of half and vco8_clock against clk_mc, from u_mc_reset through a placement buffer. The netlist held two synchroniser flops on clk_mc where the RTL has four (u_toggle_reset.stages[0] and u_mc_reset.stages[1]), and the monitor's toggle_rst_n port was tied to mc_rst_n.

## 2. Cause

The Gray register was loaded from (binary + 1) ^ ((binary + 1) >> 1), so the carry of bit 0 rippled through all twelve bits and one XOR within one VCO/8 period. At the slow library a dfrbpq flop takes about 0.3 ns from clock to Q and needs about 0.2 ns of setup, which leaves about 1 ns for that logic.

u_toggle_reset and u_mc_reset are the same logic in a flat netlist (clock clk_mc, reset rst_n, constant input), so Yosys's opt_merge folded them into one synchroniser. The synchroniser of its own for the divide-by-2 flop and its clock copy (doc/notes/flow-clock-top-band.md) therefore never reached the layout.

## 3. Fix

The binary count in pll_ctrl_gray_counter is split into a lower and an upper half of WIDTH / 2 bits each. A flop (low_full) is set on the increment that fills the lower half, so the upper half adds a registered carry on the next increment, when the lower half wraps. The longest next-state path is a 6-bit increment and one XOR. The Gray register is still loaded from the next binary count, so the count sequence and its edges are those of the plain 12-bit counter, one bit moves an increment, and the Gray bus into REFCLK is unchanged. The sequencer sees the same counts with no added latency, so its window, period and gain arithmetic is unchanged. The fb counter uses the same module with two 4-bit halves. tests/test_gray_counter.py compares both widths with a plain binary count over two wraps and 3000 steps of pseudo-random enable.

flow/config.mk holds the oscillator's top frequency and derives CLK_MC_PERIOD_NS (0.763184 ns) and abc's target (763 ps) from it. pll_ctrl.sdc reads CLK_MC_PERIOD_NS from the environment and stops with an error when it is missing or not a number.

flow/config.mk adds u_toggle_reset to SYNTH_KEEP_MODULES, so it stays a module of its own and is not merged. Its flops are then named u_toggle_reset/stages[n], and pll_ctrl.sdc names them beside the flat synchronisers in the rst_n and ref_lost bounds.

## 4. Results

The runs below are `make flow` (FLOW_CORES=2) in the branch's working tree at the commit given, not a clean clone. Slow is sg13g2_stdcell_slow_1p08V_125C and fast is sg13g2_stdcell_fast_1p32V_m40C, both with the 5% derate. The first column is the figure of README.md for commit 7eb4b95.

| Figure | 7eb4b95 | 77e1981 (split counter) | 2993da7 (and u_toggle_reset kept) |
|---|---|---|---|
| Setup slack, slow | 0.003 ns | 0.072 ns | 0.150 ns |
| Setup slack, fast | 0.488 ns | 0.482 ns | 0.531 ns |
| Hold slack, slow | 0.264 ns | 0.235 ns | 0.237 ns |
| Hold slack, fast | 0.113 ns | 0.094 ns | 0.099 ns |
| Power, slow | 6.38 mW | 6.48 mW | 9.00 mW |
| Power, fast | 9.84 mW | 9.99 mW | 13.80 mW |
| Core area | 126551 um2 | 119705 um2 | 121354 um2 |
| Routing, antenna and DRC violations | 0 | 0 | 0 |
| Flow time | 10.7 min | 8.8 min | 7.6 min |

The worst paths of commit 2993da7 at the slow library are given in the following table, read from its final database by report_checks.

| Group | Worst endpoint | Slack |
|---|---|---|
| Recovery (asynchronous) | u_ref_monitor/since_edge and ref_sync RESET_B from u_mc_reset, at clk_vco8 | 0.15 ns |
| clk_vco8 | u_vco_counter.high[2] to gray[11] | 0.17 ns |
| clk_mc | half to half | 0.19 ns |
| refclk | rdata[2] output budget | 0.44 ns |
| fb | u_fb_counter.gray[3] | 2.79 ns |

The power rise of commit 2993da7 is in the combinational group (0.80 to 3.30 mW at the slow library), and its largest cells sit in the sequencer's arithmetic. Keeping one more module changed abc's mapping of the top module, and OpenSTA's propagated activity puts 0.8 to 2.3 transitions per ns on those nets, which are clocked by REFCLK at 100 MHz. The figure is that estimate and not a measured activity, and it moves with the mapping.

The logic bench (`python3 tb/run_logic.py` at commits 77e1981 and a3a76d9, whose RTL is the same) passed 26 cases with no failure and no unknown output, and every cold start locked at 17.16 us as before.
