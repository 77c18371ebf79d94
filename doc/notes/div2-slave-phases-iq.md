# div2's slave phases and the I/Q spacing

## Seen
div2 was given two more emitter followers on its slave latch (ports sout_p and sout_m), equal to the master's, and clock_path loaded the slave phases with a resistor-tail copy of two converter inputs, so that the phase selector of the half-integer ratio could take all four VCO/4 phases. In .ci/run on a clean clone of commit 528c84b, with that div2 in every deck, iq_spacing_error reached 3.512 deg at slow_hot mismatch sample 18 against its 3 deg limit. The 20 samples spread from 0.137 to 3.512 deg, against a worst of 2.748 deg in CI-3. Every other row of that run was met or stood in signoff/pending, and the nominal divider bench at slow_hot had moved only from 0.633 to 0.639 deg.

## Cause
Not settled. The divider bench loads I with div2, so the slave followers and their sinks add devices, and load, on the I side that the Q side's dummy does not carry. The added devices also draw their own mismatch, which reorders the fixed-seed draws of every device in the deck, so sample 18 is not the same sample as before. The first would be a design fault, the second only moves an already thin margin (2.748 deg in CI-3).

## Fix
The slave outputs were taken out of div2 again before landing, so div2, clock_path and every divider deck are as they were, and the phase selector's bench stays out of the configuration (signoff/pending, half_div2_phases). The next form must give the Q side's dummy the same slave-latch load as div2 carries, and be judged by the 20-sample divider bench before it lands.
