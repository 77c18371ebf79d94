# Clamp hold at slow and cold

## Seen
At the slow_cold crossing (ss, 2.375 V, -40 C, wcs) the clamp bench read clamp_hold_min_v = 0.43 V against the 1.15 V of row clamp_hold_low (doc/notes/pump-current-start-cold.md). The bench drove outp and outm with ideal 320 uA sources. A hand run of that deck at slow_cold on commit 771d864 (schematic) gave 0.428 V. The pulled node fell to -0.66 V and stayed below 1.15 V until 2.38 us after the step, past the hold window's start at 2.0 us. The same run showed that the deck's operating point failed at slow_cold with every solver, so the transient began from ngspice's pseudo-transient state with both nodes at 1.288 V instead of vcm_ref.

## Cause
An ideal source keeps pulling its full current at any node voltage, so it drags the node and C1 far below ground while the lower clamp's comparator slews its 1 pF on a 1.8 uA tail. The pump's sinks leave saturation near ground, so the real pump cannot do this. The start state was not the cause. The same deck started from precharge, in a second hand run, gave 0.391 V.

## Fix
The clamp bench now drives the filter with the chargepump cell at code 31, up held from 0.5 us and dn from 3 us. As in the transfer bench, the pump's reference is an ideal iztc current equal to the bias cell's own output at the corner, which pump_filter.clamps measures first with the pump current deck at code 31. The filter's references and bleed are stood in as before, and the leakage probe is unchanged. Precharge is asserted until 0.2 us, as in the loop's own start, because with the pump in the deck and the filter nodes free at the operating point every point of the leakage sweep fell back to the pseudo-transient solution, and the sweep stopped at 1.29 V with too small a time step at the bleed node. The hold windows are unchanged, because the pump settles within nanoseconds of each step.

With the pump, the pulled node stops at 0.05 to 0.23 V and the pushed node at 2.26 to 2.58 V. The figures in the following table come from `signoff sim benches/crossings.toml pumpfilter --corner CORNER` on commit 771d864 with this change, schematic. Each run took 11 to 15 minutes of wall time beside a full run of the project, about 75 s of it in the clamp runs. The pump current is the DC current at code 31 with the outputs at 1.55 V, and recovery is the time from the first step until the pulled node stays above 1.15 V.

| Corner | Pump at code 31 | Lowest node | Highest node | Leakage | Clamped vdiff | Recovery |
|---|---|---|---|---|---|---|
| typical | 325.8 uA | 1.1960 V | 1.9096 V | 0.006 nA | 0.7135 V | 1.20 us |
| slow_hot | 292.6 uA | 1.1998 V | 1.9043 V | 0.52 nA | 0.7044 V | 1.39 us |
| fast_cold | 366.5 uA | 1.1946 V | 1.9147 V | 0.009 nA | 0.7201 V | 0.93 us |
| slow_cold | 295.1 uA | 1.1904 V | 1.9134 V | 0.000 nA | 0.7223 V | 1.98 us |
| fast_hot_low | 355.6 uA | 1.1950 V | 1.9002 V | 5.177 nA | 0.7052 V | 0.65 us |
| slow_fast_passives | 357.9 uA | 1.1972 V | 1.8966 V | 0.773 nA | 0.6993 V | 0.73 us |
| fast_slow_passives | 300.8 uA | 1.2059 V | 1.9186 V | 0.009 nA | 0.7126 V | 1.81 us |

The ideal-source bench gave 1.1971, 1.1977 and 1.1955 V for the lowest node and 1.9096, 1.9045 and 1.9144 V for the highest at typical, slow_hot and fast_cold in the clean-clone CI of commit 07fc06e, so the three CI corners move by at most 2.1 mV. At the other crossings the ideal-source bench had given 1.1958, 1.1983 and 1.1568 V for the lowest node at fast_hot_low, slow_fast_passives and fast_slow_passives (doc/crossings.md, commit 428e2c5).

Note that at slow_cold the pulled node comes back above 1.15 V only 20 ns before the hold window opens. The lower comparator's slew sets that time, so any change that slows the comparator will show at this crossing first.
