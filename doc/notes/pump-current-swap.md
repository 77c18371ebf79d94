# Pump current run stopped under the pump code slip

## Seen
With the planted pump code slip applied to a copy, the model bench stopped at fast_cold in the pump current run that the transfer at code 21 takes its Icp and reference from (`signoff sim signoff/gendramclock.toml model --corner fast_cold` in a patched copy). The bench reported `Error: incomplete or empty netlist`, so signoff read loop_bandwidth as an error there and not as a catch. The same run at typical and slow_hot moved bw_mhz to 2.12 and 2.45 MHz.

## Cause
The netlist was complete. ngspice stopped the transient at 2.782 us with `Timestep too small` at the pump's sink node (xpump.snk_dn), and in batch mode it reports an aborted transient as an empty netlist, which was the first error line that the runner quoted. The time is the up and dn swap of the pump current deck. The code sweep swaps only at code 31, where the DAC settles fastest, but the transfer's run holds its own code through the swap. Under the slip, code 21 carries 13 DAC units in place of 21, and at fast_cold the 5 ns swap at that current lost the transient. The same deck ran with a 20 ns swap and also with trapezoidal integration.

## Fix
The up and dn swap of the pump current deck takes 20 ns, while code steps keep their 5 ns edges. Every reading lies at least 300 ns after the swap, so no figure moves. The pump and filter benches now quote the cause of an aborted transient (`Timestep too small` or a singular matrix) ahead of ngspice's empty-netlist line.

Taking Icp from the code sweep in place of the held run was tried and rejected. The sweep's dn reading at code 0 comes 150 ns after the step from code 1 and had not settled (14.8 uA against 12.1 uA held at fast_cold), which would have moved code 0's ideal slope by 6%.
