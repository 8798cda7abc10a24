# Front-end lag and the readout error

## What failed
The model bench misses the readout_error row at every corner. Over 10 mismatch samples a corner, mean ± 3 sigma spans −0.49 to 0.49 °C at tt, −0.38 to 1.09 °C at ss_hot, −0.26 to 0.78 °C at ss_cold and −0.55 to 0.24 °C at ff_hot, against ±0.2 °C.

## Cause
The signal current into the integrator lags the thermopile voltage by more than the input pole. At tt and 27 °C the input pole (15 kOhm on INP) lags 0.165° at 85 kHz, but the current lags 0.448°, so the front end adds 0.28°, the phase of about 9 ns of delay. Between 1 kHz and 10 MHz that extra lag grows about in proportion to frequency, as from a pole near 20 MHz. It is 0.40° at tt and 125 °C and 0.49° at ss_hot, and mismatch spreads the whole lag by 0.036° (sigma) at tt and 0.056° at ss_hot, while the input pole itself moves by less than 0.002°. The master curve holds the nominal lag at each temperature, so only this spread reaches the readout error, and 0.036° is 0.15 °C at 125 °C. Neither the CH1 drivers (0.4 ns, 0.012°) nor the folding node's capacitance (about 0.004°) accounts for the extra lag, and it was not traced to a device.

Transient runs of chopped windows with a sine input at reltol 1e-4 confirm the .ac figures within 0.05°, so the lag acts on the chopped loop too and is not an artefact of holding CH1 still.

## Fix
None yet. The row stays in the pending list. A fix must bring the corner and mismatch spread of the front end's lag under about 0.01°, for example by finding and speeding up the node that sets the 20 MHz pole.
