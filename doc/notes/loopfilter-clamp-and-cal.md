# Loop filter clamp and cal settling

## Seen
The first upper clamp relaxation-oscillated against C2 between 1.84 and 1.98 V, a cal_hi step took 491 ns against 480 ns, and the first common-mode loop moved the differential control by 14 mV in 2.5 us.

## Cause
The compound clamp had no compensation, the cal buffers ran at a 1:5 mirror and slewed, and the first bleed mirrors at 20 uA mismatched by about 0.5 uA with their drains 0.25 V apart.

## Fix
The clamp knees carry a dominant-pole capacitor (2 pF upper, 3.8 pF lower) and 1 kohm emitter or source resistance, the cal buffers run at 1:7, and the common-mode amplifier integrates on 1.5 pF and drives small degenerated bleed devices. The lower clamp holds 1.056 V at slow_hot under 220 uA, below its 1.2 V target; that is open.
