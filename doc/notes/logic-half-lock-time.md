# Half-mode cold start past 20 us

## Seen

The first half-mode pll_ctrl locked at 20.04 us in a cold start at N = 32 around the loop model (`PYTHONPATH=$PWD/model python3 tb/run_logic.py --cold-start tests/cases/loop_typical.json --ratio 32 --half` on the working tree of commit e191c7c with the half-mode RTL), against 20 us. The integer mode locks at 17.16 us in the same run.

## Cause

The lock detector spends its first window only taking the fb count that the next window is measured from. With 64 REFCLK cycles a window in half mode, the priming window and the 8 windows of lock detect take 5.76 us after the close step, where the integer mode takes 2.88 us. The sequence up to the close is 14.28 us in both modes, so the half mode cannot lock before 20.04 us whatever the loop does.

## Fix

In half mode the detector takes the fb count on every cycle while it is disabled, so the first window after the close already counts. The cold start then locks at 19.40 us at every ratio and corner of the logic bench. The integer mode keeps its priming window, so its lock time stays at 17.16 us. Taking the same step in integer mode would save 0.32 us there, but would change a signed-off figure.
