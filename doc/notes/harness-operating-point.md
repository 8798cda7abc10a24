# Operating point of the whole-readout harness

## What failed
With the boosters' switches moved between their stages, the conversion at ss_cold and the one at tt and -40 °C of a `.ci/run` had not ended after an hour, against about 15 minutes before. Their operating point failed in dynamic and true gmin stepping and in source stepping, and ngspice's fallback transient did not end. The wake-up bench at ss_cold failed the same three methods but ended in the fallback transient, and the conversions at tt and ss_hot needed source stepping.

## Cause
The cosimulated controller's outputs read low at the operating point, before its first evaluation, so the harness solved the readout enabled, with its reset switch open, where a real controller holds PD and INTRST high while RST_N is low. The open integrator's differential voltage is set there only by the output resistance of the regulated cascodes, about 10 GOhm, against the offset currents; the two identical readouts of the wake-up bench converged to 3 mV and to 1.6 V apart. The old core's operating point converged in dynamic gmin stepping by the same chance. Moving only the PMOS boosters' switches between the stages was enough to lose it (schematic, wake-up bench at ss_cold); transmission gates in place of the single pfets, a node set on the integrator, more gmin or source steps, and rshunt of 1e13 or 1e14 Ohm did not bring it back. In a static deck of the enabled analog top at ss_cold, with the integrator in reset, the present core still fails dynamic gmin stepping and converges in true gmin stepping. With the PMOS boosters' switches replaced by 1 kOhm resistors it converges in dynamic gmin stepping. That difficulty belongs to the solver's path, not to the operating point, which all three methods agree on within 1 uV at the outputs.

## Fix
The harness holds PD and INTRST high up to RST_N's release at 0.2 us, through a source that the controller's own outputs override (max of the two), which read high at 0.15 us in a run at ss_cold. The operating point is then the reset state, which converged on the first Newton iteration at ss_cold, and a conversion runs as before (60 us in 32 CPU-seconds).
