# Oscillator frequency against AVDD

## Seen
With the swing reference made of a PTAT share and a Vbe/R share, the band nearest 3.2 GHz (band 36) moved by -0.73% at AVDD = 2.375 V and +0.71% at 2.625 V, at typical and zero control (vco bench, typical, commit 3591197). The row allows 0.5%.

## Cause
Two parts add. With the reference current held at its nominal value, the ring alone moved +0.49% for +5% of AVDD, because the drains of the band DAC and of the fixed current line follow AVDD while their reference diode does not. The bias core's iptat7 sink rose by 0.36% for the same step, which adds about 0.27% of frequency.

## Attempts
The following table lists the attempts at typical, band 36 or 37, in hand runs of the vco deck (build/hand, not committed).

| Attempt | Change | AVDD -5% | AVDD +5% | Temperature drift |
|---|---|---|---|---|
| 0 | PTAT and Vbe/R shares (77% and 23% of the swing) | -0.73% | +0.71% | -0.05% |
| 1 | PMOS cascodes on every DAC bit, the fixed line and the Vbe/R feeder, gate a diode plus 0.3 V below AVDD | not measured | not measured | not measured |
| 2 | rppd from vref to avss (207 kohm), drawing a third of the swing from AVDD, with the Vbe/R share cut to 5% | +0.04% | +0.06% | +0.93% |
| 3 | As 2 with the Vbe/R share removed and xr_sw 5% longer | +0.11% | 0.00% | +0.32% |

Attempt 1 moved bands 0 and 63 by about -1% at typical, but its operating point failed at zero control and at 2.375 V with every solver, so its drift was never measured and it was not kept.

## Fix
Attempt 3 is the design. The AVDD share of the swing is flat over temperature, so it takes the place of the Vbe/R share in nulling the temperature slope, and because it grows with AVDD it slows the ring by as much as the band currents speed it up. The Vbe/R generator is gone. The share depends on AVDD by design, so at 2.375 and 2.625 V the swing alone moves the frequency by about 1% either way, which the band range covers.
