# Operating point of the ring and its divider when cold

## Seen
With the second-cut oscillator loaded by div2_quad, as the vco bench runs it, the DC operating point failed at fast_cold at every band. Direct Newton, dynamic and true gmin stepping, source stepping and the transient operating point all failed, with KLU and with the sparse solver, with 1 Gohm shunts on every node, and with longer iteration limits. The same deck failed with typical models at 0 C and below and with fast models at 27 C, and converged with typical models at 27 C. The last device reported was the band DAC's tail master (xvco.xq_m), as in the first cut. A supply ramp from zero instead stopped in div2_quad's dummy load (xquad.xq_dum_bh2) with a time step too small, about 20 ns after the ramp.

## Cause
The ring alone converges at fast_cold with KLU, and div2_quad alone converges by source stepping with its inputs held at the ring's output levels. Only the two together fail, and removing the dummy stage of div2_quad does not help, so the cause is the continuation from junction start-up values through both self-biased cells at once, not one device. Two bench errors made it worse and were removed. An ideal current source feeding the ring's reference diode has no path at zero supply, which stops any supply sweep at its first point, and the bias ramp took a time step too large for the core's buffers at slow_hot.

## Fix
When the direct solution fails, benches/oscillator.py solves the ring alone and then div2_quad alone at the ring's output levels, both at the same corner, band and supply, and gives the whole deck those node voltages as .nodeset. The whole deck then converges with either solver and without shunts. Nothing is taken from another corner. At typical and slow_hot the direct solution with KLU converges and no seed is used. The bias ramp runs with a 2 ns step limit and starts from zero with uic. The dummy stage's slow emitter nodes are reported to the divider's owners, since a ramped start of the whole transistor deck at fast_cold will meet them too.

## Crossings
The drift runs move a corner to the other end of the temperature range, so they simulate the ss models at -40 C and 2.375 V and the ff models at 105 C and 2.625 V. There the operating point fails with KLU and with the sparse solver, and the ring alone fails too, so the seed cannot be made. A seed from the same corner's solution at its own temperature does not help, nor does a DC sweep of temperature from that solution, whose first point already fails. The first singular node reported is the internal noise node of a PSP device (xvco.xp_byp), then the tail master again. A start from zero (uic) with AVDD applied at once stops in the first picosecond at the OTA's input pair, and a slower supply ramp needs most of a microsecond for the reference filter (10 pF charged by about 14 uA), which does not fit the bench.

The temperature drift is therefore measured at typical only (0.31%), and vco_drift fails at slow_hot and fast_cold, which keeps its rows unmet there. The supply drift runs at the corner's own temperature and converges at every corner.
