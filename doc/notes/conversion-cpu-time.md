# CPU time of a whole-readout conversion

A 128-window conversion at tt took 786 CPU-seconds in a `signoff sim` run of the landed tree with four conversions in parallel on 8 cores, and the first CI run spent 192 of its 281 CPU-minutes in test mode. A conversion must cost at most 5 CPU-minutes, so the whole CI run fits a 2-core machine.

Timepoint histograms of 60 us runs showed where the time goes. A quiet tick costs about 4.5 timepoints, because the clock bridge puts a breakpoint on every rising clock edge and the step restarts small after each one. Every heater, chopper and test-square-wave edge cost about 50 timepoints and most of the Newton iterations, and one step in six was rejected. Test mode adds two square-wave edges a period through the test drivers, divider and input pair, which is 12% more timepoints and 17% more iterations than a conversion in the same window.

The edges were limited by the charge tolerance in the truncation-error test, not by the circuit. With chgtol raised from 1e-14 to 1e-12 C, an edge costs about 17 timepoints, rejected steps fell from 637 to 23 in 60 us, and iterations halved. Raising trtol from 7 to 20 changed nothing, and abstol 1e-10 saved 1%. The full conversion at tt and 27 °C then took 384 CPU-seconds against 786 and decoded to the same count (75 of 128), with the integrator peak 2 mV apart. The harness sets chgtol for every whole-readout bench.

Removing the clock bridge would save another 14%, but the bridge keeps the controller from counting a clock edge twice after a rejected step (see the note on controller clock edges), so it stays.

The drivers then went from 166 to 74 transistors, but the boosters on tracking references and the power-down clamps grew the core to 101, so the readout holds about 260. Two more options were tried on a 60 us run and on a full conversion at tt. With bypass=1 the conversion took a third less CPU but decoded one count lower (75 against 76), so it is not used. KLU took ten times the Newton iterations. The breakpoints of the clock bridge now cost 6% of the iterations. In the CI run of commit 9aa6f75, with eight runs in parallel on 8 cores, a conversion took 4.1 to 6.1 CPU-minutes and a test-mode run 4.4 to 5.4, and the whole run 139 CPU-minutes. Both are over the plan's 5 and 120, and stay open.

## After the output branch and the tolerance change
Resolving the comparator's decisions needs the charge tolerance at 1e-13 with time points forced at every strobe (note on comparator decisions and the charge tolerance). Under the same load of about 18 processes on 8 cores, a conversion then took 390 to 425 readout CPU-seconds against 270 to 310 at chgtol 1e-12, and a test-mode run 440 to 500 against 225 to 275, so the test-mode runs, which count with wide margins, pay the most. The model bench now characterises every die at two or three temperatures (17 to 26 CPU-seconds a die), and its planted fault reruns the readout_error row at every corner once that row passes. Three ways to win the time back were looked at and not taken yet: a clock with a 1% duty cycle that would drop the toggle bridge's breakpoints (about 12% in a short run of the first drawn core), saving only the vectors that the measures read, and ending the run a quarter period after DONE instead of one and a half. Each changes the harness, so each needs the tolerance comparison again, and none was proven on the present circuit. The CPU time of the whole CI run stays open.

## After the port cells
The whole-readout runs now drive the analog top through the routed controller's port cells, eight sky130_fd_sc_hd__clkdlybuf4s15_1 of eight transistors each, which took the runs from 264 to 328 MOSFETs. On 30 us of the tt conversion deck the port cells cost 16% more Newton iterations and about 30% more time per iteration, because device evaluation is most of an iteration, and one conversion at tt took 1330 CPU-seconds against 928 for b788bc7's, started together on this 2.0 GHz Xeon with five other runs. The CI run of commit dc1d900 did not finish in its 120 minutes.

The clock made inside the cosimulation wrapper and saving only the measured vectors then gave, in one batch of three conversions at tt and 27 °C started together on the same machine: 841 CPU-seconds for commit 22d56f3, 942 for dc1d900 and 603 for b788bc7, all counting 38 + 38. The clock inside the wrapper was returned, because a mismatch conversion at ff_hot stopped on a negative time step with it (note on controller clock edges), so a conversion costs about 1.55 times b788bc7's again; the rest of the gap is the port cells' devices. Three more levers were tried on slices and not taken:
- `.options klu` multiplied the Newton iterations 10 to 30 times whenever the port cells' supply was a node of its own (from its own source, through 0.5 Ohm, through a 0 V source from the ideal supply, or with a 10 kOhm load), and failed the operating point once. With the port cells on VDDA through a 0 V source it cut the time by 28% at tt, 18% at ss_cold, 12% on a mismatch die and 6% at ff_hot, with up to 48% more iterations at ff_hot, so its gain depends on where the digital supply is tied and it is not used.
- itl4 at 20 or 40 changed nothing: the rejected steps fail the truncation-error test, not Newton's limit.
- Removing the noise sources or aligning their samples with the clock edges changed the iterations by 3% or less.

## After the counted clock
The counted clock (note on controller clock edges) removed the toggle bridge's breakpoints and the replayed ticks. In the `.ci/run` of commit 8f1b878 on this 2.0 GHz Xeon, with eight runs in parallel on 8 cores, the conversions at the four corners took 911 to 980 readout CPU-seconds and the twelve test-mode runs 842 to 1049, against 1354 to 1394 and 1119 to 1504 in the `.ci/run` of commit 62b6df2 on the same machine under the same load. With the bench ETF's lines setting no breakpoints (commit 8648113) they took 785 to 874 and 776 to 938. Two faults of the bench, not of the circuit, had made single runs crawl: forced strobe points a few femtoseconds from the clock's edges, and the bench ETF's one-period lines repeating breakpoints that fell femtoseconds from the noise sources' samples (note on controller clock edges, and benches/etf.spice). The second mismatch die at ff_hot ran past the bench's 60 minutes on either, which is likely what failed or stalled the CI runs of commits dc1d900 and 65affe5, although their logs were not read in full.
