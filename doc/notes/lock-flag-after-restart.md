# locked held over a restart

## Seen

In the logic bench case ratio_change, a write to CONTROL while the loop was locked left locked high for one REFCLK cycle after pfd_rst had risen. The every-cycle check of the bench reported "locked with the loop open". The band_override case passed only by chance, because its wait for lock returned on the stale flag before the restart had begun.

## Cause

The lock detector was enabled by a registered copy of the sequencer's run state, which follows the state by one cycle like every other output. The detector clears locked on the edge after its enable falls, so locked fell one edge after pfd_rst rose.

## Fix

The detector now takes its enable from the state decode itself, so locked falls on the same edge on which pfd_rst rises. The bench's register writes now run five cycles, so a case never reads a flag from before its own restart.
