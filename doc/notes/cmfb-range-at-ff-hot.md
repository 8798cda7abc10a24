# CMFB out of range at ff, 125 °C

## What failed
At ff_hot the integrator common mode settled 160 mV below the CMFB reference. The error amplifier had steered its whole tail into the side that feeds the replica, so the loop had no range left.

## Cause
The PMOS boosters hold each PMOS source node at VDDA less their own VSG. A wide lvt booster has a VSG of only about 0.25 V at ff and 125 °C, while the source resistor dropped 0.2 V there. The core's PMOS sources were left with about 0.05 V across them and sat in triode. Their half-size replica in the CMFB stayed saturated, so the replica ratio no longer held and the amplifier had to supply the difference.

## Fix
The source resistors now drop 0.1 V at tt (12.5 kOhm) and the PMOS boosters are 3/1 instead of 8/1, which raises their VSG at every corner. The replica resistor was scaled with the source resistors and the fixed replica current trimmed to 12.5/2. The common-mode error is now within 30 mV of the reference at all four corners.
