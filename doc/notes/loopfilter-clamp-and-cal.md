# Loop filter clamp and cal settling

## Seen
The first upper clamp relaxation-oscillated against C2 between 1.84 and 1.98 V, a cal_hi step took 491 ns against 480 ns, and the first common-mode loop moved the differential control by 14 mV in 2.5 us. The second clamps (a sense device feeding a resistor knee and a gain device) then failed two ways. At slow_hot the lower clamp's sense npn saturated, so outp fell to 1.007 V with 220 uA pulled and to 0.758 V with 320 uA, and the clamped differential control reached 1.24 V. Their sense devices also drew current from the node inside the control range, because a knee that holds 320 uA at 1.95 V still conducts microamperes at 1.80 V.

## Cause
The compound clamp had no compensation, the cal buffers ran at a 1:5 mirror and slewed, and the first bleed mirrors at 20 uA mismatched by about 0.5 uA with their drains 0.25 V apart. A clamp whose sense device sits on the node has an exponential knee, so the hold at full current and the leakage 100 mV inside the knee cannot both be met over temperature.

## Fix
The clamp knees first got a dominant-pole capacitor and 1 kohm of emitter or source resistance, the cal buffers run at 1:7, and the common-mode amplifier integrates on 1.5 pF and drives small degenerated bleed devices.

The clamps are now comparators. Each node has an upper and a lower clamp in the nested cell loopfilter_clamp, and their thresholds of 1.90 and 1.20 V come from 0.9 uA in 248 kohm on either side of the cal levels (loopfilter_clamp_bias). Each comparator is an NMOS pair at 1.8 uA with a 1 pF dominant pole. The upper one cuts off a PMOS that feeds a 1:10 NMOS mirror sinking from the node. The lower one drives the gate of a degenerated PMOS that sources into the node. Inside the range only comparator gates and cut-off devices touch the node.

The clamp bench pushes 320 uA into one node and pulls it from the other, then the reverse, and reads both nodes once settled. It sweeps a second clamp's node from 1.25 to 1.85 V for the leakage. The figures in the following table come from the clamp bench on the schematic.

| Corner | Lowest node | Highest node | Leakage, 1.30 to 1.80 V | Clamped vctrl_p - vctrl_m |
|---|---|---|---|---|
| typical | 1.197 V | 1.910 V | 0.006 nA | 0.712 V |
| slow_hot | 1.198 V | 1.904 V | 0.52 nA | 0.706 V |
| fast_cold | 1.196 V | 1.914 V | 0.009 nA | 0.719 V |

Note that the comparators slew on 1 pF from 1.8 uA, so a node driven by an ideal 320 uA source overshoots for about 1 us before the clamp takes hold. The bench reads the hold after that. The pump itself cannot drive its outputs far beyond its compliance.

The clamp bench now drives the filter with the pump at code 31 in place of the ideal sources (doc/notes/clamp-hold-cold.md).
