# bypass checks in the logic bench

## Seen
The logic kept bypass high from reset and from the reset that a loss of REFCLK gives to the end of the gain count, but no case or test looked at it. A bypass fault could only have been caught indirectly, when a filter switch was on with bypass low.

## Cause
The per-cycle rules covered the filter switches and the lock flag, and reached bypass only through the rule that no switch is on with bypass low.

## Fix
Every case now checks on every REFCLK cycle that bypass is high exactly while pfd_rst is. cold_start and reference_lost check the whole trace from reset: bypass high up to the cycle in which cal_hi falls at the end of the gain count and low after it, and after a loss of REFCLK high within 8 cycles (5 in the committed logic) and again to the end of the next gain count. The Icarus reset test counts the stretches in which bypass is wrong, and run_logic.py prints them as bypass_errors, counts a non-zero value as a failure and fails when the figure is missing.

Four faulty copies of the RTL and the planted sequencer slip were run through the whole bench in scratch copies of the tree (run folder /work/runs/logic, tests at commit c43d334). The results are listed in the following table.

| Copy | Fault | Failed cases | bypass_errors |
|---|---|---|---|
| bypass_low_from_reset | bypass reset low and held low through reference detect | 25 of 26, cold_start and reference_lost from cycle 0 | 3 |
| bypass_drop_after_search | bypass released when the band search ends | 25 of 26, cold_start and reference_lost from cycle 389 | 5 |
| bypass_kept_on_ref_loss | bypass flop on the rst_n-only reset | reference_lost and reset_bypass | 1 |
| bypass_high_after_close | bypass held through the close step | 22 of 26, cold_start and reference_lost at cycle 1286 | 3 |
| sequencer_slip | cal_hi follows cal_lo with no gap | 22 of 26, on the switch gap rule | 0 |

The committed logic passes all 26 cases with unknown_outputs = 0 and bypass_errors = 0.
