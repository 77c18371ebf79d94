# Pump current run stopped under the pump code slip

## Seen
With the planted pump code slip applied to a copy, the model bench stopped at fast_cold in the pump current run that the transfer at code 21 takes its Icp and reference from (`signoff sim signoff/gendramclock.toml model --corner fast_cold` in a patched copy). The bench reported `Error: incomplete or empty netlist`, so signoff read loop_bandwidth as an error there and not as a catch. The same run at typical and slow_hot moved bw_mhz to 2.12 and 2.45 MHz.

## Cause
The netlist was complete. ngspice stopped the transient at 2.782 us with `Timestep too small` at the pump's sink node (xpump.snk_dn), and in batch mode it reports an aborted transient as an empty netlist, which was the first error line that the runner quoted. The time is the up and dn swap of the pump current deck. The code sweep swaps only at code 31, where the DAC settles fastest, but the transfer's run holds its own code through the swap. Under the slip, code 21 carries 13 DAC units in place of 21, and at fast_cold the 5 ns swap at that current lost the transient. The same deck ran at fast_cold with a 20 ns swap and also with trapezoidal integration, but with a 20 ns swap it stopped in the same way at typical (2.7935 us, xpump.snk_dn), so the swap's edge is not the lever.

## Fix
The run held at one code no longer swaps. It is split into two runs from the supply ramp, one with up held and one with dn held, each read at 2.778 us as the up current was before. The code sweep, which swaps only at code 31, is unchanged. At typical the held currents at codes 21 and 31 came out identical to the single run, and code 0 moved by 0.005% because its dn current is now read 2.58 us after the supply ramp in place of 1.26 us after a swap. Both runs pass under the slip at typical and fast_cold. The two runs take about 20 s a code at typical against 12 s for the single run. The pump and filter benches now quote the cause of an aborted transient (`Timestep too small` or a singular matrix) ahead of ngspice's empty-netlist line.

Taking Icp from the code sweep in place of the held run was tried and rejected. The sweep's dn reading at code 0 comes 150 ns after the step from code 1 and had not settled (14.8 uA against 12.1 uA held at fast_cold), which would have moved code 0's ideal slope by 6%.
