# Three faults of the random-jitter estimate

## Seen
The first pass of the ring's second cut reported three faults in the estimate (Tools and traps, section 8). The decks carried no operating-point seed. Every deck set `.option rshunt=1e9`, which moved the filtered gate line and gave a false reading of the ISF's linearity. The ring's kicked nodes assumed the default cell size.

On the present ring (one cell a node, vg and vm not filtered) the estimate at typical, band 37, control -0.011 V and the nominal loop gave the figures in the following table. Every run used one ngspice thread, and the after runs were held to one core.

| Run folder | Code | rj_ps | Mixer | Delay cells | vg | vm | Lines | Linearity error | Run time |
|---|---|---|---|---|---|---|---|---|---|
| /work/runs/jitter/e1_before | commit 5268770 | 12.85 | 9.12 | 4.04 | 7.24 | 3.56 | 8.07 | 2.2% at phase 0.46 | 4 min 39 s, partly on two cores |
| /work/runs/jitter/e2_after | commit c1ab1b8 | 12.85 | 9.05 | 4.13 | 7.26 | 3.61 | 8.11 | 4.9% at phase 0.08 | 5 min 58 s |
| /work/runs/jitter/e3_after | commit 3cecee4 | 12.85 | 9.04 | 4.13 | 7.26 | 3.61 | 8.11 | 3.0% at n2's crossing | 5 min 56 s |
| /work/runs/jitter/e4_after | lanes side by side, as committed after 3cecee4 | 12.85 | 9.04 | 4.13 | 7.26 | 3.61 | 8.11 | 3.0% at n2's crossing | 6 min 53 s, both lanes on one core |

All shares are in ps. Lines is the root sum of vg and vm.

## Cause
The ISF and sensitivity decks and the whole-vco noise deck solved their operating point from nothing. A line behind a filter of several microseconds then starts where that solution puts it, and only a seeded solution is known to be the one the vco bench finds.

A 1 Gohm shunt draws 1 nA from a node at 1 V. Behind a filter resistor that carries no DC current (0.8 to 8 Mohm for 20 kHz on 10 to 1 pF) that is 0.8 to 8 mV on the node that the cells see, and the shunt's own noise adds to the lines' share. On the present ring the shunt alone moved vg by -3.95 mV, vm by +1.86 mV and the ring from 3.2029 to 3.2180 GHz, and the seed changed nothing (/work/runs/jitter/split, unkicked runs with and without each).

The linearity kicks sat in fixed slots on the nominal period, so the phase they tested followed the ring's frequency. Without the shunt it moved from the peak of n2's ISF (phase 0.46) to a flank (phase 0.08), where a fraction of a picosecond reads as nonlinearity. Half the kick read 6.6% there (/work/runs/jitter/lin), so that error came from the kick's placement and not from its size.

The opened cells of the noise decks were one `vco_delay` or `vco_mixer` without parameters, loaded by one `vco_delay`, and every kick was 20 uA. A ring whose cells are repeated or resized had its noise taken from the wrong cell and its kicks sized for the first cut.

## Fix
- The vco and divider are solved alone and isothermal, as the vco bench does, and the merged solution is a .nodeset for the ISF runs, the sensitivity runs and the whole-vco noise deck, under each of its instance names. Each opened cell starts from the ring's outputs at its point.
- No deck carries rshunt. Operating points and transients try KLU and then the sparse solver, and .noise runs on the sparse solver, because ngspice does not run .noise with KLU.
- The cells that drive and load each kicked node are read from the vco as placed, every copy with its own parameters, and every other net they touch is held at the running ring's voltage. Each driving copy has its own supply source, and a node's kick current is a tenth of that supply current (21.4 uA on n2 and n5, 31.4 uA on the mixer output at e3).
- The linearity kicks are centred on n2's own rising and falling crossings in the unkicked run, where its ISF peaks.
- A line's step current in the sensitivity runs is sized from its impedance in the noise run to move it by about 5 mV, because 2 uA into a filtered line would move it by volts.

- The ISF runs, the cell noise and the kicks form one lane, and the lines, sensitivities, bias and pump another, which run side by side where ngspice.SideBySide finds a core free. The seed and the ordered ISF runs otherwise add about a minute to the estimate. On one core the lanes only share it (e4).

The present ring has neither filtered lines nor resized cells, so the total did not move. The faults matter for the second cut.
