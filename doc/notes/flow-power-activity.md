# Power report without the VCO/8 clock

## Seen
The flow's final power report gave pll_ctrl 4.20 mW at the slow library and 6.45 mW at the fast one (flow bench, working tree of commit 995f730). OpenSTA listed the clock pins of every clk_vco8 flop with no activity, and all register port inputs at 122 M transitions per second.

## Cause
Without a VCD or SAIF file OpenSTA propagates a default activity. It gives clock activity to the nets of the clocks defined on ports, but nothing past the source pin of the generated clk_vco8, so the VCO/8 clock tree and the clock power of its 32 flops were left out. Unannotated inputs switch 0.1 times a period of the fastest clock, here clk_mc at 1.224 GHz, although the register port follows REFCLK.

## Fix
PRE_FINAL_REPORT_TCL (flow/power_activity.tcl) gives the source flop of clk_vco8 the clock's own two transitions a period, 1.224 G transitions per second, sets the register port inputs to one transition in ten REFCLK periods and holds rst_n static. The flow's final report then reads 5.70 mW at the slow library and 8.78 mW at the fast one for the same layout (`signoff sim signoff/gendramclock.toml flow`), the extra power coming from the clk_vco8 tree and the sequential cells it clocks. The other clocks keep their SDC frequencies (clk_mc at the oscillator's highest frequency and fb at its 250 MHz bound), which lie above those of the locked loop. OpenSTA still propagates no activity to the counter outputs, whose switching is small beside the clock power.
