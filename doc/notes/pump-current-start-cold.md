# Pump current sweep at slow and cold

## Seen
At the slow_cold crossing (ss, 2.375 V, -40 C, wcs) the pump and filter bench stopped on its current sweep, where the outm current with up held read -8.6 nA at code 2 (doc/crossings.md, commit 428e2c5). Codes 0 and 1 read about 0.01 uA on that side, and from code 2 the current rose over three slots to its proper value.

## Cause
The sweep started 1.5 us after the 200 ns supply ramp. A hand run of the same deck at slow_cold on commit f27d03a (schematic) with the DAC nodes saved showed the bias cell's reference reaching the DAC master (nref) only at 1.0 us, pdac settling at 1.4 us, and the sink mirror's diode node (ndac) charging from 0.14 V at 1.4 us to 0.77 V at 2.0 us. At code 0 the ndac node is charged by one 2.5 uA unit through the gates of both 200 um sinks, so the outm sink conducts only about 2 us after the ramp. The pump works once the node is charged, and the loop closes tens of microseconds after power-up, so this is a start-up delay of the bench's sweep and not a fault in operation.

## Fix
The sweep in benches/pump_current.sp starts at 3 us, and benches/pump_filter.py reads its slots from there. The rerun at slow_cold (`signoff sim benches/crossings.toml pumpfilter --corner slow_cold`, 5.8 minutes) passed the current sweep at every code and printed pump_slope_err_pct = 23.0.

The same run showed a second miss at that crossing: clamp_hold_min_v = 0.43 V against the clamp rows' 1.15 V. The bench's ideal 320 uA source pulls the node to -0.65 V before the lower clamp's comparator, slewing 1 pF on its 1.8 uA tail, turns the clamp on, and the node has not recovered when the hold window opens 2 us after the step (1.200 V at 2.98 us, 1.237 V at 5.5 us). The real pump cannot pull the node below its sinks' saturation voltage, so the bench's stimulus is harsher than the loop's, but the clamp's response at slow_cold has not been shown with the real pump. The clamp bench now drives the filter with the pump itself, and the node then holds 1.190 V at this crossing (doc/notes/clamp-hold-cold.md).
