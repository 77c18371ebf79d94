# Divider and quad bench convergence

## Seen
In the first run of the divider bench with 20 mismatch samples at slow_hot (signoff sim of signoff/gendramclock.toml, schematic), sample 6 stopped before the transient. Dynamic and true gmin stepping and source stepping all failed, the log reported that the temperature limiting function of the npn models received NaN, and the transient operating point then failed with a time step too small at the vco output follower. The other 19 samples converged.

With a .nodeset added for that sample, the quad bench at fast_cold then stopped at its first point (2 GHz) with a time step too small at 0.18 ns, before the first clock edge, at the same follower.

## Cause
The PTAT sink nodes of div2_quad, div2 and the two cml2cmos are each fed by an ideal current sink into a diode-connected pmos. With the device draws of sample 6 the Newton iteration took those nodes far below ground, the npn junctions followed, and the self-heating node of the followers diverged.

The operating point of every run, at every corner, has both latches of div2_quad and div2 at their metastable balance (i_p equal to i_m, q_p equal to q_m), and each cml2cmos at its self-biased threshold. The transient starts by resolving those states, and at fast_cold with the default reltol of 1e-3 the time step collapsed there. Whether it does depends on the path the operating point took, not on the circuit.

## Fix
Both decks set a .nodeset of AVDD - 1.2 V on every sink node, near the level of its pmos diode, and run with reltol = 1e-4. Sample 6 then converges through true gmin stepping, and the quad bench passes 2 GHz at fast_cold. A .nodeset on i_p, i_m, q_p and q_m does not break the metastable balance, because gmin stepping still ends there.

## The extracted divider
With div2_quad taken from its extracted layout, sample 2 at slow_hot stopped the same way (signoff sim of signoff/gendramclock.toml, bench divider, slow_hot, 20 samples, commit 3250793). The temperature limiting function of the vco output follower received NaN and the transient operating point failed with KLU. The same deck run by hand with the sparse solver in place of KLU converged and ran in 35 s. Both decks now run as written first and then with the sparse solver, through gendramclock.ngspice.with_solvers, which the loop bench uses too, and the log says which recipe served.
