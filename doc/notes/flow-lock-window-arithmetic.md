# Lock window arithmetic in half a REFCLK period

## Seen
The first routed pll_ctrl missed setup by 1.56 ns at the slow library (1.08 V, 125 C) with the 5% derate. The worst path ran from u_fb_sync.second, clocked on the falling REFCLK edge, to u_lock_detect.locked on the rising edge, and arrived 11.91 ns against 10.34 ns required. Every u_lock_detect register that takes the window result failed the same way (difference_at_lock by 0.66 to 0.72 ns). The run was flow/run.sh with NUM_CORES=2 on the working tree of commit 995f730, before any change to the RTL.

## Cause
The fb count is sampled on falling edges so that a window boundary never meets an fb edge. The Gray decode, fb_step, difference_next, moved and the two loss comparisons then follow in one combinational cone into rising-edge registers, so the whole cone has half a period. It held about 6.2 ns of logic at the slow library, which no sizing brings under 5 ns.

## Fix
u_lock_detect registers fb_count on the rising edge (fb_sampled) and computes the window from that register. The falling-edge sample, and with it the distance from the fb edges, is unchanged. The path from the falling-edge flops now holds only the Gray decode, and the arithmetic has a whole period. The extra cycle of latency is the same at every window, so the window differences are unchanged, and all 25 cases of `make logic` pass with the same figures as before.
