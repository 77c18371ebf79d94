# Oscillator drift at slow_hot after the second cut

## Seen
vco_drift at slow_hot gave 3.70% at band 43 (3.188 GHz at 105 C, 3.070 GHz at -40 C, cold slower), against 2% (commit eefa816, /work/runs/ring/a4_drift_slow_hot). The first cut gives 1.85% there.

## Cause
Not the band DAC. Hand operating points of the same two decks (/work/runs/ring/hand, op_drift_reference.sp and op_drift_temperature.sp) give a tail degeneration voltage of 0.213 V at 105 C and 0.131 V at -40 C, a ratio of 0.614, which is the PTAT reference's own ratio, and the DAC's bit 5 still has 0.37 V across its mirror when cold. The tail line helpers remove the base-current term of DR-31, which made the ring slower when cold, so the remaining slope comes from the ring itself. The most likely part, not tested, is the 24 fF cap_cmim on each three-unit node, which is flat over temperature where the junction and wire capacitance it stands in for is not, so the AVDD share of the swing (xr_sup) no longer nulls the slope.

## Fix
Not made in this pass. The next attempt is to retune the AVDD share of the swing reference (xr_sup) on the vco_drift bench at slow_hot and fast_cold, or to replace the node capacitors by the junction capacitance of larger devices.
