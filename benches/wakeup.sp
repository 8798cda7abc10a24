ROTEP front-end wake-up from power-down, integrator held in reset
.include ../spice/rotep_bias.spice
.include ../spice/rotep_core.spice
.include ../spice/rotep_cmfb.spice
.include ../spice/rotep_integrator.spice

* power-down released at 20 us with 1 ns edges
vdd vdda 0 {vdd}
vpdx pdx 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
vpdb pdb 0 pwl(0 0 20u 0 20.001u {vdd})
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 {vdd}
vc2b c2b 0 0
vrst rst 0 {vdd}
vrstb rstb 0 0
rs vcmi inp 15k

vmsupply vdda vddfront 0
xbias vddfront 0 pdx pdb vcmi vbp vbn vbns rotep_bias
xcore vddfront 0 inp vcmi outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb rotep_core
xcmfb vddfront 0 outp outn pdx pdb vbp vbn vcmfb rotep_cmfb
xint vddfront 0 outp outn rst rstb rotep_integrator
cinp outp 0 0.1p
cinn outn 0 0.1p

.save v(outp) v(outn) vmsupply#branch @m.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 10n 220u 0 0.5u
let wake = 20e-6
let tail = abs(@m.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[id])
let cm = (v(outp) + v(outn)) / 2
let n = length(time) - 1
let tail_final = tail[n]
let cm_final = cm[n]
let tail_out = abs(tail / tail_final - 1) gt 0.01
let cm_out = abs(cm - cm_final) gt 0.01
let tail_us = (vecmax(time * tail_out) - wake) / 1e-6
let cm_us = (vecmax(time * cm_out) - wake) / 1e-6
meas tran ipd avg vmsupply#branch from=15u to=19.9u
let ipd_front_ua = ipd / 1e-6
meas tran cm_start find cm at=19.9u
print tail_final cm_final tail_us cm_us
let wakeup = max(tail_us, cm_us)
echo "wakeup_us = $&wakeup"
echo "ipd_front_ua = $&ipd_front_ua"
.endc
.end
