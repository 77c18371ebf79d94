# No operating point for the vco supply run at slow_hot

## Seen
On attempt 11 of the ring's second cut the vco_supply bench at slow_hot found no operating point at 2.625 V with any of its solvers, seeded or not; ngspice stopped on the tail master xq_m ("timestep too small, initial timepoint"). The run at 2.375 V converged, and attempt 10 had passed the same bench (0.185%). Run folder /work/runs/ring2/a11_vco_supply_slow_hot.

## What was tried
Hand runs of the bench's point deck (/work/runs/ring2/diag/sup), each from the deck with one change:
- Not the nodesets: with no nodesets, with nodesets from a DC sweep of the supply from 2.375 V to 2.625 V (which converged at every step), and with every node of that sweep given as an initial condition and no operating point, the run stopped on xq_m alike.
- Not the solver: gear, more iterations, tighter tolerances, a 1 Gohm or 1 Tohm shunt, more gmin and source steps all failed.
- Not the reference current, the vm filter resistor, the vmf dummy or the vmf switch width: each set back to attempt 10 failed alike.
- With the OTA's boost removed, or with the vg transmission gate back at 2 um, the point converged. The boost was then switched off at its emitter by an NMOS, with a 1 Mohm keeper as the only DC path of that emitter node while bypass is low.

## Cause and fix
The cause was not isolated beyond the boost: with bypass low the boost's emitter node hung on the keeper alone, and the point converged or failed on changes elsewhere in the deck (the gate width). Attempt 13 switches the boost at its base instead: an NMOS passes the fixed line to the base while bypass is high and a second holds the base at AVSS while it is low, and the degeneration returns to AVSS directly, so with bypass low the boost is off and none of its nodes hangs on a leak. The point at 2.625 V at slow_hot then converged with no nodesets (/work/runs/ring2/diag/sup/nb, and with the whole of attempt 13 in diag/a13/sup).

## Also found
The second cut drives the master's base from an sg13_hv follower on its own collector, which puts xq_m's Vce near 1.65 V (vm 1.86 V, emitter node 0.21 V at band 42, slow_hot), over the 1.6 V that the kit's npn13G2 model gives as vce_max. A diode-connected npn13G2 in series with its collector (xq_mc) takes about a Vbe off it. It did not change the band settling (runs F1 and F2 in /work/runs/ring2/diag/w13) and raised the frequency at slow_hot by about 0.4% at bands 10 and 42.
