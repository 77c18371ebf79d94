# Dummy load on div2's slave phases

## Seen
The first dummy load on d4s copied the clk_mc converter's input pair and collector resistors with an rppd tail of 1.6 kohm, which passes the converter's 480 uA at typical. An .ac run at 800 MHz of a cml2cmos beside the dummy, each fed at the loop's d4 common mode (AVDD - 0.94 V) with the converter's PTAT sink at 20, 25.2 and 15.5 uA, gave the input capacitances in the following table. These are hand runs outside CI, of the dummy at commit b803f8a and of the fixed one at commit 7e722e1.

| Corner | cml2cmos | Dummy with rppd tail, 38 fF a collector | Dummy with mirrored tail, 121 fF a collector |
|---|---|---|---|
| typical | 19.5 fF | 25.3 fF | 19.0 fF |
| slow_hot | 23.5 fF | 23.1 fF | 20.2 fF |
| fast_cold | 15.5 fF | 28.5 fF | 17.7 fF |

## Cause
The converter's tail is a PTAT copy, so its current rises with temperature, while the resistor tail passes (Vcm - Vbe)/R, which is largest at fast_cold (about 580 against 370 uA). The base-emitter charge follows the tail current. The collector cap of 38 fF, taken as the coupling cap in series with the inverter gate, also left the collector's Miller gain too high at every corner.

## Fix
The dummy became a cell of its own (spice/cml2cmos_dummy.sp) whose tail mirror copies the converter's bias chain from the gate line of the clk_mc converter's PTAT diode (ib_mc), so it takes no bias sink and no current from that line. The collector cap was fitted by the same .ac run to cap_cmim 9 by 9 um (121 fF). Caps of 5 to 12 um a side were tried, and at 9 um the input capacitance is within 3.3 fF of the converter's at the three corners (last column of the table). A full copy of the converter would match exactly, at 1.6 mW more.
