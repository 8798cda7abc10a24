Design review
=============

The plan was reviewed before any design work by reading and arithmetic, and a second reading of the plan added cases R2-1 to R2-4. The revised plan, with conversions in two halves and boosters on tracking references, was reviewed the same way (DR11 to DR15). Nothing was simulated in these reviews, and the covering runs came later. Cases R3-1 to R3-12 were found by running the first transistor-level readout, at the locked corners and at crossed ones, L1 to L4 by drawing and extracting the core, R4-1 to R4-3 by the behavioural model and its block runs, R5-1 to R5-7 by the runs that followed the change of the output branch, R6-1 by driving the analog top through the routed controller's port cells, and R7-1 by measuring the leak with the choppers switching. DR16 to DR20 come from a reading of the plan after the first drawn core, and are covered by the runs named beside them. Every fix below is part of the design. The last column names the bench or run that covers the case, or says plainly why it is not covered yet. Open items also stand in the sign-off pending list.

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
     - Each booster's first stage senses its own folding or PMOS source node ahead of the chopper and reaches the second stage of the cascode that the node feeds through switches driven with that chopper.
     - The noise bench lists each device's contribution at f_drive and f_drive/32768. The offset bench covers the DC part.
   * - DR3
     - One 32768-period conversion carries 0.0192° rms of the ETF's Johnson noise, 0.25 °C at 3 sigma, so a noisy conversion cannot show the readout error.
     - high
     - The readout error comes from the model's noise-free conversion, and noise enters only the resolution.
     - `make dr3` runs the model bench at ss_hot with noise seeds 1 and 2 and compares the runs (commit 16474b8): readout_error_c 0.3561 °C on both, resolution_c 0.0642 and 0.0636 °C.
   * - DR4
     - At 125 °C the 128-sample budget did not close, and 15 kΩ at the input lags 0.46° per pF.
     - high
     - 1.18° quantization for two halves of 64, 1.20° noise and at most 0.25° systematic offset, so INP is held to 0.5 pF. The conv bench sizes the readout's noise from its own .noise estimate, with the integrator held at its operating point.
     - The inputpole bench holds the lag at 85 kHz to 0.25° at every corner as a row of the project's configuration. `make dr4` runs conv at ss_hot over 20 noise seeds, and the README records its mean and sigma.
   * - DR5
     - The constant-gm pair falls to 414 uS at ss_hot, and flicker at 85 kHz needs device areas that load INP with about 3 pF.
     - high
     - gm of at least 500 uS at every corner (600 uS at tt), degenerated sinks and sources, stated areas, and the pair in an n-well tied to its common source.
     - The noise bench at every corner with each device's contribution, and the frontend bench, which prints the pair's gm (526 uS a side at ss_cold, the lowest of the four corners).
   * - DR6
     - An ordinary NMOS follower in the CMFB leaves no output common-mode window at ss, 1.62 V, -40 °C.
     - high
     - Low-threshold followers, boosters that compare their node with a reference tracking the corner, and the full stack stated in the core's netlist.
     - The headroom bench with ±0.25 V forced per side, as the saturation_margin row at every corner (60 to 86 mV).
   * - DR7
     - With TEST = 1 and LEN = 1 the decision inverts at period 16384 but the test square wave does not, so the loop runs away.
     - medium
     - The test square wave inverts together with the decision and the heater at the second half.
     - The controller's self-checking bench at CODE 12, 18 and 24 with LEN = 1, and the planted fault tsq_not_inverted. `make dr7` and a test of the model run test mode at CODE 18 over 2 × 16384 windows with the nominal readout: 90.00000°, and 67.5° or 112.5° with the square wave left uninverted.
   * - DR8
     - Unchopped noise was referred through (2/π)·gm, which reports a 13.4 nV/rtHz design as 16.6.
     - low
     - Refer unchopped current noise through gm.
     - Known-answer tests of the noise extraction.
   * - DR9
     - A change of reference merges two low stretches of CH1, so the chopped-offset triangle is 0.22 V per uA, not 0.15.
     - low
     - The swing budget uses 0.22 V per uA.
     - conv prints the integrator's peak on each side, and `make dr9` runs it at ss_cold on two mismatch samples. The README records the figures.
   * - DR10
     - The resolution row cannot be met with a square-wave CH1: the ETF's Johnson noise alone gives 0.0515 °C rms at 125 °C and 1 S/s.
     - low
     - Resolution is computed over 85000 periods, and the stretch row is printed as unmet.
     - `make dr10` runs the model over 50 seeds at 125 °C with the thermopile's noise alone (commit 16474b8): 0.0478 °C rms, 6.7% under the 0.0512 of the analysis. With the readout's own noise the model bench prints 0.051 to 0.059 °C.
   * - R2-1
     - A 128-period conversion never reaches a chop inversion, so unchopped DC current is not cancelled there. At 125 °C each nA of DC current moves a single 128-window reading by 3.1°, and the offset bench's spread is about 0.8 nA sigma.
     - high
     - Every conversion runs two halves of opposite polarity, each after its own integrator reset. LEN = 0 runs two halves of 64 windows, so the conversion still decimates 128 samples, and LEN = 1 two halves of 16384.
     - The controller's self-checking bench, including an unchopped-offset case that reads the same count with either sign of offset. The phase_error_mismatch row runs conv at ff_hot on two fixed-seed mismatch samples, and `make mismatch` runs 10 samples at ss_hot and ff_hot.
   * - R2-2
     - A radio that stops CLK as it drops EN would leave PD low and HEAT high, about 150 uA and 2 mW, because a clocked controller never sees EN fall.
     - high
     - PD is forced high and HEAT low combinationally whenever EN is low, and EN low clears the sequencer asynchronously.
     - The controller's self-checking bench drops EN with the clock stopped in both heater states and checks PD and HEAT.
   * - R2-3
     - A signed model_delta_deg passes the agreement row however far the model lies below the transistors, since the row has only a maximum.
     - medium
     - model_delta_deg is the absolute difference between the model's and the transistors' decoded phases.
     - conv prints model_delta_deg, and a test holds it equal with the model above and below the transistors. The model_agreement row reads 0.00 to 0.86° at the four corners (commit f04310f).
   * - R2-4
     - What the controller does after DONE or an abort with EN still high was undefined, and a CODE change in test mode was no abort, so a reading could mix two codes.
     - medium
     - With EN high the controller starts a new conversion, with its first reset and the heater in normal polarity, after every DONE or abort, and a CODE change in test mode aborts.
     - The controller's self-checking bench covers aborts by EN, TEST, LEN and CODE in either half and in either reset, and the restart after DONE and after an abort.
   * - DR11
     - With two halves of 128 windows and 9-period resets, the 21 transistor conversions of one sign-off run need 168 to 315 CPU-minutes.
     - high
     - Two halves of 64 windows, a 2-period reset between them, 2 mismatch samples in CI and more in a make target, and every period made cheaper.
     - .ci/run measures the CPU time of the whole run, and the README states it with the number of cores.
   * - DR12
     - A figure over two halves of 128 windows would be a mean over 256 samples and pass a design whose 128-sample reading fails.
     - medium
     - Two halves of 64 windows decimate exactly 128 samples, and the figure is the decode of their total count.
     - The conv bench refuses a run whose DONE does not come RESET_PERIODS + 64 + 2 + 64 periods after enable, within five clock ticks.
   * - DR13
     - The quantization error of the split was misstated.
     - medium
     - The budget carries 1.18° of quantization for two halves of 64, 1.20° of 3-sigma noise and at most 0.25° of systematic offset.
     - `make dr4` records the mean and sigma over 20 noise seeds at ss_hot.
   * - DR14
     - Stale conversion lengths would let a bench stop before DONE and decode a kept measure.
     - low
     - Every table gives both halves, and DONE comes after the second.
     - The conv bench takes RESET_PERIODS from the controller's source and refuses a run without exactly one DONE at the expected time (tests of rotep.readout).
   * - DR15
     - The integrator step per period was overstated.
     - low
     - 6.4 and 4.1 mV at 125 °C.
     - The frontend bench's ramp rate.
   * - R3-1
     - A conversion took 8 to 10 CPU-minutes and a test-mode run 9 to 11.5, so CI took 281 CPU-minutes and would not finish on 2 cores.
     - high
     - The charge tolerance of the whole-readout runs is 1e-12 C, the drivers hold 74 transistors instead of 166, and test mode runs without the bench ETF, whose heater is stopped.
     - The same conversion at tt decoded to the same count before and after (note on CPU time). .ci/run measures the whole run: 139 CPU-minutes on 8 cores for commit 9aa6f75, against the plan's 120, so the item stays open.
   * - R3-2
     - Under mismatch the .noise run of the conversion's noise estimate split the integrator outputs by 0.6 to 0.8 V, so the estimate read 1141 to 2679 nV/rtHz, and each sample drew another noise sequence.
     - high
     - A noiseless 1 TH inductor holds the integrator at zero differential for the operating point and is open at both noise frequencies. The input block is part of the noise bench, and every sample uses the nominal noise sequence.
     - The input_noise row at every corner, and the phase_error_mismatch row.
   * - R3-3
     - The offset bench drove the choppers with ideal complementary pulses.
     - low
     - The offset bench drives CHP and CH2P through the drivers.
     - The offset_current row at ss_hot and ff_hot over 10 samples.
   * - R3-4
     - At ss_cold the boosters pinned the PMOS source and folding nodes with their own gate voltages, which left 0.35 V too little for ±0.25 V a side (-262 mV of margin), and at ff_hot the sinks had 7 mV to spare without swing.
     - high
     - Two-stage boosters compare their node with a reference that tracks the corner, and 0.25 uA into each folding node centres the common mode (note on core headroom).
     - The saturation_margin row at every corner.
   * - R3-5
     - The integrator's leak time constant was 4.8 ms at ff_hot against 10 ms.
     - medium
     - 59 to 67 dB of booster gain and wider cascodes raise the differential output resistance by a factor of about 50.
     - The leak bench as the integrator_leak row at every corner (324 ms at ff_hot).
   * - R3-6
     - In power-down the PMOS cascode gates sat at 2.17 V above a 1.98 V supply, several gates floated, and 151 nA flowed through the CMFB's reference switch at ff_hot.
     - medium
     - Every gate node of the core, the CMFB and the integrator has a power-down clamp, and the reference switch is 2/0.5.
     - The powerdown bench reads two settled windows and fails when they differ (powerdown_current row at ff_hot).
   * - R3-7
     - At enable the tail lifted the pair's common source to VDDA before the sinks came on, and the sinks then pulled it down by 1.5 V in 100 ns, so VCMI and INP fell 0.4 V below ground at ff_hot.
     - medium
     - The tail's gate follows VBP through an RC of about 0.3 us, and the common source is held at ground in power-down (note on input undershoot).
     - The wake-up bench prints the lowest voltage on INP and VCMI, held by the input_undershoot row at every corner.
   * - R3-8
     - With the start-up device left out, the wake-up and start-up benches still passed, because each judged its currents against its own final value.
     - high
     - Both benches judge the woken readout against a statically enabled copy in the same deck and print 1000 us when the end of the run lies outside the bands.
     - The planted fault startup_device_missing, caught by the bias_startup row at tt and ss_cold.
   * - R3-9
     - The first window started 106 us after EN.
     - low
     - RESET_PERIODS is 3, because the tail current settles within 5.6 us and the common mode within 7.3 us of enable at every corner, and the ETF needs one drive period after the heater starts.
     - The wakeup_time row at every corner, read within 30 us of enable.
   * - R3-10
     - `make typ` ended in an error because the model_agreement row had no figure yet.
     - low
     - The target prints the decoded phase and its error from the run and fails only when the conversion printed none.
     - `make typ TEMP=70` on a clean clone.
   * - R3-11
     - At fs, 1.62 V and 125 °C the NMOS boosters' mirror left their input pair in triode, the folding node settled 51 mV below its reference, and the saturation margin read -839 mV with 18.4 nV/rtHz of input noise. At ff, 1.62 V and 125 °C the CMFB amplifier's pair left saturation (-22 mV).
     - medium
     - Booster mirrors at lower overdrive, a standard-Vt PMOS booster pair, wider PMOS cascodes, and low-threshold loads in the CMFB amplifier (notes on booster headroom and on the CMFB amplifier at crossed corners).
     - The headroom and noise benches at the crossed corners of benches/sweeps/crossed.toml. Still open and listed: -82 mV at fs, 1.62 V and 125 °C, and 11 mV at ff, 1.62 V and 125 °C.
   * - R3-12
     - Under mismatch the noise split counted the bias and CMFB noise at f_drive/32768, so the conversion's noise estimate read up to 44 nV/rtHz on a mismatch sample.
     - medium
     - The bias and the CMFB count with the chopped devices, because their noise reaches the integrator only through the pair, the sinks and the PMOS sources.
     - Tests of rotep.noise, and the noise estimate printed by each conv sample.
   * - L1
     - The core's matched groups must see the same neighbours and wiring on both sides once drawn.
     - high
     - The input pair is two rows of eight 60 um fingers, AABBBBAA over BBAAAABB, with a dummy at each end of each row tied to the common source, in n-wells on the common source. The folding sinks are four two-finger diffusions ABBA with a dummy at each outer end, their resistors two segments each ABBA between dummy columns, and the PMOS source resistors ABBA. CH1, CH2 and both sets of booster gate switches are each one diffusion of four fingers in a ring (x, y, x', y', x), so every switch sees the same neighbours. The PMOS cascodes keep their own n-wells on their sources. In every routing channel the tracks of side a, the common nets between two ground shields, and the tracks of side b mirrored follow each other, so no net of side a runs beside one of side b.
     - DRC (Magic and the kit's KLayout deck) and LVS in signoff/rotep_core.toml; the planted fault cascode_gate_swapped (side b's NMOS cascode strapped to side a's booster switches) is caught by LVS.
   * - L2
     - The first extraction passed LVS, but its outputs sat at the rail and a conversion decoded 90.000°, because every drawn resistor segment adds a contact head in the kit's model.
     - high
     - The schematic shows every resistor as its drawn segments, shortened to keep each string's value (note on segmented resistors).
     - The extracted core's operating point in the noise bench at the four corners (outputs 0.79 to 0.97 V) and every conversion row.
   * - L3
     - Magic's netlist holds each finger as a device and about 1,300 capacitors, which made a conversion 40% slower than the schematic (103 against 74 CPU-seconds for the first 150 us).
     - medium
     - The readout simulates layout/reduce.py's form of that netlist: parallel fingers merged by orientation as m copies of the drawn finger and named as the schematic's devices, couplings under 1 fF moved to ground at both of their nets. reduce.py refuses an output whose junction area, perimeter or capacitance differs from Magic's on any net (note on junction area in the reduced extraction).
     - Tests of layout/reduce.py, including two fingers drawn in opposite orientations. `make reduction` runs the model bench on both netlists: the lag beyond the input pole reads 0.0273° reduced and 0.0272° full at tt and 27 °C, and 0.0457° and 0.0456° at ss_hot (commit 808de57), against 0.003° allowed.
   * - L4
     - Offset and noise of the drawn core against the schematic at ss_hot and ff_hot.
     - medium
     - None needed: both rows hold.
     - Core noise on Magic's full netlist (signoff/rotep_core.toml in the `.ci/run` of commit ca6fd6d): 11.02 and 10.68 nV/rtHz at ss_hot and ff_hot, against 11.67 and 11.63 on the schematic with estimated wire loads in the CI run of commit 9aa6f75, before the boosters were changed. Offset current over 10 mismatch samples on the reduced netlist in the same CI run: 3 sigma from -1.83 to 2.14 nA at ss_hot and from -2.85 to 3.14 nA at ff_hot, against -1.99 to 1.51 and -2.77 to 2.01 nA on the schematic (9aa6f75). The two netlists list their devices in another order, so their samples are different dies and cannot be compared one by one.
   * - R4-1
     - The integrator current lags the thermopile voltage by 0.28° more than the input pole at tt and 27 °C, 0.49° at ss_hot, and mismatch spreads the lag by 0.036° (sigma) at tt. The folding nodes swing in quadrature at 85 kHz, where the NMOS boosters have little gain left, and the input pair's output conductance (gm/gds of 20) turns that swing into quadrature current. The master curve holds the nominal lag, but its spread alone gives a readout error of −0.49 to 0.49 °C (mean ± 3 sigma) at tt and up to 1.09 °C at ss_hot.
     - high
     - The NMOS cascodes carry 30 uA a side from 68 uA sinks, the cascodes are 130/0.25, and the NMOS boosters run 18 uA in their pair and 8 uA in their second stage, so the folding node's impedance 1/(gm_c (1 + A)) at 85 kHz is 5.4 to 6.3 times lower than in the first drawn core at every corner (notes on front-end lag and on the booster phase margin of the drawn core). Cascoding the input pair was tried twice and dropped.
     - The model bench prints the lag beyond the input pole of every die at each of its temperatures, and its readout_error row holds at every corner over 10 samples: -0.11 to 0.08 at tt, -0.12 to 0.06 at ss_cold and ss_hot, and -0.00 to 0.06 at ff_hot °C, mean ± 3 sigma, in the `.ci/run` of commit 808de57.
   * - R4-2
     - One of ten mismatch samples of the model bench at ss_cold settles with both integrator outputs at 0.24 V, below the CMFB followers' range, in both the transient and the gmin-stepping operating point.
     - medium
     - The sink replica is fed with 16 uA through a 32/2 PMOS, so the sinks are 4.1 times the replica instead of 11, and the CMFB mirrors its amplifier 1:3 into a replica whose fixed part centres its span at every corner (note on the CMFB range under mismatch). The model bench refuses a die whose common mode lies more than 50 mV from 0.47 VDDA at any of its temperatures.
     - `make cmrange` over 30 fixed-seed mismatch dies at tt and 30 at ss_cold (commit 42c9909): every die keeps its common mode, from -15.0 to +10.9 mV of 0.47 VDDA at tt and -27.7 to +1.2 mV at ss_cold, and the needed PMOS source current lies 8.7 to 13.2 sigma inside the CMFB's span. The readout_error row counts a refused die as a failure, and none was refused in the `.ci/run` of commit 808de57.
   * - R4-3
     - A thermopile switch drawn 160 um wide instead of 16 um, a slipped decimal point, adds about 0.16° of input lag.
     - high
     - None needed: it is the planted fault input_switch_oversized, aimed at the readout_error row.
     - The fault is counted by sign-off in the `.ci/run` of commit 808de57: the patched copy misses the readout_error row, which holds without it.
   * - R5-1
     - At reltol 1e-4 with chgtol 1e-12, a conversion at tt counted 37 + 37 and one at ff_hot 26 + 25, against 38 + 38 and 25 + 25 at reltol 1e-5 with the default chgtol. The comparator's latch nodes hold a few fC, far under chgtol, so the solver stepped over its regeneration and decided -3.7 mV as high.
     - high
     - Solver time points at every comparator decision, and reltol 1e-4 with chgtol 1e-13 in the whole-readout harness (note on comparator decisions and the charge tolerance).
     - `make tolerance` runs conv and test mode at CODE 12 and 24 at the four corners at both tolerances and compares both halves' counts; the README holds its table (commit e63c435). Not a CI row.
   * - R5-2
     - The model characterised each die at its corner's temperature only, so a die that lost its common mode at -40 °C was judged at 27 °C, and ss_cold and ss_hot each saw one end of the range.
     - high
     - Every die's block runs are made at -40 and 125 °C, and at 27 °C at tt, and its deviation from the nominal readout is interpolated between them (note on the model's die temperatures).
     - The readout_error row at every corner, tests of rotep.master and rotep.modelbench.
   * - R5-3
     - The model started both halves from the reset state with the thermopile at rest (0.004 mV at ss_hot), where the transistor conversion read +0.47 and -0.58 mV right after the release.
     - medium
     - The reset state comes from a short transient with the ETF's sine applied through the reset and the release, and its mirror image for the second half.
     - The model_agreement row at every corner: 0.00 at tt, ss_cold and ff_hot, and 0.86 at ss_hot (one count in one half)° in the `.ci/run` of commit 808de57.
   * - R5-4
     - The loops bench read a booster with 19° of phase margin as 79°, because cph unwrapped its phase upwards at a 20 MHz crossover.
     - high
     - The phase at crossover is folded into (-360°, 0] before the margin is taken (note on the loops bench's phase).
     - The booster_phase_margin and cmfb_phase_margin rows at every corner: booster margins of 52.4 to 64.5° and common-mode margins of 51.2 to 62.7° in the `.ci/run` of commit 808de57.
   * - R5-5
     - With the NMOS boosters' pair at 24 uA, the booster loops crossed over at 15 to 21 MHz on the drawn core with 19° to 25° of margin, where the schematic kept 63°.
     - high
     - The pair runs 18 uA with a 21 um Miller cap and the second stage 8 uA (note on the booster phase margin of the drawn core).
     - The booster_phase_margin row at every corner on the extracted core.
   * - R5-6
     - The CMFB's span sat off its centre, so every nominal die held its common mode 43 to 49 mV above 0.47 VDDA, and a 50 mV window would have refused many dies.
     - medium
     - The replica's fixed part is sized so that the amplifier sits balanced at every corner, within -13 to +7 mV of 0.47 VDDA on the nominal die.
     - `make cmrange` (R4-2) and the common mode printed by the model bench at every temperature.
   * - R5-7
     - `make typ TEMP=70` was silent for 7.5 minutes on a clean clone before it printed the phase.
     - low
     - It first prints what it simulates and about how long it takes.
     - `make typ TEMP=70` on a clean clone.
   * - R6-1
     - The routed controller's clkdlybuf4s15_1 port cells could not switch the chopper drivers: CHP reached 0.19 to 0.53 V.
     - high
     - An input inverter ahead of each driver pair.
     - The ports bench as the chopper_drive row, at every corner.
   * - R6-2
     - The port cells took a whole-readout run from 264 to 328 MOSFETs, and the CI run of commit dc1d900 did not finish in 120 minutes.
     - high
     - Only the measured vectors are saved, and the clock is a counted one that a rejected step cannot replay, without the toggle bridge's breakpoints. The clock made inside the cosimulation wrapper stopped a mismatch conversion on a negative time step, and KLU multiplied the iterations (notes on CPU time and on controller clock edges).
     - A conversion at tt started together with b788bc7's and dc1d900's on one machine (942 against 603 CPU-seconds). conv-cpu stays in the pending list.
   * - R7-1
     - With the choppers switching, the integrator leaked in 5 to 7 ms: booster Miller caps swung between cascode gates at every edge.
     - high
     - Switches between booster stages.
     - The integrator_leak_operating row, every corner; the model's leak.
   * - DR16
     - More cascode current alone cannot meet the lag budget, and widening the cascode loads its booster.
     - high
     - See R4-1. The lag beyond the input pole goes as 1/gm_c twice over, through the folding node against the pair's gds and through the cascode's own gate capacitance, so the cascode is short (130/0.25) and carries 30 uA.
     - The model bench prints the lag beyond the input pole of every die: 0.0276 / 0.0009° at tt, 0.0265 / 0.0013° at ss_cold, 0.0462 / 0.0013° at ss_hot and 0.0327 / 0.0008° at ff_hot (mean and sigma over 10 dies, at the corner's temperature) in the `.ci/run` of commit 808de57. Against tt at the same temperature it shifts by -0.0056 to +0.0077° on the nominal die.
   * - DR17
     - The leak rule of 10 ms was six times looser than the leak's own share of the error budget.
     - high
     - The integrator_leak row is 60 ms at every corner.
     - The leak bench as the integrator_leak row: 421, 548, 365 and 201 ms in the `.ci/run` of commit 808de57.
   * - DR18
     - The CPU budget had no room for a tighter tolerance.
     - high
     - The tolerances are the ones under which counts equal those at reltol 1e-5 (R5-1), and time is to be won in the circuit and the harness only.
     - .ci/run measured 198.5 CPU-minutes on 8 cores for commit 808de57. That is over the 180 limit, and the item stays open; the run shared the machine for its first half hour with the tolerance comparison.
   * - DR19
     - The readout-error budget left no margin for a 10-die estimate, and the CH1 driver delay had no row.
     - medium
     - The random column is held to 0.018°, and the CH1 driver delay is part of every die's lag.
     - The model bench's readout_error row, with the lag, leak and CH1 delay of each die printed.
   * - DR20
     - A 0.1 V common-mode window accepted dies whose NMOS cascodes leave saturation at ss_hot.
     - medium
     - Every working die keeps its common mode within 50 mV of 0.47 VDDA, and the saturation margin holds with the common mode 50 mV off either way.
     - The headroom bench moves the common mode to 0.47 VDDA ± 50 mV through equal offsets at the CMFB's sense inputs, as the saturation_margin row: 80.3, 75.4, 57.6 and 58.8 mV in the `.ci/run` of commit 808de57. The model bench refuses a die outside 50 mV.
