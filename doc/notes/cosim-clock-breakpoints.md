# Controller clock edges lost between analog timepoints

The first whole-readout conversion at tt and 27 °C raised DONE at 1.590 ms instead of 1.612 ms, two drive periods early, and its phase was 2.5° off. The same harness with a passive stand-in for the analog top gave the right time, so the controller and its wrapper were sound.

The cause is the clock. The XSPICE oscillator that clocks the controller adds no analog source, so its edges fall between analog timepoints. When the solver then rejected a time step and stepped back, the controller inside d_cosim had already taken that edge and took it again, so it gained a tick. A 110 us run of the real top released the integrator reset two ticks early.

The fix makes every rising clock edge an analog breakpoint, so no rising edge lies inside a rejected step. The harness bridges a toggle flop clocked by the controller's clock to an analog node, which gives one breakpoint a rising edge. The same 110 us run then released the reset at 106.783 us, as with the stand-in. Bridging the clock itself gave the same result with 23% more timepoints (9333 against 7219 over 100 us at tt). The conversion bench also checks that DONE comes within five ticks of its nominal time, so a lost or gained edge fails the run.

## A falling edge inside a rejected step
The breakpoints cover the rising edges only. When a rejected step held a falling clock edge and the solver then stepped back to a point before it, d_cosim replayed the falling edge and the next rising one, and the controller counted that tick twice. Five ticks of slack in the DONE check let such a run pass one tick early. Before the output branch was changed, 3 of 12 runs at tt and ss_hot raised DONE at 1565.45 us instead of 1565.61 us, every one of them after an "XSPICE time is behind vtime" message more than half a tick ahead of a rising edge. Of the 24 runs of the present tolerance comparison (commit e63c435), every run at the harness's tolerance raised DONE and released both halves on their nominal ticks, and the reference conversion at ss_cold gained a tick in its second half and still counted as the harness did. A clock high for 1.6 ns after each rising edge, a largest time step under the clock's low phase, and a DONE check of half a tick fixed a 40 us run that gained the tick at wake-up. That fix changes the harness and needs the tolerance comparison again, so it stays open in the pending list.

## The clock inside the cosimulation wrapper
The routed controller's port cells (note on chopper drivers and port cells) made every whole-readout run dearer, and the toggle bridge still made every rising tick a breakpoint after which the step restarted near 0.08 ns and doubled back over about 13 time points. The clock is now made inside rtl/rotep_cosim.v, an initial block that toggles every half period, built by `ngspice vlnggen -- --timing --timescale 1ns/1fs`. d_cosim runs the model's own timed events only up to each accepted time point and stops at the first output change, so no tick is an XSPICE event and none can be replayed after a rejected step; the solver stops only where an output changes. The clock rises at (k + 1/2) periods, EN now rises three clock periods (490 ns) in, on a falling edge, so the harness's tick table (rotep.readout) puts every window, strobe and DONE on a rising edge, and the conversion bench checks DONE within half a tick of its nominal time.

Measured on 60 us of the tt conversion deck at the harness's tolerance: 16249 Newton iterations and 4301 time points against 17631 and 5569 with the toggle bridge, and the same edges (CHP at 2.37078, 8.25313 and 14.1355 us, CMPCLK at 12.3381 and 24.1028 us, the first release at 36.1943 us). The XSPICE clock had also put the ticks 2.5 to 3.5 ns late and uneven by up to 1 ns (d_osc's 1 ns delay, the toggle's 1 ns and the sampling of its control input), so the strobe time points, placed from EN at 0.5 us, had sat about 8 ns after the comparator's clock edge. With EN on a falling edge they now start 0.5 ns ahead of it. A whole conversion at tt (commit 22d56f3) printed 374 "XSPICE time is behind vtime" back-ups against 44 with the toggle bridge: d_cosim still backs up over an output edge when the solver rejects a step after it. The check of every output edge on its tick (DR25, DR27) is not built yet and stays in the pending list.
