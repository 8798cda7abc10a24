# Comparator decisions and the solver tolerance

At ngspice's default relative tolerance of 1e-3 the comparator bench gave decisions that changed from strobe to strobe and from corner to corner for inputs of ±0.5 to ±2 mV. The same circuit decided every input of ±0.2 mV correctly at 1e-4 and at 1e-5.

The default tolerance lets each node voltage settle to within about 1e-3 of its value, which is about 1.6 mV on the precharged nodes and 1 mV on the inputs. That is as large as the signal that the comparator must resolve. A whole-readout run at the default tolerance will therefore make some comparator decisions near balance from numerical error rather than from the circuit, which acts like extra comparator noise. The comparator bench sets reltol to 1e-5.

The bench also uses Gear integration. With the trapezoidal rule, the supply current of an idle block rings from step to step, and a single sample of it read 100 to 400 nA where the true leakage was below 1 nA. An average over a window is not affected, because the ringing cancels in the integral.

## Whole-readout runs
The whole-readout harness later ran at chgtol 1e-12 to halve the CPU time of a conversion. At that charge tolerance the truncation test no longer limits the step on the comparator's latch nodes, which hold a few fC, so the solver stepped over the latch's regeneration whatever reltol was set. At reltol 1e-4 a conversion at tt then decided -3.7 mV as high and counted one less in each half than at reltol 1e-5. The harness now forces time points at every comparator decision and runs at reltol 1e-4 with chgtol 1e-13, and `make tolerance` compares the counts of both halves with those at reltol 1e-5 and the default chgtol at every corner (note on comparator decisions and the charge tolerance).
