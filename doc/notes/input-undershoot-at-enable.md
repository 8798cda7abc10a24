# Input common mode below ground after enable

At ff_hot the wake-up bench saw VCMI fall to -0.38 V and INP to -0.41 V for about 250 ns, starting some 200 ns after the power-down signal fell. Both stop there only because the drain junctions on those nodes conduct.

In power-down the input pair's common source charges to VDDA through the leakage of the tail switch. At enable the start-up device pulls VBP well below its final value (0.95 V against 1.47 V at ff_hot), so every PMOS copy of the reference overshoots, and the replica of the folding sinks drives VBNS to 1.13 V against 0.9 V. The sinks then discharge the common source and its well through the pair by more than a volt in about 50 ns. The pair is on, so its gate capacitance drags INN, and through the thermopile INP, down with it. VCMI is a diode that can only sink current, and the 3 uA source above it cannot hold it.

Three changes were simulated at ff_hot, none of which met the -0.1 V that the wake-up bench asks for.

| change | min_input_v (V) |
|---|---|
| none | -0.408 |
| VCMI held at VDDA in power-down, diode switched at its source | -0.408 |
| start-up device weakened from 1/1 to 0.42/8 | -0.386 |
| NMOS from VDDA to VCMI, gate on VBN, 10/0.5 | -0.243 |

None of them is kept. The undershoot must be removed where the charge comes from, either by keeping the pair's common source near its operating level in power-down or by letting the folding sinks turn on only after the tail, and both are in the core.

A clamp that holds the common source at ground in power-down did not help on its own (-0.384 V at ff_hot and -0.403 V at tt in the wake-up bench), because at enable the tail still lifted it to VDDA before the sinks were on. The fix puts the tail's gate behind an RC of about 0.3 us (164 kOhm of res_high_po and a 2 pF MIM capacitor to VDDA), so the sinks come on first and the common source rises from ground to its operating level. Short wake-up runs with enable at 20 us then gave -0.009 V at tt and -0.013 V at ff_hot, with wake-up in 6.5 and 5.7 us. An RC of about 1 us gave the same minimum and a 12 us wake-up. The clamp stays, so the common source starts from a defined level.
