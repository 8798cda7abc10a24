# Offset of a mismatch sample measured in another deck

Three mismatch samples of the conversion at ss_hot, rerun with the nominal noise sequence, decoded within ±1°, and one of them did not move by the 3.1° a nA that its offset current of 1.1 nA predicted. That offset had been read from sample k of the offset bench and applied to sample k of the conversion.

The two are different dies. ngspice draws mismatch in the order in which devices appear in a deck, and the conversion deck places the drivers, the input block, the comparator and the harness around the front end in another order than the offset bench. An offset bench run at ss_hot over 10 samples showed it: with one unconnected copy of the input block added ahead of the bias, and nothing else changed, sample 1 went from -0.25 to +0.90 nA, sample 6 from +1.52 to -0.19 nA and sample 10 from -0.74 to -0.29 nA. The spread stayed similar (0.78 and 0.54 nA sigma), but no single sample kept its value.

A figure of one die can therefore only be compared with another figure measured in the same deck. The offset bench gives the spread of the DC current over mismatch, and the conversion's own samples (the phase_error_mismatch row and make mismatch) show what that spread does to a reading.
