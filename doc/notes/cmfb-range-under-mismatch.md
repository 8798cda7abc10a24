# CMFB range under mismatch

## What failed
The model bench's block runs on the drawn core refused 5 of 40 mismatch samples (tt sample 4, ss_cold samples 4, 5 and 9, ss_hot sample 4), whose integrator common mode had settled at 0.27 to 1.62 V against the 0.76 to 0.85 V reference. The schematic had lost one die of 40 the same way.

## Cause
The core's PMOS sources must carry the difference between the sink and pair currents (about 7 uA a side). The CMFB sets them through a half-size replica fed by a fixed current and a 1:1 copy of the error amplifier's half current, so they can only span 5 to 9.5 uA. The tail follows the PMOS bias and the sinks the NMOS bias, and mismatch between the two moves the needed current by more than 2.25 uA on about one die in eight.

## Attempts
1. The amplifier's share mirrored 1:2 (xmo 4/2) and the fixed part halved (xfx 6.75/2), for a span of 2.7 to 11.7 uA. All 40 samples then kept their common mode, and the common-mode phase margin read 61.7° at tt. The tighter loop held the output common mode 20 mV closer to its 0.47 VDDA reference at ss_hot (0.780 instead of 0.800 V), and the headroom bench read 36 mV at ss_hot, set by the NMOS cascodes.
2. The same with the reference at 0.49 VDDA: the headroom bench read 66 to 97 mV, but test mode at ss_cold read 3.28°, -1.41° and -1.88° at codes 12, 18 and 24 in the CI run of commit f6b2a42, against 0.47°, 0° and -0.47° at 0.47 VDDA. Widening the integrator's reset switch four times did not change the code-12 figure, so the reset is not the cause, which is not yet found.
3. The reference at 0.48 VDDA gave 49.8 mV at ss_hot and 1.88° at ss_cold, code 12.

The CMFB went back to 1:1 and 0.47 VDDA, where the headroom bench read 53 mV at ss_hot and test mode at ss_cold 0.47°, 0° and -0.47°, and the loss of the common mode stayed open.

## Fix
Three things made the span too small for the spread. The needed current was the small difference of two large ones. Its largest share of mismatch came from one small device, the 8/2 PMOS that fed the sink replica, whose 2 to 3% the 11:1 sink ratio multiplied. And the span sat off its centre, so that the nominal die already held its common mode 43 to 49 mV above 0.47 VDDA.

4. The output branch now carries 30 uA a side from a sink replica fed with 16 uA through a 32/2 PMOS (4.1:1). The CMFB mirrors its amplifier 1:3 (24/4 from 8/4, against the mirror's own mismatch) into a half-size replica whose fixed part is sized so that the amplifier sits balanced at every corner, with a 6 uA tail, 80 um followers and 8 pF a side for 51° to 63° of phase margin. `make cmrange` wakes the readout over 30 fixed-seed mismatch dies at tt and 30 at ss_cold (commit 42c9909). The needed current is 30.4 uA with a sigma of 1.30 uA at tt and 21.8 uA with 1.31 uA at ss_cold, 8.7 to 13.2 sigma inside the span that the CMFB can set (13.3 to 47.5 uA at tt, 8.4 to 33.2 uA at ss_cold). Every die keeps its common mode, within -15.0 to +10.9 mV of 0.47 VDDA at tt and -27.7 to +1.2 mV at ss_cold. Kept.
