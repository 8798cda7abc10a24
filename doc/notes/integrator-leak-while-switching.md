# Integrator leak while the choppers switch

## What failed
With CH1, CH2 and the strobe running as in a conversion, the integrator lost its charge in 5.3 to 6.9 ms at tt and 27 °C (ten dice of the model bench's block runs, extracted core), against 290 to 434 ms with the choppers still and the project's leak budget of 60 ms. The model took its leak from the held integrator, so the readout_error row showed -0.12 to 0.08 °C; with the leak taken from the switching runs the same row read up to +0.32 °C at tt (3 sigma over ten dice), the error rising toward -40 °C, where μ is furthest from 0.5.

## Cause
Each booster's input stays with the node it regulates (fold node or PMOS source node), which keeps its noise ahead of the choppers. Its output was switched between the two cascode gates at every edge. The two gates need voltages that differ by the outputs' difference over the cascode's intrinsic gain, so at every edge each booster's Miller cap had to swing by that much, and while it settled the regulated node stood off by an error whose integral is the swing over the booster's unity-gain frequency. The node's conductance (the current source's output conductance for the PMOS boosters, the pair's and the sink's for the NMOS ones) turned that into a charge on the integrator in proportion to its voltage: a leak. On the schematic at tt and 27 °C the leak read 6.4 ms; with only the PMOS boosters' input moved behind CH2 it read 43 ms, and with both boosters' inputs behind the choppers 705 ms. That variant takes the boosters' flicker noise out of the chopping: the noise bench read 172.7 nV/rtHz at ss_hot, against 15, and it was not taken.

## Fix
The choppers' booster switches now sit between each booster's first stage and the second stages. The first stage stays with its regulated node, so its noise is still chopped; each second stage and its Miller cap stay with their cascode, so no cap swings at an edge, and only the first stage's small output node moves, by the second stage's share of the difference. The PMOS boosters' switches are single pfets and the NMOS ones single nfets, 8 devices in place of 12, and the two clamps of the old output nodes are gone. On the schematic at tt and 27 °C the leak reads 746 ms, and the noise bench 13.23 nV/rtHz at ss_hot and 12.51 at ff_hot, where the second stages now count unchopped at the low frequency. The model bench's block runs now measure the leak with both choppers and the strobe running (two runs with unequal charges on the integrator, read two periods apart), the model takes its leak from them, and the integrator_leak_operating row holds it to 60 ms at every corner.

In the `.ci/run` of commit 16fab7a on the extracted core, the leak in operation reads 402, 461, 325 and 180 ms on the nominal dies at tt, ss_cold, ss_hot and ff_hot (127 ms on the weakest of the thirty mismatch dice, ff_hot at 125 °C), the readout_error row -0.13 to 0.18 °C at tt, -0.12 to 0.06 at ss_hot and -0.00 to 0.07 at ff_hot (mean ± 3 sigma of ten dice each), and the nominal ss die -0.008 °C at -40 °C.
