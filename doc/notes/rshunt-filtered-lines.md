# Solver shunt on the ring's filtered lines

## Seen
With the second cut's ring (attempt 10), the loop bench's whole deck ran 3.98% fast at typical and 7.13% fast at fast_cold against the probes of the same band and control, where the first cut had agreed within 0.75%. At fast_cold the transistor run then left the model's prediction by 232 ps against 150 ps allowed, and lock_corners failed (signoff run of the second cut's tree, loop bench, /work/runs/ring2/spec_a10).

## Cause
The whole deck runs with `.option rshunt=1e9`. In it vgf sat 17.5 mV below vg and vmf 5.1 mV below vm, about 22 nA and 6 nA through their 800 kohm resistors, where one 1 Gohm shunt at vgf would draw 1.5 nA. The figure fits a shunt on an inner node of each of the fourteen load devices on vgf, since ngspice shunts every node, but this was read from the figures and not traced in the simulator. The loads' gate drive grew, their resistance fell and the ring ran fast. The probes run their transient without a shunt, so there vgf equals vg. Without the shunt, or with 1 Tohm, the same whole deck ran at 3.2066 GHz against 3.2000 GHz from the probes (hand runs of the fast_cold start deck, /work/runs/ring2/diag). The first cut has no resistor in series with a gate, so the shunt's current only loaded low-impedance nodes.

## Fix
In attempt 11 of the second cut, every deck that holds the ring shunts at 1 Tohm (the loop's transistor deck and its solver list, the divider deck of vco_dividers, the supply-noise and ring-noise decks). The transistor deck's operating point converged from its seed with 1 Tohm and with no shunt at all. The estimate's decks already ran without one. With it the whole deck ran within 0.1% of the probes at typical, fast_cold and slow_hot, and the loop bench locked at all three (see the note on the ring's second cut, section 5). Main's decks keep 1 Gohm until the second cut lands, because the first cut's lines have no resistor in series with a gate.
