# Operating point of the ring and its divider when cold

## Seen
With the second-cut oscillator loaded by div2_quad, as the vco bench runs it, the DC operating point failed at fast_cold at every band. Direct Newton, dynamic and true gmin stepping, source stepping and the transient operating point all failed, with KLU and with the sparse solver, with 1 Gohm shunts on every node, and with longer iteration limits. The same deck failed with typical models at 0 C and below and with fast models at 27 C, and converged with typical models at 27 C. A first seed (the ring alone and the divider alone, each solved directly) made the vco bench run at fast_cold, but it still failed in three places:

- the loop bench's common-mode probe at fast_cold (band 25, zero control, common mode 1.50 and 1.60 V), where the ring alone failed too,
- the drift runs that move a corner to the other end of the temperature range (ss at -40 C and 2.375 V, ff at 105 C and 2.625 V),
- the crossings at -40 C (slow_cold, and ff with wcs passives at 2.625 V).

## Cause
Two faults of the solution, not of the circuit, were found. The log of the failing ring shows "The temperature limiting function received NaN" from the VBIC model: a Newton step drives an HBT's thermal node (the self-heating network, rth about 11 K/mW at Nx=1) far enough that the temperature becomes NaN, and every later step of every stepping method inherits it. With selft=0 on every HBT the ring alone converges at once at fast_cold and 1.50 V. The second fault is a singular matrix at nodes that carry almost no current at DC: the internal noise node of a PSP device, an unselected DAC bit (xvco.d2, held only by a 6 uA dump switch) and the steering emitters of the mixer (xvco.xmix.em). Which recipe fails there is a matter of numerical luck. The isothermal ring at tt, band 10, -40 C failed only with KLU and shunts together, and converged with either alone.

Both faults grow as the junctions sharpen when cold. At -40 C a direct solution from the junction start values reaches none of the cases above, while a DC sweep of temperature from 27 C reaches every one of them, because each point starts from the last.

## Fix
The circuit is unchanged. When the direct solution of the whole deck fails, benches/oscillator.py seeds it as follows, at the same corner, band, supply and common mode:

1. Copies of the cells with selft=0 on every HBT are written into the run folder.
2. The ring alone, then div2_quad alone with its inputs held at the ring's output levels, are swept in temperature from near 27 C to the run's temperature in steps of 4 C, and the node voltages are read from the last point.
3. The seed tries KLU with 1 Gohm shunts first, then the sparse solver with shunts, then each without.
4. The whole deck, with self-heating and without shunts, runs from those voltages as .nodeset, and a seed that worked is tried first on the next band.

Where both converge, the sweep's end point agrees with a direct solution within 14 uV. Nothing is taken from another corner. At typical and slow_hot the direct solution converges and no seed is used.

The results are listed in the following table (signoff sim, schematic, run folders under build/signoff/).

| Case | Before | After |
|---|---|---|
| Common-mode probe, fast_cold, band 25, 1.50 V | no operating point | 3.2027 GHz |
| Common-mode probe, fast_cold, band 25, 1.60 V | no operating point | 3.1826 GHz |
| vco_drift, slow_hot moved to -40 C | no operating point | 1.850% |
| vco_drift, fast_cold moved to 105 C | no operating point | 5.396% |
| tt, band 36, at -40 C | no operating point | 3.0744 GHz |
| vco bench at slow_cold (ss, 2.375 V, -40 C, wcs) | no operating point at band 0 | every band, 13.1 min |
| vco bench at fast_slow_passives (ff, 2.625 V, -40 C, wcs passives) | no operating point at band 0 | every band, 12.9 min |

The two crossings were run one at a time by signoff sim on benches/crossings.toml. At fast_slow_passives every vco row is met (fmin_ghz 1.590, fmax_ghz 3.844, kvco 13.36 to 14.57 %/V). At slow_cold every vco row is met but kvco_max_pct, which reads 15.62 %/V against 15 (fmin_ghz 1.442, fmax_ghz 3.494, kvco_min_pct 13.83). The drift at fast_cold misses its row, which is the subject of the note Oscillator frequency over temperature.
