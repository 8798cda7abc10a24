# Loop phase read from an unwrapped sweep

## What failed
With the NMOS boosters' pair at 24 uA, the loops bench read booster phase margins of 79.7° at tt and 42.2° at ss_cold on the schematic, and 73.3° at ss_hot on the drawn core. The same loops printed a phase at crossover of +243° at tt and +205° at ss_hot.

## Cause
The bench takes the phase of the loop gain with cph, which unwraps the phase from point to point of the sweep (20 points a decade). Near 15 to 20 MHz the booster loop's phase fell by more than 180° between two points, and cph unwrapped it upwards, so the margin came out as 180° plus the phase, 423° and 385°. The bench keeps the smallest margin of the four boosters, so it printed a PMOS booster's margin instead, and a loop with 19° to 25° of real margin passed.

## Fix
The bench folds the phase at crossover into (-360°, 0] before it takes the margin, for the boosters and the common-mode loop alike. The same runs then read 63° at tt on the schematic and 19° to 25° on the drawn core, which led to the boosters' change in the note on front-end lag.
