# VCO/8 logic at 1.22 GHz

## Seen
clk_mc is timed at 0.817 ns (the oscillator's fastest 4.8948 GHz over 4) at both libraries, since ORFS reads one SDC for the slow and the fast corner. In the first routed pll_ctrl the clk_mc logic in pll_ctrl_ref_monitor failed at the slow library with the 5% derate, as listed in the following table (flow/run.sh, NUM_CORES=2, working tree of commit 995f730, the VCO/8 counter given two clk_mc periods by a multicycle).

| Path | Timed over | Slack |
|---|---|---|
| half to since_edge[4] | 1 clk_mc period | -0.37 ns |
| since_edge[2] to ref_lost | 1 clk_mc period | -0.22 ns |
| half to half, through a buffer tree to 24 enables | 1 clk_mc period | 0.00 ns |
| u_vco_counter.binary[2] to gray[9] | 2 clk_mc periods | -0.50 ns |
| u_mc_reset.stages[1] to u_vco_counter RESET_B, recovery | 1 clk_mc period | -0.07 ns |

## Cause
A dfrbpq flop at the slow library takes about 0.30 ns from clock to Q and needs 0.19 to 0.22 ns of setup, so a clk_mc period leaves room for about one gate. The loss detector counted and compared on every clk_mc edge, and the toggle half had to reach all 24 enabled flops within one period.

Synthesis did not keep the enable to one gate before each flop. With the enable split over four copies of the toggle, each enabling at most six flops, and the next-state values kept as nets, synthesis still merged the enable into the carry logic, two to six gates before the flop. After the clock tree, with placement parasitics at the slow library, slack from the enable was -0.67 ns in the flat netlist, -0.21 ns with the next values kept and -0.26 ns with the monitor synthesised as its own module.

## Fix
The VCO/8 counter, the reference synchroniser and the loss detector now run on a clock of their own, vco8_clock, which is clk_mc divided by 2. The SDC defines it as the generated clock clk_vco8 on that flop's Q, so these paths have 1.634 ns without any multicycle. vco8_clock is a copy of half, which trails it by one edge, so that its net feeds clock pins alone. When the generated clock sat on half itself, the clock tree buffered the toggle's own inverter as a sink and half missed setup by 0.05 ns.

The reset holds clk_vco8 low, and its first rising edge comes two clk_mc edges after the release, so the SDC drops the removal check from u_mc_reset to the clk_vco8 flops (it had failed by 0.20 ns against an edge that never occurs). The recovery check stays. The ports, the reset release and the loss detection limit of 16 counts are unchanged, and all 25 cases of `make logic` pass with the same figures as before.
