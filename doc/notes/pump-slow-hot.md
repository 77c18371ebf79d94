# Pump at slow_hot

## Seen
At slow_hot the up/upb crossing skew is 21 ps on the rising edge against a 10 ps aim, and code 31 delivers 3.0% less current at outp = 1.9 V.

## Cause
The transmission-gate path of upb is too fast at that corner, and the 0.2 V across the steering switch leaves the source too little headroom at the top of the range.

## Fix
Not applied in the first cut. Equal inverter pairs on both paths and wider PMOS switches (about 24 um) are the planned changes.
