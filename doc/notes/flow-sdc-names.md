# Crossing constraints that missed their flops

## Seen
Crossings of the first SDC were timed as synchronous paths between unrelated clocks, and OpenSTA warned that it found no common period between them. The cases are listed in the following table (flow/run.sh and OpenSTA on its results, working tree of commit 995f730, slow library).

| Crossing | Pattern in the SDC | Result |
|---|---|---|
| ref_toggle to u_ref_monitor.ref_sync[0] | `ref_sync*0*/D` | Matched all three synchroniser flops, so the 1.634 ns bound replaced the 0.817 ns check between them |
| ref_toggle to u_ref_monitor.ref_sync[0] | `ref_sync\[0\]*/D` | Matched nothing (STA-0363), and the path was timed at -0.81 ns against a required time of 590 ns after routing |
| u_vco_counter top bit to u_vco_sync.first[11] | `u_vco_counter.gray*` | -0.77 ns in repair_timing after the clock tree |
| u_fb_counter top bit to u_fb_sync.first[7] | `u_fb_counter.gray*` | Timed as an fb to refclk path |

## Cause
Every flop name ends in $_DFF_PN0_, so a 0 between wildcards matches every stage, and OpenSTA's patterns don't take the escaped brackets of the flat names. Synthesis merges the top Gray bit of each counter with its top binary bit, so the top bit of each Gray bus leaves from binary[11] or binary[7], outside a pattern that names the gray registers.

## Fix
The SDC names the first synchroniser stage with ?0? in place of the brackets, and takes every flop of each counter as the source of its crossing. OpenSTA's check_setup on the routed block is clean, and no path between the clocks is timed outside the set_max_delay bounds.
