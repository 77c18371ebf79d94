# Oscillator modulation by AVDD ripple

## Seen
The supply-noise bench (`make supply-noise RUNS=/work/runs/supply/s02`, typical, band 37, analog design of commit 995f730 with the benches of commit 63ffd3e) gave the following free-running phase modulation of the ring for a 10 mV sine on AVDD. The DC pushing of the same band is -17.96 MHz/V, which at 1 MHz would give about 9 ps.

| Sine | Ring PM, vg capacitor to AVSS | Ring PM, vg capacitor to AVDD |
|---|---|---|
| 1 MHz | 47.27 ps | 18.07 ps |
| 10 MHz | 45.40 ps | 2.20 ps |
| 100 MHz | 21.43 ps | 1.00 ps |

In lock this leaves a spur at ck_i of -21.5, -11.4 and -19.8 dBc at 1, 10 and 100 MHz (doc/supply_noise.csv). The loop gives no help at 10 MHz, which is above its 4 MHz bandwidth and near its peaking.

## Cause
vg drives the gates of the ring's PMOS loads, whose sources sit on AVDD, and it is held by xc_vg, 1 pF to AVSS. The swing loop's OTA sets vg only below its dominant pole, so above a few hundred kHz a ripple on AVDD appears in full across the loads' source-gate voltage. The loads' resistance and the ring's swing follow it, and so does the delay of every cell.

## Fix
xc_vg returned to AVDD keeps the loads' source-gate voltage when AVDD moves. The right-hand column of the table is a hand run of the bench's own decks, band, control and counts with only that capacitor's lower terminal moved (run-time copy of spice/vco.sp, /work/runs/supply/t07_vgcap, 51 minutes with two runs side by side). The 10 and 100 MHz figures fall about twentyfold. At 1 MHz the modulation stays about twice the DC pushing, which points at the swing reference's own AVDD share as the next term.

The change is not in spice/vco.sp yet. The vg and vm filters of the ring are redrawn in the ring's second cut (architecture, section 4), and the capacitor's return goes in with it, because every oscillator and loop bench is rerun there. doc/supply_noise.csv and the datasheet give the figures of the design as it stands.
