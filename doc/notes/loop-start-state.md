# Start state of the loop runs after the supply ramp

## 1. Seen
With the loop started from the end of the supply ramp, the transistor run at typical followed the model for four edges and then fell to -520.5 ps at the tenth edge against the model's -294.9 ps. Its control common mode dropped by 50 to 90 mV at every pump event and recovered only partly within the cycle, so it sat between 1.47 and 1.51 V against 1.56 V before the PFD release. The settling run showed the same drop. The differential control before the PFD release was -0.7 mV, not the -13.0 mV preset.

## 2. Cause
Two faults in the start state, neither of them in the loop itself:

1. The pump's reference passes through a 380 kohm and 6 pF low-pass (2.3 us). The ramp held bypass low, so at 6.5 us the pump's DAC bias (nref) was still at 0.726 V against its settled 0.799 V. The dump buffers' 20 uA tails come from the same bias, and their outputs had reached only 1.03 V against 1.56 V on the outputs. At every steering event the source and sink drains then moved by about 0.4 V onto outp and outm, which took 60 to 70 mV off C2 on each side. Through the ring's common-mode gain (-5.4 %/V) that made the ring about 0.3% faster than the start probe had measured, which the model does not know.
2. The kit's cap_cmim holds its charge on an inner node behind 55 mohm. The start state set the filter's outer nodes to the preset and the inner nodes to the ramp's common mode, so C1 and C2 pulled both sides back to 1.56 V at the first time step and the preset was lost.

## 3. Fix
The ramp asserts bypass together with pre and releases both at 6 us, as the sequencer does from precharge to the end of calibration. The pump's bias then settles by 2 us and the dump nodes follow the outputs (1.5608 V against 1.5600 V at 6.5 us). The start state sets the inner nodes of C1, C2 and the sense caps to the preset as well, and the bench stops when any of the 18 filter nodes is missing from the ramp's state. The reference source is held low during the ramp, which cut the ramp from 7 minutes to 20 s.
