# Operating point of the ring and its divider when cold

## Seen
With the second-cut oscillator loaded by div2_quad, as the vco bench runs it, the DC operating point failed at fast_cold at every band. Direct Newton, dynamic and true gmin stepping, source stepping and the transient operating point all failed, with KLU and with the sparse solver, with 1 Gohm shunts on every node, and with longer iteration limits. The same deck failed with typical models at 0 C and below and with fast models at 27 C, and converged with typical models at 27 C. The last device reported was the band DAC's tail master (xvco.xq_m), as in the first cut. A supply ramp from zero instead stopped in div2_quad's dummy load (xquad.xq_dum_bh2) with a time step too small, about 20 ns after the ramp.

## Cause
The ring alone converges at fast_cold with KLU, and div2_quad alone converges by source stepping with its inputs held at the ring's output levels. Only the two together fail, and removing the dummy stage of div2_quad does not help, so the cause is the continuation from junction start-up values through both self-biased cells at once, not one device. Two bench errors made it worse and were removed. An ideal current source feeding the ring's reference diode has no path at zero supply, which stops any supply sweep at its first point, and the bias ramp took a time step too large for the core's buffers at slow_hot.

## Fix
When the direct solution fails, benches/oscillator.py solves the ring alone and then div2_quad alone at the ring's output levels, both at the same corner, band and supply, and gives the whole deck those node voltages as .nodeset. The whole deck then converges with either solver and without shunts. Nothing is taken from another corner. At typical and slow_hot the direct solution with KLU converges and no seed is used. The bias ramp runs with a 2 ns step limit and starts from zero with uic. The dummy stage's slow emitter nodes are reported to the divider's owners, since a ramped start of the whole transistor deck at fast_cold will meet them too.
