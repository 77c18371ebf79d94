# Phase selector bench operating point

The first phase_sel bench started from an operating point, as benches/divider.sp does. With phase_sel added, the operating point failed at typical with the kit's gmin of 1e-12 S, and at slow_hot also with gmin at 1e-10 S and with every solver, even with .nodeset on div2's latches and the retiming flops. ngspice reported a singular matrix at the gate of a level-shift nmos during source stepping. The operating point converged whenever the counter flops, the level-shift nmos or the retiming flops were taken out, so it failed only with div2's latches balanced while the counter's bits drove the retiming flops' data inputs.

The bench now ramps AVDD, DVDD, the ring levels and the PTAT sinks from zero over 1 ns and runs the transient with uic. The converter's coupling then settles later, and at fast_cold its output missed 90% of DVDD in one pulse at 19.4 ns, before the first step. Runts are therefore counted from one output period before the first step.

pll_analog's decks start from an operating point, so the integration of phase_sel can meet the same failure there.
