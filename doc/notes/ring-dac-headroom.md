# Band DAC headroom under the tail line helper

## Seen
With sg13_hv followers driving the master's and the ring's tail bases, the vco bench at slow_hot gave band 63 at cal_hi at 2.99 GHz against 3.36 GHz, and a step of -4.6% from band 31 to band 32 (commit 74c08e7, /work/runs/ring/a2_vco_slow_hot). At typical the same step was -1.7%.

## Cause
The helper puts the DAC's output one NMOS Vgs above the master's base, about 1.81 V at band 31 and 1.92 V at band 63 at slow_hot (2.375 V, 105 C), where the first cut's diode sat near 1.0 V. The bit-5 switch (w=2u, 49 uA) then dropped enough to push its mirror out of saturation, and the upper bands lost current. A hand operating point at slow_hot gave a tail ratio of 1.39 from band 31 to band 63, where the code asks 1.5.

## Fix
The three upper bit switches are widened with their weight (16, 8 and 4 um), the DAC's mirrors, the reference diode and the fixed line get two fingers a unit, and both helpers are made five times wider for a lower Vgs. The hand operating point then gave a monotonic step at band 32 and a ratio of 1.44 from band 31 to band 63 (/work/runs/ring/hand, op_sh31.sp and op_sh63.sp). Part of the compression remains, and the vco bench of commit eefa816 judges it.
