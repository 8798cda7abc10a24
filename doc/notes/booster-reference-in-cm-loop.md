# PMOS booster reference inside the common-mode loop

## What failed
The first PMOS booster reference was VCMFB plus an lvt VSG, which tracks the PMOS sources' own gate. The loops bench then read 32 to 35 dB of loop gain at pa and pb and a phase margin of 27° at ff_hot, while each booster alone had about 70 dB.

## Cause
A change at pa moves the output common mode, the CMFB moves VCMFB against it, and VCMFB moved the reference of the same booster. The common-mode loop has far more gain than the booster, so the reference followed the sensed node and the booster's own loop gain collapsed.

## Fix
The reference is now VBP plus the VSG of a 10/0.5 lvt follower with its body on its source, which keeps the bias loop out of the booster loop. The PMOS sources then sit 94 to 110 mV beyond VDSAT over the four corners, and the loops bench read 66 to 69 dB of loop gain at pa and pb.
