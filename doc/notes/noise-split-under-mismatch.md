# Bias noise in the noise split under mismatch

In the sign-off run of commit 3df18a1 the conversion's noise estimate read 11.6 nV/rtHz at ff_hot on the nominal die, but 18.3 and 44.0 nV/rtHz on its two mismatch samples, although the integrator was held at its operating point (both outputs at 1.030 V on the second sample). The split of that sample listed the bias devices at the top of the unchopped group, xbias.xmn1 alone with 31 nV/rtHz at f_drive/32768.

On a nominal die the noise of the bias and of the CMFB is common mode and never reaches the differential output. Under mismatch it turns differential, but only in the devices that it biases: the pair and its tail, the folding sinks and the PMOS sources. All of them sit ahead of CH1 or CH2, so that noise is chopped and counts at f_drive, where it is below 0.6 nV/rtHz. The split had counted every device of those blocks at f_drive/32768.

rotep.noise now counts the bias and the CMFB with the chopped group. The same two samples then read 11.8 and 11.6 nV/rtHz. The `make mismatch` run recorded in the README was made before this change, so each of its samples carried a readout noise source sized from the inflated estimate.
