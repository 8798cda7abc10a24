# Booster headroom at crossed corners

## What failed
The headroom and noise benches were run at the crossed corners of benches/sweeps/crossed.toml (`signoff sim benches/sweeps/crossed.toml headroom noise --corner fs_hot,ss_hot_fast_rc,sf_cold,ff_hot_low`). With the core of the section "Fix" in Core headroom at 1.62 V and the booster sizes of Input noise of the two-stage NMOS boosters, they read:

| corner | saturation margin | smallest core device | input noise |
|---|---|---|---|
| fs_hot | -839 mV | xmqb, xbina (-84 mV), xmsa (16 mV) | 18.4 nV/rtHz |
| ss_hot_fast_rc | 32 mV | xmqa, xmqb | 10.7 nV/rtHz |
| sf_cold | 45 mV | xbrpa, xbrpb | 8.6 nV/rtHz |
| ff_hot_low | -22 mV | xmna (22 mV), CMFB xeb | 12.3 nV/rtHz |

## Cause
At fs_hot the NMOS booster's 1/6 mirror ran at 363 mV of overdrive, so its diode sat at 0.75 V, while the lvt input pair's common source was only 0.82 V. The pair went into triode, the booster lost its gain, and the folding node settled 51 mV below vrn. The sinks then had 16 mV, the booster noise was no longer divided by its first-stage gain, and the mirror's flicker noise dominated the input noise. The same mirror set the smallest margin at ff_hot (60 mV on xbmna).

At sf_cold the PMOS booster's lvt mirror needs 0.75 V of VSG even in weak inversion, which left the lvt input pair less than 90 mV of VDS.

At ss_hot_fast_rc the bias current is high and the PMOS cascode's VDSAT rises with it, while the PMOS source node follows VBP down. The PMOS sources had 100 mV to spare at every corner, and the cascodes had 32 mV.

## Fix
| devices | before | after | reason |
|---|---|---|---|
| xbdna, xbmna, xbdnb, xbmnb | 1/6 lvt | 4.5/6 lvt | about 190 mV of overdrive at fs_hot |
| xbtna, xbtnb | 4/2 (2 uA) | 6/2 (3 uA) | more input gm against the mirror's noise |
| xbina, xbrna, xbinb, xbrnb | 8/1 lvt | 12/1 lvt | same current density |
| xbcna, xbcnb | 17 × 17 um | 21 × 21 um | keeps the crossover with the larger gm |
| xbipa, xbrpa, xbipb, xbrpb | 4/1 lvt | 4/1 standard Vt | lowers the pair's source node at sf_cold |
| xmqa, xmqb | 80/0.5 | 120/0.5 | lower VDSAT |
| xvfp | 10/0.5 | 8/0.5 | raises vrp by about 15 mV |
| xvfn | 2.4/1 | 2.3/1 | balances sinks against the NMOS cascodes |
| xifa, xifb | 0.5/2 | 0.53/2 | restores the output common mode at ss_cold |

A lower-VGS mirror at the old 2 uA raised the input noise at ff_hot from 11.9 to 12.6 nV/rtHz, because the mirror's thermal noise grows with its gm. Raising the first stage to 3 uA with a wider pair restored the ratio of the pair's gm to the mirror's. A standard-Vt input pair for the NMOS booster was also simulated, but its VSG left the tail current source out of saturation at most corners.

The headroom bench lists the standard-Vt devices of the PMOS boosters under their new model name.

## Result
Runs of the locked corners (`signoff sim signoff/rotep.toml headroom noise loops leak inputpole`) and of the crossed corners, before and after:

| corner | saturation margin (mV) | input noise (nV/rtHz) | booster margin (deg) |
|---|---|---|---|
| tt | 86.4, 87.9 | 9.52, 9.46 | 77.9, 78.3 |
| ss_cold | 67.9, 68.5 | 8.63, 8.63 | 78.4, 78.8 |
| ss_hot | 63.8, 66.2 | 11.76, 11.67 | 75.0, 79.7 |
| ff_hot | 60.4, 66.8 | 11.90, 11.63 | 72.4, 76.9 |
| fs_hot | -839, -169 | 18.4, 11.9 | |
| ss_hot_fast_rc | 31.8, 55.6 | 10.70, 10.59 | |
| sf_cold | 45.3, 97.3 | 8.60, 8.60 | |
| ff_hot_low | -22.0, -21.6 | 12.26, 11.86 | |

The CMFB phase margin, the integrator leak and the input lag moved by less than 1% of their values.

## Open at fs_hot and ff_hot_low
At fs_hot the CMFB error amplifier's reference device xeb is 169 mV and xea 70 mV out of saturation, and the common mode sits at 0.85 V against the 0.76 V reference. The core's own window is then empty. The PMOS cascode needs the output below about 1.02 V and the NMOS cascode needs it above about 0.57 V, so no common mode leaves 50 mV on both with ±0.25 V a side, and xmqa reads -45 mV. Closing fs_hot needs more room at the top of the stack (the PMOS source's 250 mV of VDSAT is fixed by the CMFB replica ratio) as well as a CMFB amplifier that holds xeb saturated.

At ff_hot_low the smallest margin is again xeb in the CMFB (-22 mV). The NMOS cascodes there fell from 22 to 14 mV, because the folding node now sits at vrn instead of below it.
