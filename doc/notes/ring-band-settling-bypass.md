# Band settling of the second cut with bypass high

## Seen
The vco_bypass bench failed at every corner on attempt 10 of the ring's second cut. After the 32-code step from band 27 to band 59 at typical with bypass high, the ring rose almost linearly from 3.18 to 3.87 GHz over the 100 ns segment and still crept by 1.93% across the final 20 ns (1.55% at slow_hot, 2.48% at fast_cold), so neither vco_band_settle nor vco_bypass_move nor vco_power was printed (signoff run of the second cut's tree, /work/runs/ring2/spec_a10). The first cut settles in 39.9, 60.1 and 30.7 ns.

## Cause
While bypass is high the line filters' resistors are shorted, but their capacitors stay on the lines. The swing OTA, which sources or sinks at most 10 uA, then drives 11 pF in place of 1 pF, so vg slews at about 0.9 V/us. The tail master's loop sees 11 pF on vm in place of 1 pF, which by hand estimate puts its time constant near 20 ns, and the 2 um bypass switches add several kohm in series with each 10 pF.

## Fix (attempt 11)
- The swing OTA gets nine more tails (Nx=9 over 1.1 kohm), enabled by an NMOS on the bypass-high level, so while bypass is high its transconductance and slew grow with the capacitance, which is meant to keep the swing loop's unity-gain frequency near the first cut's (not measured). With bypass low the OTA is the first cut's.
- The vm copy's filter is 4 Mohm on 2 pF, which keeps its 20 kHz pole and puts 3 pF on vm in bypass.
- The vmf switch is 8 um with a 4 um dummy driven from the opposite phase, and the vgf transmission gate 16 um a side.

In a hand run of the bench's settling deck at typical (/work/runs/ring2/diag/b), the up step then settled within 0.2% about 65 ns after the step, and the down step undershot by 5% at 35 ns, because the master loop took vm 20 mV below its end value and the swing loop took vg 35 mV above it, and reached 0.2% only after about 75 to 80 ns. Neither a vm follower at four times the current nor a master capacitor of 2 pF or 0.5 pF changed this by more than a few ns (runs c, d and e beside it). The bench then met vco_band_settle at typical (76.2 ns) and fast_cold (64.0 ns) and still failed at slow_hot, where the step from band 42 down to band 10 crept by 0.785% over its last 20 ns. Its figures, and a third attempt at slow_hot, are in the note on the ring's second cut, section 5. The row stayed unmet at slow_hot on attempts 11 and 12, so neither landed; attempt 13, below, meets it.

## Cause found at slow_hot (attempt 13)
Hand runs of the bench's settling deck at slow_hot with the DAC's and the lines' nodes saved (/work/runs/ring2/diag/sh13, w13 and a13) found three causes, in the order in which they held the step down from band 42 to band 10.
- The band DAC turned its top bit off over about 60 ns. Each bit switch is turned off by its level shifter's pull-up, 0.5/20 um, about 1.2 uA, and the second cut's switches are 16, 8 and 4 um for bits 5 to 3 against 2 um in the first cut, so the pull-up of bit 5 charges eight times the gate. The dumped bit's node reached its end value only 60 ns after the step, and the master's emitter current followed it. Pull-ups of 4, 2 and 1 um for bits 5, 4 and 3 turn the bit off within about 15 ns (run W1).
- The master loop then settled with a time constant near 12 ns, because vm carried about 4 pF in bypass by hand estimate: xc_vm (1 pF), xc_vmf (2 pF) and the gates of the two followers and the DAC's drains. With xc_vm at 0.5 pF and the vm filter at 8 Mohm on 1 pF (still 20 kHz) the master's emitter node settles within about 40 ns (run F1).
- The swing loop carried 11 pF on vg. xc_vgf at 7 pF with 1.14 Mohm keeps the 20 kHz pole and stays above the plan's 6.5 pF bound for the resistor's noise (architecture, section 4), and puts 8 pF on vg (run C7).
The OTA's output mirrors three times wider changed the settling by under 0.1% (runs BW, M and C7M), and a boost of 19 tails stopped the run at 10 ns on the fixed line's diode (runs BW2 and BW3), so both stay as they were. The first attempt at slow_hot (attempt 12, NMOS mirror three times wider and xc_vm at 0.5 pF) had left the DAC's bit switch as it was, which would explain why it moved the creep only from 0.785% to 0.747%.

With the three fixes and the rest of attempt 13 (a13/st, the step from band 42 to band 10 and back at slow_hot), the frequency read by hand from the deck's 2.5 ns windows stays within 0.2% of its end value from about 65 ns after the step down and 62 ns after the step up, and creeps by under 0.02% over the last 20 ns of each segment. The bench itself gave 62.7 ns down and 60.4 ns up at slow_hot in CI-10 (commit ac75736).

## Bypass release on attempt 13
The whole configuration run of attempt 13 (commit 3e78b78, build/signoff of the branch's worktree) gave a bypass move of 1.835% at fast_cold against 1%, and its held run, which holds the ring balanced while bypass falls, stopped on a divider device about 30 ns after the fall at typical and slow_hot. In the fast_cold held run the boost's base pull-down xn_axo, whose gate is the slowly rising xbyp, began to conduct at about 0.5 V, while xn_ax, whose gate is the later-falling byph, still passed the fixed line to the base. The two together pulled the fixed line down (the boost's base fell from 0.964 to 0.79 V before byph fell), which upset the OTA's tail and the swing reference. vg dipped by 150 mV while the vg switch's PMOS half was still on, and vgf kept 18 mV of it, which the 8 us filter had not recovered 10 us later. A sharper bypass chain with a delayed boost (a second inverter for the switches' PMOS halves and an RC-delayed boost switch) left the held run without an operating point at every corner and was dropped (/work/runs/ring2/a13b_byp_CORNER, first runs). xn_axo at 0.5/20 um draws little from the fixed line before xn_ax opens and still holds the base at AVSS with bypass low. With it the vco_bypass bench gave a move of 0.156, 0.415 and 0.607%, a band settling of 43.8, 62.7 and 31.8 ns and 12.45, 14.42 and 11.20 mW at typical, slow_hot and fast_cold (signoff sim, schematic, /work/runs/ring2/a13b2_byp_CORNER). A bypass level shifter with an eight times stronger pull-up changed the move by under 0.1% (a13c2_byp_CORNER) and was left out.
