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

.save v(ramp_value) vmbias#branch @m.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id]

.control
* settling is the last time either current leaves a 1% band around its final value
op
let ramp_end = v(ramp_value)
let stop = ramp_end + 200e-6
set ramp_end = "$&ramp_end"
set stop = "$&stop"
tran 10n $stop 0 0.5u uic
let tail = abs(@m.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id])
let bias = abs(vmbias#branch)
let n = length(time) - 1
let tail_final = tail[n]
let bias_final = bias[n]
let outside = (abs(tail / tail_final - 1) gt 0.01) or (abs(bias / bias_final - 1) gt 0.01)
let last_out = vecmax(time * outside)
let settle = (last_out - $ramp_end) / 1e-6
if settle < 0
  let settle = 0
end
print tail_final bias_final
echo "settle_us = $&settle"
.endc
.end
