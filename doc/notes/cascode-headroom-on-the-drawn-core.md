# NMOS cascode headroom on the drawn core

## What failed
With the drawn core and the CMFB's wider range, the headroom bench read 36 mV at ss_hot against 50 mV, set by the NMOS cascodes with 0.25 V a side on the integrator. The schematic had read 66 mV there, set by the sinks.

## Cause
The extraction alone took the cascodes' margin at ss_hot from above 66 mV to 56 mV. The CMFB with the amplifier's share mirrored 1:2 then held the output common mode 20 mV closer to its 0.47 VDDA reference (0.780 V instead of 0.800 V at ss_hot), and the lower side of the swing took the cascodes' drains down with it.

## Fix
The CMFB reference divider sits at 0.49 VDDA (615.6 and 591.4 um). The headroom bench then reads 87.9, 97.2, 66.3 and 66.8 mV at tt, ss_cold, ss_hot and ff_hot, set by the sinks at ss_hot and ff_hot, the NMOS cascodes keep 68.8 mV and the PMOS cascodes 86.2 mV at ss_hot.
