# clk_mc constraint below the oscillator's top

## Seen
flow/pll_ctrl.sdc timed clk_mc at 0.817 ns, from 4.8948 GHz, the vco bench's fmax_ghz at fast_cold (band 63 at cal_hi). The oscillator goes higher. The vco bench's fmax_all_ghz at fast_cold is 5.1638 GHz over its control points, and vco_dividers gives 5.2412 GHz for the top band at the filter's clamped control (clean-clone CI of commit 6c9cb11). The loss detector must count VCO/8 correctly when the loop runs to a clamp, so the flow rows of CI-5 and CI-6 were met at a clock 7% slower than the logic can see.

## Cause
The SDC took the figure named fmax, which is the range row's band 63 at cal_hi, in place of the highest frequency over every band and control.

## Fix
clk_mc is timed at 4 / 5.2412 GHz = 0.763 ns at both libraries, the VCO/8 clock at 1.526 ns, and abc maps for 763 ps. With that alone the slow library had one failing path (`make flow` on a clean clone of commit 1255283, FLOW_CORES=2, 12.1 minutes): a recovery check of -0.010 ns from the clk_mc reset synchroniser to the VCO/8 clock flop, through a buffer that placement had put on the shared reset net. Setup slack elsewhere was positive, and the fast library gave 0.450 ns.

The divide-by-2 flop and its clock copy are now released by a synchroniser of their own (u_toggle_reset), whose net holds just those two pins. Both synchronisers release on the same clk_mc edge, or one edge apart after a metastable first stage, and in either case the first VCO/8 edge comes at least one clk_mc period and the toggle's own delay after the VCO/8 logic is released. The logic bench passed its 25 cases and the cold start gave lock_us = 17.160 at every corner and ratio, as before.
