# Clamp transient stopped at fast_cold

## Seen
Once the loop filter carried its half-mode segments, the clamp deck's transient stopped at fast_cold at 3.0022 us with `Timestep too small` at node iz_pump, so the pump and filter bench printed no clamp figures there. The run was a hand run of pump_filter.clamps through `signoff sim` at fast_cold on the tree of commit e1e2794 with the clamp deck's 2 ns print step of commit e191c7c. The same deck of commit e191c7c ran through.

## Cause
The stop comes at the swap from up to dn held, the same event that stopped the pump current deck under the pump code slip (doc/notes/pump-current-swap.md). The leakage probe's own segment is not the trigger, because the deck without it stopped at the same time. The segment inside the filter changes the node's impedance on the C1 side of Rz, and that was enough to lose the step at the swap.

## Fix
The transient runs at 1 ns print steps in place of 2 ns, which halves ngspice's largest time step. A hand run of the fast_cold deck with this change ran through and gave 1.1946 V and 1.9147 V for the lowest and highest node, equal to commit e191c7c's figures to the printed digits. The clamp deck now takes 33.5 s of CPU at typical, 31.8 s at slow_hot and 31.1 s at fast_cold, against 16.6 s, 15.6 s and 14.4 s for the deck of commit e191c7c (single-thread reruns of the decks that `signoff sim benches/crossings.toml pumpfilter` wrote at commit e1e2794 and that the hand runs wrote at commit e191c7c), so the pump and filter bench and the model bench each take about 17 s more a corner. A 1 Tohm rshunt also let the run through, but it was not kept, because its 1.5 pA a node would enter the leakage sweep, where typical reads 6 pA.
