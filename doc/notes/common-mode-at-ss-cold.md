# Integrator common mode lost on one die at ss_cold

## What failed
Sample 5 of the model bench at ss_cold settles with both integrator outputs at 0.244 V, against the CMFB reference of 0.761 V. Its integrator then leaks with 15 uS, and a model built on it would read 166 °C wrong, so the bench refuses the run.

## Cause
Both the 10 us transient operating point and gmin stepping find the same state. The outputs are below the threshold of the CMFB's lvt followers, so the sense node sits at ground and the error amplifier is at the end of its range (VCMFB 0.675 V against 0.757 V on a good die). The folding nodes follow the outputs down to 0.241 V. On this die the PMOS sources cannot lift the outputs against the NMOS side from there, so the loop has a second stable state.

Mismatch draws follow the order of devices in a deck, so no conversion run has seen this die (note on mismatch draw order), and it is not known whether the readout reaches this state from power-up. The other 39 samples of the model bench hold their common mode within 0.16 V of the reference.

## Fix
None yet. The model bench fails such a run rather than print figures of a readout that does not work.
