# Segmented resistors in the drawn core

## What failed
The first extraction of the drawn core passed LVS, but its outputs sat at 1.665 V at tt in the noise bench's operating point, the PMOS boosters' outputs at ground, and a conversion decoded 90.000° (10.55° of error at tt, 19.58° at ss_cold with -40 °C).

## Cause
Every resistor of the core was drawn as straight segments in series (two for each sink and PMOS source resistor, eight for the tail RC, four for each booster zero), and the kit's res_high_po model adds one contact head of about 300 Ohm (w = 1 um) or 718 Ohm (w = 0.35 um) to each instance. The sink resistors thus grew from 4.55 to 4.86 kOhm, the sinks lost 1.8 uA a side, and the NMOS cascodes, which carry the difference between sink and pair currents (about 8 uA), dropped to 4 uA. The CMFB could not take that much current out of the PMOS sources, so the outputs rose to the rail. LVS merges resistors in series and passed, because the drawn segments had the schematic's total length.

## Fix
The schematic now shows each resistor as the drawn segments, each shortened so that the string keeps the single resistor's value with its extra heads: 5.82 um (sinks), 18.065 um (PMOS sources), 19.655 um (tail RC) and 14.275 um (booster zeros). The extracted core then settles with its outputs at 0.79 to 0.97 V at the four corners, as the schematic did.
