# TSPC divider operating point

## Seen
At slow_hot the operating point of the TSPC bench failed with a time step too small at the driving stage, and gmin and source stepping also failed.

## Cause
The TSPC's dynamic nodes float at DC. This was not proven.

## Fix
Benches that hold tspc_div678 put a shunt conductance on every node (`.option rshunt`), which the loop benches carry anyway for the bias core.
