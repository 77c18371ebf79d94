# TSPC divider lock-up states

## Seen
The first tspc_div678 stayed in a wrong cycle when it started outside its count sequence. The tspc bench's deck, run by hand on the first divider at typical and 800 MHz, found 4 of the 16 starting states failing in divide-by-6 (q3 q2 q1 q0 = 0010, 0101, 1010, 1101, which divide by 2 for good) and 8 failing in divide-by-8 (0010, 0100, 0101, 0110, 1001, 1010, 1011, 1101, which give periods of 2, 3 and 3 clocks). Divide-by-7 corrected itself. Only div_rst recovered the divider, and runt clocks from the cml2cmos during start-up can leave it in such a state.

## Cause
A Johnson counter of 3 or 4 flip-flops has 8 or 16 states but counts through only 6 or 8 of them. The gate that fed d0 took q2 alone for 6 and q3 alone for 8, so the unused states formed loops of their own.

## Fix
The feedback gate now also pulls d0 low on q1 and not q0, and on q2 and not q1. These are the usual correcting terms for both ratios, and they are always on, because in every ratio's count sequence they are true only where d0 is already low. The gate is therefore d0 = not (q2 use2 + q3 use3 + q1 qb0 + q2 qb1), with qb0 and qb1 taken from the flip-flops' own inverted outputs. rst no longer enters the gate, since it clears every q directly. Logic analysis gives at most 3 clocks from any state to the count sequence in every ratio.

The tspc bench starts the divider from each of the 16 states in each ratio, at 800 MHz and at 1.5 GHz, and prints bad_states, the number that do not divide by the right ratio for two output periods after the sixteenth clock. The project's row tspc_self_correction holds it at 0 at every corner. The runs are listed in the following table.

| Run | Corner | bad_states |
|---|---|---|
| First divider, divide-by-6 and divide-by-8 only, 800 MHz, by hand | typical | 12 |
| Corrected divider, `signoff sim` of bench tspc | typical | 0 |
| Corrected divider, `signoff sim` of bench tspc | slow_hot | 0 |
| Corrected divider, `signoff sim` of bench tspc | fast_cold | 0 |
| Corrected divider, the bench's deck by hand | slow models, 1.14 V, -40 C | 0 |
