# Comparator hysteresis from the set-reset latch

The first comparator drove the NAND set-reset latch straight from the two StrongARM latch nodes. With the inputs settled and the solver tolerance tightened, it kept its previous decision for every input from -2 mV to +2 mV at tt, ss_cold and ff_hot, so its hysteresis was larger than 2 mV.

Each latch node saw the gate of one NAND, and the load of that gate depends on the state of the NAND's other input. The node on the side that had won the previous decision was loaded differently from the other, so the two nodes fell at different rates while the input pair was still integrating, and that difference outweighed a few millivolts of input.

The fix places two minimum inverters between each latch node and the set-reset latch. The first inverter of each side sees only the second, whose state is the same on both sides until the decision is made, so the latch nodes carry equal loads whatever OUT holds. The tail switch was also made long (0.42/0.5 um) so that the input pair integrates for a few nanoseconds before regeneration starts. The comparator now decides ±0.2 mV correctly from either previous state at all four corners and at 0.6 and 1.1 V of common mode.
