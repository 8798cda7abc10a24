Design review
=============

The plan was reviewed before any design work by reading and arithmetic, and a second reading of the plan added cases R2-1 to R2-4. Nothing was simulated in either review; the covering runs came later. Every fix below is part of the design. The last column names the bench or run that covers the case, or says plainly why it is not covered yet. Open items also stand in the sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR1
     - The PMOS current sources feed the integrator after CH1, so their mismatch (about 66 nA sigma for 10 uA sources) is a DC current that the loop cannot absorb at 125 °C.
     - high
     - CH2 at the PMOS cascode sources, high on ticks 0 to 35 in every window and mode.
     - The offset bench with its own row: 10 mismatch samples at ss_hot and ff_hot, input shorted, both choppers running, mean differential current over one window within ±5 nA at 3 sigma.
   * - DR2
     - A booster that senses the cascode source after CH1 turns its offset and flicker noise into unchopped DC current and low-frequency noise (25 nA for 5 mV).
     - high
     - Each booster senses its own folding or PMOS source node ahead of the chopper and reaches the cascode gate through gate switches driven with that chopper.
     - The noise bench lists each device's contribution at f_drive and f_drive/32768. The offset bench covers the DC part.
   * - DR3
     - One 32768-period conversion carries 0.0192° rms of the ETF's Johnson noise, 0.25 °C at 3 sigma, so a noisy conversion cannot show the readout error.
     - high
     - The readout error comes from the model's noise-free conversion, and noise enters only the resolution.
     - Not built yet: the model does not exist.
   * - DR4
     - At 125 °C the 128-sample budget did not close, and 15 kΩ at the input lags 0.46° per pF.
     - high
     - 0.52° quantization, 1.20° noise and at most 0.25° systematic offset, so INP is held to 0.5 pF. The conv bench sizes the readout's noise from its own .noise estimate.
     - The inputpole bench holds the lag at 85 kHz to 0.25° at every corner as a row of the project's configuration. The 20-seed conv run at ss_hot is not recorded yet.
   * - DR5
     - The constant-gm pair falls to 414 uS at ss_hot, and flicker at 85 kHz needs device areas that load INP with about 3 pF.
     - high
     - gm of at least 500 uS at every corner (600 uS at tt), degenerated sinks and sources, stated areas, and the pair in an n-well tied to its common source.
     - The noise bench at every corner with each device's contribution, and the frontend bench, which prints the pair's gm (526 uS a side at ss_cold, the lowest of the four corners).
   * - DR6
     - An ordinary NMOS follower in the CMFB leaves no output common-mode window at ss, 1.62 V, -40 °C.
     - high
     - Low-threshold followers, and the full stack stated in the core's netlist.
     - The headroom bench at ss_cold with ±0.25 V forced per side, as a row of the project's configuration. It reads -262 mV against 50 mV and stays open.
   * - DR7
     - With TEST = 1 and LEN = 1 the decision inverts at period 16384 but the test square wave does not, so the loop runs away.
     - medium
     - The test square wave inverts together with the decision.
     - The controller's self-checking bench at CODE 12, 18 and 24 with LEN = 1. The model run over 32768 periods is not built yet.
   * - DR8
     - Unchopped noise was referred through (2/π)·gm, which reports a 13.4 nV/rtHz design as 16.6.
     - low
     - Refer unchopped current noise through gm.
     - Known-answer tests of the noise extraction.
   * - DR9
     - A change of reference merges two low stretches of CH1, so the chopped-offset triangle is 0.22 V per uA, not 0.15.
     - low
     - The swing budget uses 0.22 V per uA.
     - Not built yet: needs the ss_cold conv run with one mismatch sample.
   * - DR10
     - The resolution row cannot be met with a square-wave CH1: the ETF's Johnson noise alone gives 0.0515 °C rms at 125 °C and 1 S/s.
     - low
     - Resolution is computed over 85000 periods, and the stretch row is printed as unmet.
     - Not built yet: the model does not exist.
   * - R2-1
     - A 128-period conversion never reaches a chop inversion, so unchopped DC current is not cancelled there. At 125 °C, 5 nA moves the density from 0.390 to 0.305 and the decoded phase by about 9°, while the 0.25° offset budget allows only 0.13 nA.
     - high
     - Proposed: LEN = 0 becomes two 128-window halves of opposite polarity, each after its own integrator reset and ETF settling, whose counts are averaged. Not built yet.
     - Still open. Over 10 mismatch samples the offset bench gives 0.87 nA sigma at ss_hot and 1.33 nA at ff_hot. By the plan's reference currents each nA moves a 128-period reading at 125 °C by about 1.8°, and by more here, because the capacitor sees half the differential signal current (see the note on the integrator ramp). A mismatched die can therefore miss the 2° row. The transistor rows run without mismatch and cannot show it, and a fixed-seed mismatch run of conv is not built yet.
   * - R2-2
     - A radio that stops CLK as it drops EN would leave PD low and HEAT high, about 150 uA and 2 mW, because a clocked controller never sees EN fall.
     - high
     - PD is forced high and HEAT low combinationally whenever EN is low, and EN low clears the sequencer asynchronously.
     - The controller's self-checking bench drops EN with the clock stopped in both heater states and checks PD and HEAT.
   * - R2-3
     - A signed model_delta_deg passes the agreement row however far the model lies below the transistors, since the row has only a maximum.
     - medium
     - model_delta_deg is the absolute difference between the model's and the transistors' decoded phases.
     - Not built yet: the model does not exist, and conv prints no model_delta_deg. The rule stands in the open items.
   * - R2-4
     - What the controller does after DONE or an abort with EN still high was undefined, and a CODE change in test mode was no abort, so a reading could mix two codes.
     - medium
     - With EN high the controller starts a new conversion, with its 9-period reset, after every DONE or abort, and a CODE change in test mode aborts.
     - The controller's self-checking bench covers aborts by EN, TEST, LEN and CODE, and the restart after DONE and after an abort.
