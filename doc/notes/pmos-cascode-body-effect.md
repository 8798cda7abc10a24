# PMOS cascode gates near ground at ss, -40 °C

## What failed
At ss_cold the PMOS booster outputs, which drive the PMOS cascode gates, sat at 0.12 V. The NMOS current sources that load the boosters were in triode and the booster gain collapsed.

## Cause
The PMOS cascodes had their bodies on VDDA while their sources sit near 0.9 V at that corner. The body effect raised their threshold so far that the gate had to go almost to ground to carry the branch current.

## Fix
Each PMOS cascode now has its own n-well tied to its source, and the cascodes are 40/0.5 instead of 20/0.5. The booster outputs sit at 0.25 V at ss_cold and 0.84 V at tt.
