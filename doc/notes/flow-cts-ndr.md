# repair_timing stopped after the clock tree

## Seen
With the VCO/8 logic on its own clock, the flow stopped in the clock tree step: repair_timing, run from POST_CTS_TCL after the tree, ended with `[CRITICAL ODB-0445] No undo_updateField support for type dbTechNonDefaultRule` on its tenth move (flow/run.sh to the cts target, working tree of commit 995f730).

## Cause
The tree builder gives clock nets a non-default routing rule, and repair_timing can't undo a move that touches such a net.

## Fix
flow/config.mk gives clock_tree_synthesis its arguments through CTS_ARGS, with the cluster size of 8 and the 100 um buffer distance as before, and adds -apply_ndr none. The clock nets are routed with the default rule, and repair_timing finishes.
