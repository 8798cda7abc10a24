# Loops bench with an open integrator

## What failed
On the drawn core the loops bench read one NMOS booster with -1.3 dB of loop gain at ss_hot and 4.6 dB at ff_hot, and a CMFB phase margin above 97° at both, while the other booster showed a margin above 400°. The row passed on those figures.

## Cause
The bench leaves the integrator open for its operating point. The drawn core's two sides differ slightly in junction area, and at 125 °C their leakage differs by enough to drive the open integrator to a rail, which left one booster without gain.

## Fix
A noiseless 1 TH inductor across the integrator holds its outputs together at DC and is open over the whole sweep, as in the noise bench. The CMFB margin then reads 58.9 to 64.3° and every booster is measured at every corner.
