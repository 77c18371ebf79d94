# Filter switch shifter release

## Seen
The first filter switch shifters asserted in 2.4 ns and released in 25.5 ns at slow_hot, so pre and cal changed on adjacent REFCLK edges shorted vcm_ref to a cal reference for about 23 ns.

## Cause
The cell has no DVDD pin, so each shifter pulls its input node down with an hv NMOS driven at DVDD levels against a constant PMOS load. The load was a 1 uA device (0.5 um by 20 um), and release waited for that current to lift the node past the next inverter's threshold.

## Fix
The load is now about 20 uA (2 um by 4 um), drawn only while the input is asserted, and the input NMOS is 8 um wide so that it still wins at 1.14 V of gate drive. The first inverter has a weak pull-up, which delays assertion well past release, so the switches break before they make. The filter_switch bench measures from the input's falling edge at DVDD/2 to the later of the two switch gates crossing AVDD/2, with one shifter driving its two switch pairs.

The figures in the following table come from the filter_switch bench on the schematic (hand runs of the pump_filter bench functions).

| Corner | Release | Assertion |
|---|---|---|
| typical | 2.56 ns | 9.9 ns |
| slow_hot | 3.75 ns | 14.4 ns |
| fast_cold | 1.79 ns | 6.8 ns |
