# Booster phase margin on the drawn core

## What failed
With the NMOS boosters' input pair at 12 uA, the loops bench on the drawn core read a booster phase margin of 42.7° at tt and 41.1° at ff_hot, with crossovers near 8 MHz. Doubling the zero resistor to 120 kOhm made it negative, and doubling the second stage's current alone gave 30°.

## Cause
The second stage ran 1 uA into the booster's output node, which the drawn core loads with about 0.35 pF of wiring to the gate switches and the cascode gates on top of the cascodes' own gate capacitance, so its pole sat near the crossover. A larger series resistor or a stronger second stage alone moved the left-half-plane zero under the crossover and pushed the crossover up with it.

## Fix
The second stage runs 4 uA (load 8/2) and the zero resistor is 25 kOhm, near (1 + C_out/C_c)/gm2. The loops bench reads 60.6 to 68.7° with crossovers of 4.4 to 7.4 MHz at the four corners.

## Second change
To lower the front end's lag, the pair went to 24 uA with a 17 um Miller cap and the second stage to 8 uA. The schematic kept 63° at ss_cold, but on the drawn core the loop crossed over at 15 to 21 MHz with 19° to 25° of margin, because every booster node carries about 0.12 pF of wiring (ga 117 fF, ba 137 fF, zna 111 fF, ena 128 fF in Magic's netlist). A 21 um cap with the pair at 24 uA still gave 33°. The pair now runs 18 uA with the 21 um cap and the second stage at 8 uA, which crosses over at 11 to 17 MHz and keeps 52° to 65° on the drawn core.

