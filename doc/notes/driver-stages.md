# Driver transistor count

Every driver output was a four-stage true and complement pair with cross-coupled ties, 26 transistors a pair, so the drivers held 166 of the readout's 302 MOSFETs. Only the chopper phases need matched edges. The power-down, reset, test-select and test square-wave outputs are now plain inverter chains, where the complement follows the true output by one inverter delay. The chopper pairs have three stages, with a transmission gate in place of the first inverter on the true side and ties after the first and second stages. The drivers now hold 74 transistors.

The drivers block bench gave the following chopper skews (ps) for the old and the new pairs.

| corner | four stages | three stages |
|---|---|---|
| tt | 16.4 | 7.3 |
| ss_cold | 19.2 | 10.1 |
| ss_hot | 8.5 | 3.6 |
| ff_hot | 12.3 | 7.4 |

The transmission gate is 1.5 times the first inverter and the second tie twice it. A first cut with two stages gave 21 to 60 ps, because the transmission gate and the inverter after it cannot track each other over the corners with a single tie.
