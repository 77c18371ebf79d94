# Pump common-mode charge from switch timing

## Seen
The first pump delivered 10 fC of common-mode charge a cycle (1 uA a side) and a small-signal gain of 0.88 of Icp.

## Cause
The NMOS switches hung on the first inverter and the PMOS switches on the second, so the source and sink windows on each output differed in length.

## Fix
Each NMOS gate is now driven one inverter behind its PMOS gate at both edges, so the windows match. The common-mode charge fell to 0.9 fC a cycle and the gain rose to 1.05.

Each output now also carries half-size dummies gated by the neighbouring dump gates, which cancel the out switches' gate feedthrough on the outputs. They were added for the differential transfer slope and leave the switch timing as it was.
