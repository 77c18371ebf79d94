# Crossing count of the impulse sensitivity run

## Seen
The estimate of the ring with the mixer's weight network at three units stopped in its impulse sensitivity run with 310 crossings unkicked and 309 kicked (`benches/jitter.py --typical /work/runs/ring/w_jitter`). Every crossing of the kicked run from the third on lay 152 to 164 ps after the unkicked one, half a period, although the first kick comes at 2 ns.

## Cause
Not a kick that was too large or a cycle slip. The unkicked run read a crossing at exactly 10 ps, where the start kick begins and the output still sits at zero, and the kicked run did not. Every later crossing was then paired with the opposite edge, and the records ended one crossing apart. After 1 ns both runs held 301 crossings, equal to 0.003 ps before the first kick and 8.17 ps apart at the end. The estimate of attempt 4 had met the same start by luck (/work/runs/ring/a4_jitter).

## Fix
The ISF run drops the crossings of both records before half the start-up time (1 ns). The estimate then ran to its end on the ring of attempt 6 (/work/runs/ring/a6_jitter).
