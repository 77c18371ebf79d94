# Drawn quadrature divider, first DRC and LVS runs

## Seen
The first GDS from layout/div2_quad.py failed LVS with all 33 npn13G2 collectors open. The dummy's diode pairs therefore did not merge as parallel devices, and `signoff extract signoff/div2_quad.toml div2_quad` reported 33 npn13g2 in the layout against 29 in the schematic and 64 nets against 31. Magic gave each collector a node of its own in n-diffusion, with no metal on it.

Once LVS matched, the kit's decks found the violations in the following table. Each run is `signoff run signoff/div2_quad.toml --only drc,lvs` on the uncommitted working tree.

| Run | Rule | Count | Place |
|---|---|---|---|
| 1 | pSD.b | 4 | bottom heads of the four load rppd, 0.01 um above the npn13G2 rings |
| 1 | M2.b | 33 | base pad, 0.195 um below the emitter Metal2 of the kit's cell |
| 1 | M2.e | 33 | collector jog, 0.22 um above the same Metal2 over more than 1 um |
| 1 | V1.b | 264 | Via1 on the emitter, among the cell's eight emitter vias |
| 2 | M3.b | 8 | between the Via2 landing on each load's top head and the Via3 landing on the avdd track |
| 3 | none | 0 | |

## Cause
The collector's Metal2 jog was drawn with its ends 0.15 um inside the two cut centres instead of outside them, so it missed both cuts by 0.055 um. The base and emitter were drawn correctly, so only collectors were open.

The kit's npn13G2 carries its own Metal2 over the emitter (1.85 by 1.555 um) with eight Via1 cuts, which the script did not allow for. The rppd heads were placed by their body and not by their pSD, which reaches 0.61 um past the body. Metal3 landings 0.5 um wide across a 0.3 um drop left a 0.09 um notch where two cuts sat 0.39 um apart on one drop.

## Fix
The collector jog now spans both cuts. The emitter jog joins the cell's own Metal2 with no Via1 of its own. The base pad keeps 0.21 um and the collector jog 0.24 um from that Metal2. The load bodies start 4.75 um above the row centre, which leaves 0.36 um between the pSD of a head and that of a ring. Every via landing lies along its wire, so Metal2 and Metal4 landings run in x and Metal3 and Metal5 landings in y.

With these changes `signoff run signoff/div2_quad.toml --only drc,lvs` reports no violation of the kit's decks and a match of 48 devices and 9 ports. The cell is 2739.2 um2 (div2_quad.area_um2).
