# VCO/8 counter mapped as a ripple chain

## Seen
The 12-bit VCO/8 counter in pll_ctrl_ref_monitor missed its two clk_mc periods (1.634 ns) by 0.50 ns at the slow library, with nine gates in series from u_vco_counter.binary[2] to gray[9] (flow/run.sh, working tree of commit 995f730). The same RTL synthesised alone with the flow's abc script reached the farthest counter bit 1.19 ns after the clock edge, against 2.22 ns in the flat pll_ctrl (both before placement, slow library).

## Cause
ORFS runs abc once on the flat netlist. abc maps for the slowest path, which is in the REFCLK logic, and then trades speed for area on every shorter path. The counter's carry ended as a chain of nand3, nor2 and and2 gates. Neither the delay target (ABC_CLOCK_PERIOD_IN_PS) nor SYNTH_ARGS = -noabc changed the chain.

## Fix
flow/config.mk sets SYNTH_KEEP_MODULES to the monitor's module, so abc maps the clk_mc logic on its own against its own slowest path. The netlist keeps the module, the flow reads it flat, and its instances are named u_ref_monitor/..., which the SDC uses. With the VCO/8 clock (see flow-vco8-clock.md) the counter paths have 0.17 ns of slack at the slow library after routing.
