# Loop seed and the phase selector

## Seen
The whole transistor deck of the loop bench at typical, with the two halvers, div2 with its slave outputs, phase_sel between div2 and the feedback converter and the dummy load on the slave outputs, found no operating point with either solver (KLU and the sparse solver both ended in "Transient op failed, timestep too small"). The deck was started as the bench starts it, from the supply ramp's state with the clock path's .nodeset from benches/loop_clock_seed_typical.txt, with the loop held open by the PFD reset. The phase_sel and div2 cells were the uncommitted state of the phase_sel branch, so this is a hand check outside CI. With the two halvers alone the same start converged, and the loop bench passed at typical. After the merge of the phase_sel branch (commit a571c25, div2's slave followers with that branch's load on them, the selector not in the loop), the same start converged with KLU from the present seed.

## Cause
The seed holds no values for the nodes that the selector, div2's slave followers and the dummy add, and several of them are bistable (the selector's latches and its DVDD pointer flops). This is the likely cause and has not been shown node by node.

## Fix
Not made yet. `make seed` cannot give the new seed, because it solves the same operating point from the present seed. A seed for the new nodes must come from an operating point of div2, phase_sel and the dummy alone, driven at the seed's i_p and i_m levels, merged into the seed file before `make seed` is run from a loop run folder. Until then the branch keeps the integer path with the halvers only, and the selector and the dummy are wired in when phase_sel lands.
