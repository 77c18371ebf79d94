# Starting phase error of the transistor run

## Seen
With the control preset changed by 2.2 mV between the start probe and the transistor run, the run started with a phase error of +942 ps in place of +500 ps. The ring's edges near the divider release were 129 ps apart in the two records, and the first fb edge came 442 ps later in the run.

## Cause
The ring started from numerical noise at its balanced operating point, so its phase at the divider release depended on the deck's exact start and not only on its frequency. The reference delay that the probe finds is valid only for a run that is identical to the probe up to the PFD release.

## Fix
The start probe and the transistor run are the same deck at the same control up to the PFD release, and a 50 ps kick into the first ring cell starts the ring at once. The model check does not depend on the exact start, because the model starts from the measured error at the first reference edge.
