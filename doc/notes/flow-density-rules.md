# Chip density rules in the block's DRC

## Seen
KLayout's DRC of the routed pll_ctrl with the platform's deck (sg13g2_minimal.lydrc, the flow's `drc` target) reported 9 results, all from density rules that judge the whole die: global Activ density (AFil.g/g1) and Activ coverage of any 800 x 800 um chip area (AFil.g2/g3), global Metal1 to Metal4 density (M1.j/k to M4.j/k) and Metal1 to Metal3 coverage (M1Fil.h/k to M3Fil.h/k). Every result is the outline of the 383 x 383 um die. The flow's own fill had run (USE_FILL = 1). The densities of each layer with its filler over the die are listed in the following table (6_final.gds of flow/run.sh, working tree of commit 995f730, areas summed in KLayout).

| Layer | Density | Rule |
|---|---|---|
| Activ | 24.0% | 35 to 55% |
| Metal1 | 19.2% | 35 to 60% |
| Metal2 | 19.0% | 35 to 60% |
| Metal3 | 20.8% | 35 to 60% |
| Metal4 | 32.8% | 35 to 60% |
| Metal5 | 35.8% | 35 to 60% |

## Cause
These rules set the density of a chip, which the PDK's filler reaches by filling every layer inside the seal ring. Its script (libs.tech/klayout/tech/scripts/filler.py) fills the holes of EdgeSeal only and added nothing to the block, which has no seal ring. The flow's fill covers Metal1 to TopMetal2 in free space but no Activ, and the block's rows are two thirds fill cells at 37% utilisation.

## Fix
The flow bench counts the results of the deck's other rules as DRC violations, and prints the chip density results apart as density_violations, so that they stay on record. The deck itself has the densityRules switch for this split. The density rules are met when the block sits in the chip and the chip is filled inside its seal ring, and must be checked there.
