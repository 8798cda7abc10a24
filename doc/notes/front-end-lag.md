# Front-end lag and the readout error

## What failed
The model bench misses the readout_error row at every corner. Over 10 mismatch samples a corner, mean ± 3 sigma spans −0.49 to 0.49 °C at tt, −0.38 to 1.09 °C at ss_hot, −0.26 to 0.78 °C at ss_cold and −0.55 to 0.24 °C at ff_hot, against ±0.2 °C.

## Cause
The signal current into the integrator lags the thermopile voltage by more than the input pole. At tt and 27 °C the input pole (15 kOhm on INP) lags 0.165° at 85 kHz, but the current lags 0.448°, so the front end adds 0.28°, the phase of about 9 ns of delay. Between 1 kHz and 10 MHz that extra lag grows about in proportion to frequency. It is 0.40° at tt and 125 °C and 0.49° at ss_hot, and mismatch spreads the whole lag by 0.036° (sigma) at tt and 0.056° at ss_hot, while the input pole itself moves by less than 0.002°. The master curve holds the nominal lag at each temperature, so only this spread reaches the readout error, and 0.036° is 0.15 °C at 125 °C.

Zero-volt sources put into a copy of the core at tt located the extra lag. The pair's differential drain current already lags v(INP) − v(INN) by 0.237°, CH1 and the cascodes add 0.019° and the output 0.027°, and the CH1 drivers take 0.012° back (0.4 ns). A pair device alone, with its drain held, lags by 0.0015°. In the core, the folding nodes swing 42 mV per volt of input in quadrature, because the NMOS boosters have little loop gain left at 85 kHz and the folding node looks like an inductance of about 64 Ohm there. The pair devices have a gds of 16 uS against a gm of 329 uS each (L = 0.5 um), and 32 uS a side times that quadrature swing gives 1.35 uA per volt, the quadrature current that sets the lag. Both factors move with the corner and with mismatch, in the boosters' gain and the pair's gds.

Transient runs of chopped windows with a sine input at reltol 1e-4 confirm the .ac figures within 0.05°, so the lag acts on the chopped loop too and is not an artefact of holding CH1 still.

## Fix
The lag beyond the input pole is about gds_pair / (gm_c (1 + A(85 kHz))) from the folding node, plus the NMOS cascode's own gate capacitance over gm_c, so the fix raised the cascode's gm and the boosters' gain at 85 kHz and shortened the cascode (attempt 3). The first core's cascodes carried only the 7 uA between a 44 uA sink and a 36 uA pair half, which also let every tail-to-sink mismatch move gm_c and with it the lag.

## Attempts
1. PMOS cascodes (240/0.5 lvt, gates on vrn, bodies on the common source) between the pair's drains and the folding nodes, run in the model bench on the schematic at 125 °C: the front end's lag beyond the input pole fell from 0.39° to 0.15° at tt, and its spread over tt, ss and ff from 0.12° to 0.06°, while the input pole's own lag rose from 0.18° to 0.21° at tt. The pair then keeps only about VCMI − vrn across it, and the headroom bench read -12.5 mV at ff_hot and 34 mV at ss_hot against 50 mV. The change was not kept. A cascode bias near half of vrn, from a reference of its own, would leave room for both devices.
2. The NMOS boosters' input pair at 12 uA instead of 3 uA (tail 24/2, mirror 18/6 at the old current density) and their second stage at 4 uA with 25 kOhm before each Miller cap. On the drawn core the boosters' loop gain at 100 kHz rose from 32 to 46 dB at tt, their phase margin stays 60.6 to 68.7°, and the model bench's readout error over 10 samples a corner fell to -0.31 to 0.33 °C at tt, -0.32 to 0.56 at ss_cold, -0.30 to 0.60 at ss_hot and -0.28 to 0.23 at ff_hot (mean ± 3 sigma, from about ±0.8 and up to 1.58 before). Kept. The row is still missed, mostly through the remaining lag of about 0.19° beyond the input pole and its spread with mismatch.
3. The folding sinks at 68 uA, so that each NMOS cascode carries 30 uA, fed from a 16 uA replica (4.1:1 instead of 11:1), the cascodes at 130/0.25, and the NMOS boosters' pair at 18 uA with 8 uA in the second stage. On the drawn core the lag beyond the input pole reads 0.022°, 0.027° and 0.038° at tt and -40, 27 and 125 °C, 0.026° at ss_cold, 0.046° at ss_hot and 0.032° at ff_hot, so its shift against tt at the same temperature stays within -0.006° to +0.008°, and its sigma over the model bench's dies is about 0.001°. The pair at 24 uA lagged less but crossed over at 20 MHz with 19° of margin on the drawn core (note on the loops bench's phase), and a cascode on the input pair with its gate on VSSA lagged more than it saved, through its own gate capacitance. Kept. The model bench's readout error then holds its row at every corner.
