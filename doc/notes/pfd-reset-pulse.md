# PFD reset pulse against the pump's level shifters

## Seen
With a 0.33 ns reset pulse the transfer of the PFD and pump had a dead zone of about +/-25 ps at typical: only the up source switched at zero phase error.

## Cause
The pump's hv level shifters, driven with 1.2 V gate swing, need about 0.35 ns to flip in circuit, so they swallowed the short pulses.

## Fix
The shifters' pull-downs were widened to 20 um, the PFD output drivers strengthened, and the reset delay lengthened to about 0.6 ns, so that every switch carries at least 95% of Icp for about 0.58 ns at zero phase error. No dead zone was resolved at a 2 ps step afterwards.

The reset pulse was later lengthened to about 1.3 ns (delay stages at 0.8 um length), because at 0.6 ns the shifters and the pump's switch nodes had not settled from the leading edge and the transfer near lock read 1.2 times 2 Icp (see the note on the pump transfer surplus).
