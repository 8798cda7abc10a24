# Controller clock edges lost between analog timepoints

The first whole-readout conversion at tt and 27 °C raised DONE at 1.590 ms instead of 1.612 ms, two drive periods early, and its phase was 2.5° off. The same harness with a passive stand-in for the analog top gave the right time, so the controller and its wrapper were sound.

The cause is the clock. The XSPICE oscillator that clocks the controller adds no analog source, so its edges fall between analog timepoints. When the solver then rejected a time step and stepped back, the controller inside d_cosim had already taken that edge and took it again, so it gained a tick. A 110 us run of the real top released the integrator reset two ticks early.

The fix bridges the clock to an analog node in the harness. Every edge is then an analog breakpoint and no edge lies inside a rejected step. The same 110 us run then released the reset at 106.783 us, as with the stand-in. The conversion bench also checks that DONE comes within five ticks of its nominal time, so a lost or gained edge fails the run.
