# Core in power-down

In power-down every gate node of the core is held at the rail that turns its devices off:

| nodes | level | clamp |
|---|---|---|
| fa, fb, ga, gb, ena, enb, ba, bb, vrn, vrp | VSSA | nfet, gate PDX |
| pa, pb, epa, epb, qa, qb | VDDA | pfet 0.42/0.5, gate PDB |
| ha, hb | VDDA | through the CH2 transmission gates from qa, qb |
| dna, dnb, dpa, dpb | rail | their own diodes |

The pfet clamps are 0.5 um long, because a 0.15 um clamp would leak about 90 nA into its node at ff_hot while the core runs.

## What failed
With vrp also clamped to VDDA, the bias, core, CMFB and integrator drew 0.84 uA in power-down at ff_hot, against 0.19 uA before. The lvt follower under vrp (10/0.5) leaked 0.56 uA with its gate and source both at VDDA. Clamping the folding nodes low also opened a path from VDDA through the 36/0.15 tail switch, the tail and the pair, 71 nA.

## Fix
vrp is clamped to VSSA, so the follower has no voltage across it, and the tail switch is 60/0.25 (the same on-resistance). The four blocks then draw 0.21 uA at ff_hot, of which 0.15 uA flows through the CMFB's reference switch. Every core node stays between VSSA and VDDA, and the core wakes to its operating point within 2 us.
