rotep wake-up from enable, whole readout
.include ../spice/rotep_analog.spice
.include etf.spice
.include harness.spice
xetf heat_b etfp etfn rotep_etf vheat={vddd}
.param en_at=20u

* integrator common mode through a 0.5 us filter, so that the few-ns spikes at chopper edges do not count
bcm cmraw 0 v = (v(xdut.outp) + v(xdut.outn)) / 2
rcm cmraw cmfiltered 500
ccm cmfiltered 0 1n

.save v(cmfiltered) @m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id]

* the controller holds the integrator in reset for 9 periods after enable (until about 126.5 us),
* so the settled values are read at the end of the reset, before the first window moves the outputs
.control
tran 10n 125.03u 0 0.5u
let wake = 20e-6
let tail = abs(@m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id])
let cm = v(cmfiltered)
let n = length(time) - 1
let tail_final = tail[n]
let cm_final = cm[n]
let tail_out = abs(tail / tail_final - 1) gt 0.01
let cm_out = abs(cm - cm_final) gt 0.01
let tail_us = (vecmax(time * tail_out) - wake) / 1e-6
let cm_us = (vecmax(time * cm_out) - wake) / 1e-6
print tail_final cm_final tail_us cm_us
let wakeup = max(tail_us, cm_us)
echo "wakeup_us = $&wakeup"
.endc
.end
