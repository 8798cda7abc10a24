# Leakage of short PMOS devices

The comparator drew 346 nA with its strobe low at ff_hot, against a budget of 0.5 uA for the whole analog part in power-down. Nearly all of it flowed through the PMOS devices of the inverters whose input was high.

The kit's sky130_fd_pr__pfet_01v8 at the minimum length of 0.15 um leaks 0.21 uA per um of width at ff, 1.98 V and 125 °C (0.3 nA per um at tt). The leakage falls steeply with length.

| length (um) | off current at ff_hot (nA/um) | on current at ff_hot (uA/um) |
|---|---|---|
| 0.15 | 206 | 261 |
| 0.18 | 12.4 | 237 |
| 0.20 | 1.15 | 197 |
| 0.25 | 0.035 | 152 |
| 0.30 | 0.005 | 122 |

The fix is a length of 0.25 um for every PMOS device in the comparator and the drivers. The comparator's idle current at ff_hot fell to 1.7 nA. The NMOS device leaks 0.22 nA per um at 0.15 um, so it keeps the minimum length.
