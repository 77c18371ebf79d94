# Static phase error of the settling run

## Seen
The settling run at typical settled at +29 to +30 ps of static phase error, against 0.2 to 0.4 ps of PFD and pump offset and 0.2 ps of leakage in the block runs. Run to 3 us, the error fell from +500 ps to -18 ps at 0.2 us, rose to +29 ps by 1.0 us and then stayed within +28.5 to +31.2 ps up to 3 us. At lock the up pulse was 4 to 5 ps shorter than the dn pulse, so the PFD itself saw fb 4 to 5 ps early while fb crossed DVDD/2 30 ps after ref.

## Cause
The fitted divider drove fb with a 43 ps edge (10 to 90%), while the receiver drives ref with a 139 ps edge and the transistor TSPC drives fb with a 151 ps edge. The PFD's delay from its input grows with the input's transition time, and its ref to up delay measured 429 ps against 393 ps from fb to dn. The 35 ps difference was an artefact of the fitted divider, so the figure was not the transistor loop's static error. The rise from -18 ps to +29 ps is the loop's slow closed-loop pole near the filter zero (Rz C1 = 360 ns), which the sampled model reproduces from the same start.

## Fix
The bench measures the fb edge of the transistor run (10 to 90%, mean over its edges) and gives it to the fitted divider (div_tr). The remaining static error is what the PFD, pump and filter leave, which is the figure the row asks for.
