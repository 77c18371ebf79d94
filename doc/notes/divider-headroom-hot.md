# Divider headroom at high supply and hot

## Seen
At typical models, 2.625 V and 105 C, the upper track pair of div2 runs at a Vce of 0.378 V while on (0.398 V with slow models). The dividers still divide correctly at 3.2 and 4.6 GHz there.

## Cause
The rppd tails of the follower-fed clock pairs carry AVDD - 2 Vbe, which grows with supply and temperature, so the tail current and the swing rise by about 27%.

## Fix
Not applied in the first cut. A typical swing near 270 mV, or part of each tail from a PTAT source where there is headroom, would hold Vce above 0.4 V.
