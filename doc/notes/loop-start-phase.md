# Starting phase error of the transistor run

## Seen
With the control preset corrected between the start probe and the transistor run (by 2.2 mV at typical), the run started with a phase error of +942 ps in place of +500 ps. The ring's edges near the divider release were 129 ps apart in the two records, and the first fb edge came 442 ps later in the run.

## Cause
The ring starts from numerical noise at its balanced operating point, so its phase at the divider release depends on the deck's exact start and not only on its frequency. The reference delay found by the probe is valid only for a run that is identical to the probe up to the PFD release.

## Fix
A short ring probe (9 ns, PFD held in reset) measures the whole deck's frequency at the probe preset, the control is corrected from it, and the start probe then runs at the corrected control, so that it matches the run up to the PFD release. The model check does not depend on the exact start, because the model starts from the measured error at the first reference edge.
