# Integrator leak

The leak bench drives a differential AC current into the outputs with CH1 and CH2 held and the CMFB in place, and takes the differential admittance at 1 Hz. Its real part gives the output resistance and its imaginary part the capacitance that the leak time constant uses (40 pF, the CMFB compensation and the comparator inputs).

## What failed
On the single-transistor boosters the bench read 119 MOhm and 4.4 ms at ff_hot, 339 MOhm and 14 ms at tt, and about 11 ms at ss_cold and ss_hot, against 10 ms at every corner.

## Cause
The boosters had 29 to 35 dB of loop gain, and at ff_hot the folding sinks were nearly in triode (124 uS of output conductance each).

## Fix
The two-stage boosters have 59 to 67 dB of loop gain, and the folding sinks stay saturated. The bench reads 6.5 GOhm and 239 ms at ff_hot, 18 GOhm and 765 ms at tt, 25 GOhm and 1150 ms at ss_cold and 12 GOhm and 555 ms at ss_hot.
