# Time of the tspc bench and the drift band search

## 1. Design
The tspc bench starts 16 copies of tspc_div678 in one deck, one from each starting state, and runs one transient for each ratio (6, 7 and 8) at each clock (800 MHz and 1.5 GHz). Each copy is judged by division.divides_by after the sixteenth clock. The vco_drift, vco_supply and vco_bypass benches first search for the band nearest 3.2 GHz at zero control, with one short band run for each band probed.

## 2. Seen
The tspc bench took about 7 CPU-minutes a corner (420 s at typical, `signoff sim signoff/gendramclock.toml tspc --corner typical` on commit e191c7c). The ngspice statistics of one of its runs (divide-by-6 at 800 MHz, typical, the deck of that run folder run by hand with `rusage all`) are given in the following table.

| Part | Time or count |
|---|---|
| Whole run | 75.5 s |
| Outside the analyses, mostly parsing and subcircuit expansion of 180032 deck lines | 4.1 s |
| Operating point and set-up, 288 Newton iterations, ending in gmin stepping | 8.0 s |
| Transient, 1406 time points (113 rejected), 5690 iterations | 63.4 s |
| Device evaluation within the transient | 58.8 s |

Each drift band search probed bands 0 and 63 and then bisected, 8 band runs in all, and vco_drift and vco_supply then ran the chosen band once more as their reference.

## 3. Cause
The bench already shares one transient among the 16 copies, and its time step is held by the 20 steps a clock of its tran line and by the four clock breakpoints a cycle. The transient is almost all PSP evaluation, so at the same step and record length it cannot get cheaper. What could be saved was the start-up of each of the six runs, which parsed the same deck again and solved its operating point from nothing (about 12 s a run). The plain Newton attempt of each operating point failed before gmin stepping found it.

The drift reference repeated the search's own run of that band, with an identical deck.

## 4. Fix
The tspc bench writes all six cases into the control block of one deck, so that one ngspice session runs them in turn. Each case sets nsel1, nsel0 and the clock pulse by alter and runs its own transient from its own operating point with the same .ic states, and each writes its own raw file. The deck sets `noopiter`, so every operating point goes straight to gmin stepping. The six transients keep their record lengths, 20 steps a clock and their clock edges, and the criterion is unchanged. In a hand run of three cases in one session with noopiter (the typical deck of section 2 with 5 ns records), the first operating point took 187 iterations and the later ones 64 each, against 288 each before.

The drift band search (search_band in benches/vco_bench.py) probes an interpolated guess together with its neighbour towards the target, and takes its next guess from the slope of that pair. It keeps the bracket of the bisection and falls back to a bisection step when a guess does not halve the bracket, so wherever the frequency rises with the band code it returns the same band. The search's own run of the chosen band is the drift reference.

## 5. Runs
The tspc figures and times are listed in the following table. Every run is `signoff sim signoff/gendramclock.toml tspc --corner CORNER`, one at a time, and the times are user plus system CPU of the whole command.

| Corner | Commit | bad_states | CPU time |
|---|---|---|---|
| typical | e191c7c, before | 0 | 420.0 s |
| typical | edf17b5 | 0 | 281.2 s |
| slow_hot | edf17b5 | 0 | 430.4 s |
| fast_cold | edf17b5 | 0 | 429.7 s |

The fb edges of all 96 copies at typical lay within 0.001 ps of the run before, with the same number of time points in every case. The CPU time of the same work moved by about 20% with the load that other jobs put on the machine. The old and new bench scripts run back to back at typical, outside signoff, from the same corner files took 336.6 s and 391.2 s, so the timed runs alone cannot show the saving. The ngspice statistics above give it as about one CPU-minute a corner (five fewer parses and 1221 fewer operating-point iterations), and the transient work is unchanged.

A copy of the typical cells with the correcting terms held off (nmos gates of q1.qb0 and qb1 at dvss, their pull-up pmos held on), which is the first divider's lock-up gate of tspc-lock-up.md, gave bad_states = 24 with the new bench at typical (benches/tspc_bench.py run by hand on commit 6878c36). At each clock the failing states were those of tspc-lock-up.md, 0010, 0101, 1010 and 1101 in divide-by-6 and 0010, 0100, 0101, 0110, 1001, 1010, 1011 and 1101 in divide-by-8, and divide-by-7 corrected itself.

The drift runs are listed in the following table. The old and new benches/vco_bench.py ran back to back at typical from the corner files of `signoff sim signoff/gendramclock.toml vco_drift --corner typical` on commit 6878c36, with the old script taken from commit e191c7c.

| Bench | Script | Band runs | Figure | CPU time |
|---|---|---|---|---|
| vco_drift | e191c7c | 8 probes, reference, moved | drift_pct 0.6047, band 27 | 70.7 s |
| vco_drift | 6878c36 | 6 probes, moved | drift_pct 0.6047, band 27 | 52.5 s |
| vco_supply | e191c7c | 8 probes, reference, two moved | supply_drift_pct 0.2286, band 27 | 70.7 s |
| vco_supply | 6878c36 | 6 probes, two moved | supply_drift_pct 0.2286, band 27 | 57.1 s |

The vco_bypass bench was not run. Its search is the same as that of vco_drift, so at typical it saves two band runs, and its later runs are unchanged. The slow_hot and fast_cold drift benches were not run, and the number of probes there depends on the corner's tuning law.
