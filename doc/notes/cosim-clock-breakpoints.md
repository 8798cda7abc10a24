# Controller clock edges lost between analog timepoints

The first whole-readout conversion at tt and 27 °C raised DONE at 1.590 ms instead of 1.612 ms, two drive periods early, and its phase was 2.5° off. The same harness with a passive stand-in for the analog top gave the right time, so the controller and its wrapper were sound.

The cause is the clock. The XSPICE oscillator that clocks the controller adds no analog source, so its edges fall between analog timepoints. When the solver then rejected a time step and stepped back, the controller inside d_cosim had already taken that edge and took it again, so it gained a tick. A 110 us run of the real top released the integrator reset two ticks early.

The fix makes every rising clock edge an analog breakpoint, so no rising edge lies inside a rejected step. The harness bridges a toggle flop clocked by the controller's clock to an analog node, which gives one breakpoint a rising edge. The same 110 us run then released the reset at 106.783 us, as with the stand-in. Bridging the clock itself gave the same result with 23% more timepoints (9333 against 7219 over 100 us at tt). The conversion bench also checks that DONE comes within five ticks of its nominal time, so a lost or gained edge fails the run.

## A falling edge inside a rejected step
The breakpoints cover the rising edges only. When a rejected step held a falling clock edge and the solver then stepped back to a point before it, d_cosim replayed the falling edge and the next rising one, and the controller counted that tick twice. Five ticks of slack in the DONE check let such a run pass one tick early. Before the output branch was changed, 3 of 12 runs at tt and ss_hot raised DONE at 1565.45 us instead of 1565.61 us, every one of them after an "XSPICE time is behind vtime" message more than half a tick ahead of a rising edge. Of the 24 runs of the present tolerance comparison (commit e63c435), every run at the harness's tolerance raised DONE and released both halves on their nominal ticks, and the reference conversion at ss_cold gained a tick in its second half and still counted as the harness did. A clock high for 1.6 ns after each rising edge, a largest time step under the clock's low phase, and a DONE check of half a tick fixed a 40 us run that gained the tick at wake-up. That fix changes the harness and needs the tolerance comparison again, so it stays open in the pending list.

## The clock inside the cosimulation wrapper, tried and returned
The routed controller's port cells made every whole-readout run dearer, and the toggle bridge makes every rising tick a breakpoint after which the step restarts near 0.08 ns and doubles back over about 13 time points. The clock was therefore made inside rtl/rotep_cosim.v, an initial block toggling every half period, built with `ngspice vlnggen -- --timing --timescale 1ns/1fs`, and EN moved to a falling edge three clock periods in (commit 22d56f3). On 60 us of the tt conversion deck that took 16249 Newton iterations and 4301 time points against 17631 and 5569, with CHP, CMPCLK and the first release at the same times, and a whole conversion at tt took 841 CPU-seconds against 942.

In the `.ci/run` of commit 611057d, which was stopped there, the second mismatch sample at ff_hot stopped at 47.63 us, at a comparator strobe, with "Timestep too small; timestep = -5.95396e-07". With --timing, the shim runs the model's clock up to the time of every call, and d_cosim also calls it at trial times, when the comparator's output crosses inside a step that the solver then rejects. The model cannot go back, so the solver is left behind it: the tt conversion printed 374 "XSPICE time is behind vtime" back-ups against 44 with the toggle bridge, and this one ended in a step back to an output that the model had already posted. The harness went back to the XSPICE clock and its toggle bridge (commit 62b6df2). The half-tick DONE check stays: DONE rises within 10 ns of its nominal time in every run on record, and a tick gained or lost moves it by 163 ns. A clock inside the wrapper would need the comparator's decision to reach the model only at accepted time points.

## A counted clock that a replay cannot move
The clock now reaches d_cosim as a Gray-coded count of half ticks from an XSPICE d_source, which reads build/controller_clock.txt (written by rotep.clock), and the cosimulation wrapper moves the controller's CLK only when the count is one ahead of the last count it took. Each edge therefore lies on its nominal time, half a tick after EN's nominal rise plus whole ticks, and a step that the solver rejects and repeats passes counts that the wrapper has already taken, so they change nothing. The toggle bridge and its breakpoints are gone. tests/logic/rotep_cosim_tb.v replays counts in Icarus and expects one rising CLK edge for each odd count (22 without the rule, 20 with it).

On a 150 us slice of the tt conversion deck, run together on one machine, the counted clock took 35393 Newton iterations and 9335 time points against 39371 and 12701 with the oscillator and its bridge, and released the first half at 36.2041 us, 9.8 ns later than before because the edges moved from the oscillator's phase to EN's. The "XSPICE time is behind vtime" messages now only mark steps that the wrapper ignores: a conversion at tt printed 375 of them and still raised DONE on its tick. A Gray code changes one bit per edge, so no input event can show a count that never occurred, and the wrapper's always block reads the input vector itself, because a continuous assignment between them lagged the edge by one event in Icarus.

## Forced time points on another breakpoint
With the counted clock, every edge lies on its nominal time, and so did two corners of the strobe grid (rotep.readout), which then started half a nanosecond before the tick: one on the tick itself and one 1 ns after it, where d_cosim posts CMPCLK and its bridge starts to ramp. Each pair of breakpoints lay a few femtoseconds apart. In the `.ci/run` of commit 11f11cf the second mismatch die at ff_hot ran past the bench's 60 minutes, and a run of its deck took 7331 time points within one picosecond at the strobe of 294.7 us, and more at every period (258 at 141 us). The grid now starts 1.3 ns after the tick, halfway up CMPCLK's ramp, where the comparator's clock arrives and the latch decides, and a test keeps every corner 10 ps away from the clock's edges and from the bridge's corners. The same die's first 300 us then took 15075 time points against 46304, about 190 at every strobe. With the oscillator clock the grid had started about 9 ns after the controller's clock edge, where the oscillator's phase put it.
The oscillator's falling edges had also fallen on the noise sources' samples, one a tick from time zero, and the counted clock's edges lie 9.8 ns from them. Whether such a pair stalled the CI run of commit dc1d900, which did not finish, or failed the spec check of commit 65affe5, whose log was not read in full, was not run.
