# Lock window timer without its wrap

## Seen

With the lock detector's window timer widened from 5 to 6 bits for the 64-cycle half-mode windows, an integer cold start at N = 32 around the loop model did not lock within 40 us (`python3 tb/run_logic.py --cold-start tests/cases/loop_typical.json --ratio 32`), where it had locked at 17.16 us.

## Cause

The 5-bit timer ended each 32-cycle window by wrapping from 31 to 0. The 6-bit timer ran on to 63 and wrapped there, so in integer mode a window closed only every 64 cycles and never held 32 fb edges.

## Fix

The timer is cleared at the end of every window, so the window length comes from the compare alone. The integer cold start locks at 17.16 us again, and every case of the logic bench passes.
