rotep wake-up from enable, whole readout
.include ../spice/rotep_analog.spice
.include etf.spice
.include controller_ports.spice
.include harness.spice
xetf heat_a etfp etfn rotep_etf vheat={vddd}
.param en_at=200u

* reference readout on the same supply and controller phases, enabled from RST_N's release at
* 0.2 us: its operating point is the harness's reset state, because the enabled readout's took the
* fallback transient at ss_cold and ran for minutes
xref vdda vssa etfpref etfnref resethold chp_a ch2p_a intrst_a cmpclk_a tsel_a tsq_a cmpref rotep_analog
rrefetf etfpref etfnref 15k
crefcmp cmpref 0 5f

* integrator common modes through a 0.5 us filter, so that the few-ns spikes at chopper edges do not count
bcm cmraw 0 v = (v(xdut.outp) + v(xdut.outn)) / 2
rcm cmraw cmfiltered 500
ccm cmfiltered 0 1n
bcmref cmrefraw 0 v = (v(xref.outp) + v(xref.outn)) / 2
rcmref cmrefraw cmreffiltered 500
ccmref cmreffiltered 0 1n

.save v(cmfiltered) v(cmreffiltered) v(xdut.inp) v(xdut.vcmi)
+ @m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id]

* the readout sits in power-down for 200 us before enable, long enough at ff and 125 C for its
* leakage-charged nodes to settle. The controller will hold the integrator in reset for three
* periods after enable, so every value is read within 30 us of enable.
.control
tran 10n 230.03u 0 0.5u
let wake = 200e-6
let tail = abs(@m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_ref = abs(@m.xref.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id])
let cm_error = v(cmfiltered) - v(cmreffiltered)
let n = length(time) - 1
let after = time ge wake

* lowest input after enable
let input_low = min(v(xdut.inp), v(xdut.vcmi))
let min_input = vecmin(input_low * after + 10 * (1 - after))

* last time outside 1% of the reference tail or 10 mV of its common mode
let tail_ratio = tail[n] / tail_ref[n]
let cm_error_mv = cm_error[n] * 1e3
let tail_out = abs(tail / tail_ref - 1) gt 0.01
let cm_out = abs(cm_error) gt 0.01
let tail_us = (vecmax(time * tail_out * after) - wake) / 1e-6
let cm_us = (vecmax(time * cm_out * after) - wake) / 1e-6
let wakeup = max(max(tail_us, cm_us), 0)
if tail_out[n] or cm_out[n]
  echo "not awake 30 us after enable"
  let wakeup = 1000
end
print tail_ratio cm_error_mv tail_us cm_us
echo "wakeup_us = $&wakeup"
echo "min_input_v = $&min_input"

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wakeup_waveform.txt tail tail_ref v(cmfiltered) v(cmreffiltered)
.endc
.end
