# TSPC divider operating point

## Seen
At slow_hot the operating point of the first TSPC bench failed with a time step too small at the driving stage, and gmin and source stepping also failed. The divider chain deck met the same failure at typical, with the TSPC clocked by a cml2cmos whose output sits near 0.35 V at DC. The same deck converged at once with div_rst held high, and without the TSPC it converged with div_rst low.

## Cause
The output node qb of each TSPC flip-flop is held only by its own capacitance while the clock is low, and with the clock at a mid level all three stages conduct in part. Nothing then fixes the state at DC, and the solver finds no single answer.

## Fix
Every deck fixes the state before the transient. The tspc bench sets q and qb of each flip-flop by .ic, which is also how it sets the starting states. The divider chain deck holds div_rst high for the first 1 ns, as the sequencer does at every sequence start, so each qb is pulled high and its foot is open. Both decks keep a 1 Gohm shunt on every node (`.option rshunt`).
