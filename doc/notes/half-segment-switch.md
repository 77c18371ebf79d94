# Half-mode Rz segment switch

## Seen
The first transmission gate across the half-mode Rz segment (sg13_hv_nmos 100 um and sg13_hv_pmos 200 um, both 0.45 um long) reached 135.6 ohm at slow_hot with the node at 1.40 V, against the 72 ohm (2% of Rz) that the rz_switch row allows. At typical it reached 83.6 ohm at 1.55 V. These come from hand runs of a scratch deck that held the filter's shifter and one gate, forced a 10 uA test current through the gate and swept the node from 1.3 to 1.8 V in a DC sweep, with the models configuration's corner headers on commit e191c7c. The deck is not in the repository.

## Cause
Both ends of the switch sit at the control node's DC level, and the gate drive is at most AVDD, 2.375 V at slow_hot. The NMOS loses its overdrive toward the top of the range and the PMOS toward the bottom, and both carry body effect, because the NMOS body is on avss and the PMOS body on avdd. Neither device alone serves the whole range. In the same hand runs a 750 um PMOS alone reached 66.2 ohm at 1.30 V at slow_hot, and a 750 um NMOS alone 21.9 kohm at 1.80 V.

## Fix
The gate is now 250 um of NMOS and 500 um of PMOS, which gave 54.3 ohm at slow_hot (worst at 1.40 V), 33.4 ohm at typical and 21.0 ohm at fast_cold in the same hand runs. The equal total width as a single PMOS gave 66.2 ohm, so the NMOS is kept. The segment sits between Rz and C1, so the switch's capacitance adds to C1 and leaves C2 alone. A PMOS well tied to the node would lower its threshold, but the well's diode to the substrate is not in the device model, so its leakage would not show in the clamp_leakage sweep. The body stays on avdd for that reason.

The switch's capacitance shows in the filter's fitted values. The following table compares the integer-mode loopfilter_ac fit before and after the segment, on the schematic. The figures before come from hand runs of pump_filter.filter_values through `signoff sim` on commit e191c7c, and those after from `signoff sim benches/crossings.toml pumpfilter --corner CORNER` on commit e1e2794 (slow_hot, fast_cold) and f107896 (typical).

| Corner | Rz before | Rz after | C1 before | C1 after | C2 before and after |
|---|---|---|---|---|---|
| typical | 3599.7 ohm | 3631.8 ohm | 100.20 pF | 102.16 pF | 2.848 pF |
| slow_hot | 4015.2 ohm | 4058.1 ohm | 110.22 pF | 111.92 pF | 3.123 pF |
| fast_cold | 3214.6 ohm | 3232.5 ohm | 90.18 pF | 92.35 pF | 2.574 pF |

In half mode the open switch's capacitance sits on the node between Rz and the segment. In the same bench runs the fit of the half-mode impedance then leaves up to 4.32% at 1 GHz (slow_hot) against the 5% that fit_filter accepts, where the integer-mode fit leaves 3.22%. Below 50 MHz both fits stay within 0.8%.
