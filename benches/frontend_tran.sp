ROTEP front-end sanity transient, CH1 held straight, 200 uV differential step
.include ../spice/rotep_bias.spice
.include ../spice/rotep_core.spice
.include ../spice/rotep_cmfb.spice
.include ../spice/rotep_integrator.spice

vdd vdda 0 {vdd}
vpdx pdx 0 0
vpdb pdb 0 {vdd}
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 {vdd}
vc2b c2b 0 0
vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vrstb rstb 0 pwl(0 0 5u 0 5.001u {vdd})

* 200 uV step at 2 us through the thermopile resistance
vsig sig vcmi pwl(0 0 2u 0 2.001u 200u)
rs sig inp 15k

xbias vdda 0 pdx pdb vcmi vbp vbn vbns rotep_bias
xcore vdda 0 inp vcmi outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb rotep_core
xcmfb vdda 0 outp outn pdx pdb vbp vbn vcmfb rotep_cmfb
xint vdda 0 outp outn rst rstb rotep_integrator
cinp outp 0 0.1p
cinn outn 0 0.1p

.control
op
let gm_side = @m.xcore.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xcore.xm1b.msky130_fd_pr__pfet_01v8_lvt[gm]
set gm_side = "$&gm_side"
tran 10n 45u 0 0.1u
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
meas tran d15 find diff at=15u
meas tran d45 find diff at=45u
meas tran cm15 find cm at=15u
meas tran cm45 find cm at=45u
let slope = (d45 - d15) / 30e-6
let gm_from_ramp = slope * 40e-12 / 200e-6
let ratio = gm_from_ramp / $gm_side
let cm_drift_mv = (cm45 - cm15) / 1e-3
echo "pair gm a side $gm_side S, ramp $&slope V/s, slope x 40 pF / 200 uV = $&gm_from_ramp S, ratio $&ratio"
echo "common mode $&cm15 V, drift over 30 us $&cm_drift_mv mV"
.endc
.end
