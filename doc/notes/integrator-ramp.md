# Integrator ramp half the planned rate

With CH1 held and a 200 uV differential step at the input, the frontend bench ramps the integrator at 1571 V/s at tt, which is 0.48 times gm × 200 uV / 40 pF for the measured gm of the pair (654 uS a side). The plan's figure of about 13 mV a period for 45 nA assumed the whole differential current gm·v flows through the capacitor.

The 40 pF sits between OUTP and OUTN, and each output carries half of the differential current, so the capacitor sees gm·v/2 and the ramp is gm·v/(2 × 40 pF). The measured ratio also follows the capacitor corner (0.43 at cap high, 0.54 at cap low) and the 2 pF a side of CMFB compensation.

Nothing was changed. The loop balances on the ratio of the two references' currents, so the gain does not enter the decoded phase, but for the same gm every DC current (offset, leak, kickback) weighs twice as much against the signal as the plan's budgets assume. The offset and leak figures in the open items are compared with that in mind.
