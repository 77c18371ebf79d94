# Bypass move, band settling and vco power

## Method
The vco_bypass bench (`python3 benches/vco_bench.py --bypass`, deck benches/vco_bypass.sp) works at the band that the drift bench picks, the one nearest 3.2 GHz at zero control. It drives and reads only the ports of the vco and a supply source of its own, so it serves the ring of today and the second cut alike. The ring is started by the same 50 ps kick into its first cell as in the tuning bench.

The bypass move compares two fine runs (5 ps steps) that count the frequency over the same 12 ns window, 3 ns after the kick. The first starts from the operating point with bypass high. The second starts from the state that a held run reaches 10 us after bypass falls. A ring running at 5 ps steps for 10 us would take 2 million time points, about 2.7 hours at the 4.9 ms a point of the settling run at typical, so the held run leaves the ring at its balanced point (no kick, gear steps up to 20 ns, which damp the ring's growth) while the filters settle. At balance the tails carry their DC current, so a drop across a filter resistor that carries base current shows in full, as does the charge that the bypass switch injects. The held run stops at once if the outputs part by more than 10 mV, and the bench then fails. Every node of its last point is given to the second run as an initial condition. The held run takes about 560 time points and 3 s at typical.

The vco power is the mean of AVDD times the current of the vco's own supply over the same window of the second run, with bypass low and zero control. It contains the reference diode's current.

The band settling run keeps bypass high with the filter capacitance in place, steps the band 32 codes away (the search's largest step) after 5 ns and back after another 100 ns, at 6.25 ps steps. The frequency is counted over consecutive windows of 4 cycles. Each step's settling time runs to the end of the first window of the last run that stays within 0.2% of the mean over the final 20 ns of its segment. A record whose excursion reaches that final span, or whose final span creeps by more than 0.1% between its halves, fails. The worse of the two steps is the figure.

## Figures
The figures of today's ring are listed in the following table (signoff sim, bench vco_bypass, schematic, run folders /work/runs/bypass/CORNER, branch part-bypass at commit 734eff1).

| Corner | Band | Step | bypass_move_pct | band_settle_ns (down, up) | vco_power_mw | Wall time |
|---|---|---|---|---|---|---|
| typical | 37 | 37 to 5 and back | 0.0004 | 39.9 (39.9, 30.0) | 8.54 | 261 s |
| slow_hot | 54 | 54 to 22 and back | 0.0003 | 60.1 (45.0, 60.1) | 9.30 | 306 s |
| fast_cold | 25 | 25 to 57 and back | 0.0006 | 30.7 (30.7, 23.9) | 8.07 | 347 s |

The vco_power row is judged at typical only. The other corners' figures are given for the budget. At typical the figure lies 0.9% below the 8.615 mW that the power bench attributes to the vco in the locked transistor loop (README, power table, run p03).

Today's tail filter sits on the mirror gates, so no DC current crosses its resistor and the move is set by the charge that the bypass switch injects (about 80 uV on the filter node at typical, decayed to a few microvolts after 10 us). At typical the band search takes about 60 s, each fine count run 17 s and the settling run 160 s. At fast_cold every run from an operating point needs the tuning bench's seed, which makes the bench about 90 s longer than at typical.

The step up at slow_hot approaches its end with a time constant near 11 ns, still 0.014% apart between the halves of the final span. Extrapolated, its end value lies about 0.016% above the final span's mean, which would move that settling time by about 2 ns, to 62 ns against 80 ns.

## Not covered
Any average that the running ring couples onto a filtered node is not seen in the held run, and it builds up for only 15 ns of the second run.
