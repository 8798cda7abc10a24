# Comparator decisions and the charge tolerance

## What failed
With the whole-readout harness at reltol 1e-4 and chgtol 1e-12, the conversion at tt counted 37 + 37 and the one at ff_hot 26 + 25, where the same conversions at reltol 1e-5 with the default chgtol counted 38 + 38 and 25 + 25, as the model did. ss_cold and ss_hot counted the same at both tolerances. At the default reltol with chgtol 1e-12, the first drawn core had already lost a count in each half at ss_hot.

## Cause
A run of the first six windows at tt, with the comparator's nodes saved, showed the comparator deciding -3.7 mV as high, and holding both latch nodes near 0.8 V for 50 ns on -43 uV. The truncation-error test bounds a node's charge error by the larger of reltol times its charge and chgtol. The latch nodes hold a few femtocoulombs, so with chgtol at 1 pC the test never limited the step there, and the solver stepped over a regeneration whose time constant is about 0.2 ns. The decision then followed the numerical error of the step rather than the input. Even with every decision resolved, the integrator's state at chgtol 1e-12 drifted by about 30 uV a window against reltol 1e-5, which moves the decisions that lie within 100 uV of the threshold.

## Fix
The harness puts solver time points at every comparator decision, 14 of them from 0.5 ns before each strobe edge to 10 ns after it (rotep.readout), and runs at reltol 1e-4 with chgtol 1e-13. Over the first 20 windows at tt every decision then matched the reference run and the state stayed within 124 uV of it, where chgtol 1e-12 with the same time points drifted by 596 uV. The default tolerances with the time points drifted by 166 uV at about the same cost. `make tolerance` compares both halves' counts of every conversion and test-mode run with the reference at the four corners, and the README holds its table.

## Cost
The tighter charge tolerance costs about a third more CPU time per conversion than chgtol 1e-12 (390 to 425 against 270 to 310 CPU-seconds under the same load). The time points themselves cost almost nothing.
