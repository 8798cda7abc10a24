# CMFB range under mismatch

## What failed
The model bench's block runs on the drawn core refused 5 of 40 mismatch samples (tt sample 4, ss_cold samples 4, 5 and 9, ss_hot sample 4), whose integrator common mode had settled at 0.27 to 1.62 V against the 0.76 to 0.85 V reference. The schematic had lost one die of 40 the same way.

## Cause
The core's PMOS sources must carry the difference between the sink and pair currents (about 7 uA a side). The CMFB sets them through a half-size replica fed by a fixed current and a 1:1 copy of the error amplifier's half current, so they could only span 5 to 9.5 uA. The tail follows the PMOS bias and the sinks the NMOS bias, and mismatch between the two moves the needed current by more than 2.25 uA on about one die in eight.

## Fix
The amplifier's share is mirrored 1:2 (xmo 4/2) and the fixed part halved (xfx 6.75/2), which keeps the nominal operating point and lets the PMOS sources span 2.7 to 11.7 uA. All 40 samples then keep their common mode. The common-mode loop's gain doubles, and its phase margin reads 61.7° at tt and 63.9° at ss_cold.
