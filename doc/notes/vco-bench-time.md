# Time of the vco bench

## Seen
The vco bench took 11.6, 15.0 and 16.1 minutes at typical, slow_hot and fast_cold on one thread, against 15 a corner. It runs one transient a band, 64 in all, each of 13 ns with a 5 ps step.

## Cause
A band run spends about 75% of its time loading the device models at some 2600 time points, so its cost follows the simulated time. Every later level held 1.65 ns of settling and a 1.1 ns count window, and the first level 2 ns, all sized for the slowest band near 1.5 GHz. At 3.7 GHz that window holds four periods where two would serve. At fast_cold each band also solved the ring and the divider directly for its seed (about 1.9 s), which the temperature sweep of the new seed does in about 0.8 s.

## Fix
In a sweep of bands, benches/oscillator.py sets each band's count window to 2.5 periods of the slowest point of the band below, capped at 1.1 ns, since the frequency rises with the band code. The first window starts 0.9 ns after the transient starts, as before, and each later window follows 1.65 ns of settling, so no level settles for less time than before. Every point of the bench is kept.

The bench times and the figures that moved most are listed in the following table (signoff sim, bench vco, schematic, run folders build/signoff/gendramclock.sim.vco/spec/vco/CORNER).

| Corner | Time before | Time after | halfspan_pct before | halfspan_pct after | kvco_min_pct before | kvco_min_pct after |
|---|---|---|---|---|---|---|
| typical | 11.6 min | 7.9 min | 5.945 | 5.947 | 12.26 | 12.28 |
| slow_hot | 15.0 min | 12.2 min | 5.348 | 5.349 | 11.23 | 11.22 |
| fast_cold | 16.1 min | 13.5 min | 6.559 | 6.549 | 13.27 | 13.29 |

The shorter window moves a point by up to 0.02%, through the slow creep of the swing loop that follows each step.

## Not kept
The following were tried on single band runs and not kept:

- A time step of 8 ps cut the run by a third but read 0.14% low at 3.2 GHz against 5 ps.
- The seed of the band below, given to the next band at fast_cold, failed at every band, so each band keeps its own.
- A node tolerance of 10 uV saved under 1% of the Newton iterations at fast_cold and moved no frequency by more than 1e-5.
