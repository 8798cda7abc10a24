# Two-stage booster phase margin

## What failed
With plain Miller capacitors (0.3 pF), the loops bench read a booster phase margin of 28° at ff_hot and 37° at tt on the PMOS side, with crossovers of 6 to 8 MHz. Raising the PMOS-side capacitor to 0.6 pF gave only 41° at ff_hot.

## Cause
The right-half-plane zero of the Miller capacitor, gm2/Cc, fell at 5 to 15 MHz, close to the crossover, because the second stages run at 1 to 1.5 uA.

## Fix
Each Miller capacitor (17 × 17 um MIM) has 60 kOhm of res_high_po in series, which moves the zero into the left half-plane. The resistor is of the same kind as the one that sets the constant-gm bias, and with it the second stage's gm, so the zero follows the corner. With the second stages at 1 uA the loops bench reads 72° at ff_hot and 75 to 82° elsewhere, with crossovers of 0.9 to 3.6 MHz.
