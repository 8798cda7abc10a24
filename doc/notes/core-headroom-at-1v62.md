# Core headroom at 1.62 V

## What failed
The headroom bench read -262 mV at ss_cold, -36 mV at ss_hot and -3 mV at ff_hot against the 50 mV row. With ±0.25 V forced on the integrator, the PMOS cascode (-261 mV) and the NMOS cascode (-237 mV) left saturation at ss_cold, and at ff_hot the folding sinks had 6 mV and the PMOS sources -3 mV beyond VDSAT even without swing.

## Cause
Each single-transistor booster set its node with its own gate-source voltage. At ss_cold the PMOS booster held the PMOS source node 0.72 V below VDDA and the NMOS booster held the folding node at 0.52 V, while the sources and the sinks need only about 0.2 V each there. At ff_hot the NMOS booster's VGS fell to 0.40 V, only 7 mV above what the sink's resistor drop and VDSAT need.

## Fix
Each booster is now a two-stage amplifier that compares its node with a reference:

| node | reference | tracks |
|---|---|---|
| fa, fb | vrn = VBNS less the VGS of a 2.4/1 lvt follower at 0.2 uA | the sink's resistor drop and VDSAT, 63 to 98 mV beyond the sink's VDSAT |
| pa, pb | vrp = VBP plus the VSG of a 10/0.5 lvt follower at 0.5 uA | VDDA less the source resistor drop and VDSAT, 94 to 110 mV beyond the source's VDSAT |

The NMOS boosters use a PMOS pair with a long-channel NMOS mirror and an NMOS common-source stage, and the PMOS boosters are their complement. Both still sense their node ahead of the chopper and reach the cascode gates through gate switches driven with that chopper. The PMOS gate switches are transmission gates, because the PMOS cascode gates sit between 0.74 V (ss_cold) and 1.4 V (ff_hot), where either device alone is weak. Both cascodes are 80/0.5, which lowers their VDSAT by 13 to 16 mV at ss_hot.

## Common mode at ss_hot
At ss_hot the stack leaves a common-mode window of about 0.78 to 0.87 V for ±0.25 V a side. The CMFB regulates to 0.47 VDDA (0.761 V) plus an offset of 17 to 29 mV, so the NMOS side had only 3 mV to spare. The CMFB's output current sits in series with a fixed replica share, and the common mode moves by about 33 mV for each 0.5 uA a side that the core's PMOS sources need beyond that share. A 0.25 uA bleed from VBP into each folding node lowers that need and raises the common mode by about 25 mV at ss_hot. The bleed sits ahead of CH1, so its mismatch is chopped. The window is centred near 0.5 VDDA at every corner, so a CMFB reference at 0.5 VDDA would serve the core better than 0.47 VDDA.

## Result
The headroom bench reads 86 mV at tt, 69 mV at ss_cold (the CMFB follower sinks), 64 mV at ss_hot and 61 mV at ff_hot.
