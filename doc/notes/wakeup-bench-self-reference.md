# Wake-up and start-up benches blind to a dead reference

With the start-up device xst3 left out of the bias, the wake-up bench still passed at tt (95.9 us), at ss_cold (7.7 us) and at ff_hot, although at tt the tail carried 140 pA. Both benches judged each current against its own final value, so a reference that never started counted as settled. The common-mode check also read a negative time when the outputs never moved.

Each bench now contains a second copy of the same blocks, enabled from its operating point on the same supply, and judges the woken copy against it. Settled means a tail current, and in the start-up bench also the bias supply current, within 1% of the reference, and an integrator common mode within 10 mV of the reference's. If the run ends outside either band, the bench prints 1000 us. The wake-up bench holds the readout in power-down for 200 us, then reads for 30 us after enable, before the controller's reset after enable ends.

With xst3 left out (the planted fault startup_device_missing), the wake-up bench printed 1000 us at tt and the start-up bench 151.6 us at tt with the 1 us ramp. At ff_hot leakage starts the reference without xst3, within 2.6 us of a 1 us ramp and 13 us of enable, so neither row fails there.
