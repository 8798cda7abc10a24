# Input noise of the two-stage NMOS boosters

## What failed
With 1 uA in the first stage of the NMOS boosters and 4/2 lvt mirror devices, the noise bench read 16.0 nV/rtHz at ff_hot and 14.4 at ss_hot, against 15. Each NMOS booster contributed about 9 nV/rtHz at the input.

## Cause
The booster's input noise appears on the folding node, and the node's conductance (the pair's and the sink's output conductance) turns it into current ahead of CH1. At 85 kHz the booster noise was mostly thermal, and the mirror devices in weak inversion added as much as the input pair.

## Fix
The first stage now runs at 2 uA, with 8/1 input devices and mirror devices 1 um wide and 6 um long in strong inversion, whose gm is about a third of the input devices'. The noise bench reads 9.5 nV/rtHz at tt, 8.5 at ss_cold, 11.6 at ss_hot and 11.8 at ff_hot. The PMOS boosters contribute about 0.1 nV/rtHz each, so their first stage stays at 0.5 uA.
