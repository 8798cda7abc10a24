# Model dies characterised at one temperature

## What failed
The model bench made a die's block runs at its corner's temperature only and carried the die's parameters to every other temperature along the nominal readout. On the first drawn core, sample 5 at tt read -0.15 °C at 27 °C, where it was counted, while at -40 °C its integrator common mode sat 0.28 V low, its leak time constant was 0.4 ms and it read 5.18 °C off. ss_cold and ss_hot share their process and supply, yet saw each die at one end of the range only.

The reset state came from a transient with the thermopile at rest, so the model started both halves at 0.004 mV at ss_hot, where the transistor conversion read +0.47 and -0.58 mV right after the release, because the signal current still flows through the reset switch.

## Fix
Every die is characterised at -40 and 125 °C, and at 27 °C at tt, in one ngspice process with `option temp`, so that every temperature sees the same mismatch draw. Its deviation from the nominal readout is interpolated between them. A die whose common mode lies more than 50 mV from 0.47 VDDA at any of these temperatures fails its sample, and the readout_error row then fails rather than dropping it. The reset state comes from a second short transient with the ETF's sine applied through the reset and release (doc/model.md).
