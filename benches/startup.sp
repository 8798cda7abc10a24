ROTEP front-end start-up from a supply ramp with power-down released
.include ../spice/rotep_bias.spice
.include ../spice/rotep_core.spice
.include ../spice/rotep_cmfb.spice
.include ../spice/rotep_integrator.spice
.param ramp=1u

* supply and the logic levels that follow it
vdd vdda 0 pwl(0 0 {ramp} {vdd})
vpdx pdx 0 0
vpdb pdb 0 pwl(0 0 {ramp} {vdd})
vc1 c1 0 pwl(0 0 {ramp} {vdd})
vc1b c1b 0 0
vc2 c2 0 pwl(0 0 {ramp} {vdd})
vc2b c2b 0 0
vrst rst 0 pwl(0 0 {ramp} {vdd})
vrstb rstb 0 0
rs vcmi inp 15k
vramp ramp_value 0 {ramp}

* bias block supply through an ammeter
vmbias vdda vddbias 0
xbias vddbias 0 pdx pdb vcmi vbp vbn vbns rotep_bias
xcore vdda 0 inp vcmi outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb rotep_core
xcmfb vdda 0 outp outn pdx pdb vbp vbn vcmfb rotep_cmfb
xint vdda 0 outp outn rst rstb rotep_integrator
cinp outp 0 0.1p
cinn outn 0 0.1p

* reference copy on a steady supply, enabled from its operating point
vddref vddaref 0 {vdd}
vmbiasref vddaref vddbiasref 0
xbiasref vddbiasref 0 0 vddaref vcmiref vbpref vbnref vbnsref rotep_bias
xcoreref vddaref 0 inpref vcmiref outpref outnref vddaref 0 vddaref 0 0 vddaref vbpref vbnref vbnsref
+ vcmfbref rotep_core
xcmfbref vddaref 0 outpref outnref 0 vddaref vbpref vbnref vcmfbref rotep_cmfb
xintref vddaref 0 outpref outnref vddaref 0 rotep_integrator
rsref vcmiref inpref 15k
cinpref outpref 0 0.1p
cinnref outnref 0 0.1p

.save v(ramp_value) vmbias#branch vmbiasref#branch v(outp) v(outn) v(outpref) v(outnref)
+ @m.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcoreref.xmt.msky130_fd_pr__pfet_01v8_lvt[id]

* the supply starts at zero, so the operating point leaves the ramped copy unpowered
* and the reference at its enabled operating point
.control
op
let ramp_end = v(ramp_value)
let stop = ramp_end + 200e-6
set ramp_end = "$&ramp_end"
set stop = "$&stop"
tran 10n $stop 0 0.5u
let tail = abs(@m.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_ref = abs(@m.xcoreref.xmt.msky130_fd_pr__pfet_01v8_lvt[id])
let bias = abs(vmbias#branch)
let bias_ref = abs(vmbiasref#branch)
let cm_error = (v(outp) + v(outn) - v(outpref) - v(outnref)) / 2
let n = length(time) - 1

* settled is within 1% of the reference currents
let outside = (abs(tail / tail_ref - 1) gt 0.01) or (abs(bias / bias_ref - 1) gt 0.01)
let last_out = vecmax(time * outside)
let settle = (last_out - $ramp_end) / 1e-6
if settle < 0
  let settle = 0
end

* a run that ends away from the reference, in current or in common mode, fails
let tail_ratio = tail[n] / tail_ref[n]
let cm_error_mv = cm_error[n] * 1e3
if outside[n] or (abs(cm_error_mv) > 10)
  echo "not started at the end of the run"
  let settle = 1000
end
print tail_ratio cm_error_mv
echo "settle_us = $&settle"
.endc
.end
