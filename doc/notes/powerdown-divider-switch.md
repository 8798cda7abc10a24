# Power-down current through the CMFB divider switch

The powerdown bench read 203 nA at ff_hot, 151 nA of which flowed through the 1/0.15 PMOS switch above the CMFB's reference divider. With enable low that switch has its gate at VDDA and the whole supply across it, because the divider holds its drain near ground, and a 0.15 um PMOS leaks about 0.2 uA per um at ff and 125 °C (see the note on short PMOS leakage).

The switch is now 2/0.5. It leaks too little to measure, and its larger width keeps its on-resistance, and the shift it causes in the reference, about where it was. The same bench then read 50 nA at ff_hot.

The bench itself averaged from 150 to 200 us while the readout was still settling. The controller comes out of its reset with enable low, so the operating point is computed with the readout enabled and every leakage-charged node then drifts to its power-down level (the core's pair common source took about 135 us at ff_hot). The bench now runs to 301 us and compares the average over 150 to 225 us with the one over 225 to 300 us. A difference of more than 3% and more than 1 nA, or PD seen low, prints a current of 1000 uA.

In power-down the integrator outputs and the CMFB nodes sr, es and cms were left floating. The outputs and cms are now pulled to VDDA, where the core's leakage took them anyway, so the followers carry no current. The reference follower's source and the amplifier tail are pulled to ground, which leaves the amplifier's input devices with no gate-source voltage. Each pull device is 0.42/0.5, long enough to leak nothing measurable into the integrator while the readout is enabled.
