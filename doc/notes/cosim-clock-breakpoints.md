# Controller clock edges lost between analog timepoints

The first whole-readout conversion at tt and 27 °C raised DONE at 1.590 ms instead of 1.612 ms, two drive periods early, and its phase was 2.5° off. The same harness with a passive stand-in for the analog top gave the right time, so the controller and its wrapper were sound.

The cause is the clock. The XSPICE oscillator that clocks the controller adds no analog source, so its edges fall between analog timepoints. When the solver then rejected a time step and stepped back, the controller inside d_cosim had already taken that edge and took it again, so it gained a tick. A 110 us run of the real top released the integrator reset two ticks early.

The fix makes every rising clock edge an analog breakpoint, so no rising edge lies inside a rejected step. The harness bridges a toggle flop clocked by the controller's clock to an analog node, which gives one breakpoint a rising edge. The same 110 us run then released the reset at 106.783 us, as with the stand-in. Bridging the clock itself gave the same result with 23% more timepoints (9333 against 7219 over 100 us at tt). The conversion bench also checks that DONE comes within five ticks of its nominal time, so a lost or gained edge fails the run.

## A falling edge inside a rejected step
The breakpoints cover the rising edges only. When a rejected step held a falling clock edge and the solver then stepped back to a point before it, d_cosim replayed the falling edge and the next rising one, and the controller counted that tick twice. Five ticks of slack in the DONE check let such a run pass one tick early. Before the output branch was changed, 3 of 12 runs at tt and ss_hot raised DONE at 1565.45 us instead of 1565.61 us, every one of them after an "XSPICE time is behind vtime" message more than half a tick ahead of a rising edge. Of the 24 runs of the present tolerance comparison (commit e63c435), every run at the harness's tolerance raised DONE and released both halves on their nominal ticks, and the reference conversion at ss_cold gained a tick in its second half and still counted as the harness did. A clock high for 1.6 ns after each rising edge, a largest time step under the clock's low phase, and a DONE check of half a tick fixed a 40 us run that gained the tick at wake-up. That fix changes the harness and needs the tolerance comparison again, so it stays open in the pending list.
