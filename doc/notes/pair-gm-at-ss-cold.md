# Input pair gm below 500 uS at ss, -40 °C

## What failed
With a 64 uA tail the pair gave 589 uS a side at tt but only 473 uS at ss_cold, below the 500 uS that the noise and signal budgets assume at every corner.

## Cause
The constant-gm reference keeps the gm of its own NMOS devices constant. The lvt PMOS pair runs in moderate inversion, and at ss and -40 °C its higher threshold lowers its gm/ID further than the reference compensates.

## Fix
The tail was raised to 18 times the reference branch (72 uA at tt) and the folding sinks to 11 times their replica (44 uA), which keeps the PMOS branch current at 8 uA. The pair now gives 654 uS a side at tt, 526 uS at ss_cold, 608 uS at ss_hot and 805 uS at ff_hot.
