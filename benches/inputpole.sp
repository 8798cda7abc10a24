rotep input pole, ETF source resistance against the input load at f_drive
.include ../spice/rotep_bias.spice
.include ../spice/rotep_input.spice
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
vrst rst 0 0
vrstb rstb 0 {vdd}
vts ts 0 0
vtsb tsb 0 {vdd}
vsq sq 0 0
vsqb sqb 0 {vdd}

* floating thermopile: 15 kOhm on ETFP, ETFN returned through the readout
vsig emf etfn dc 0 ac 1
rthermopile emf etfp 15k

xbias vdda 0 pdx pdb vcmi vbp vbn vbns rotep_bias
xin vdda 0 etfp etfn inp inn vcmi ts tsb sq sqb rotep_input
xcore vdda 0 inp inn outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb rotep_core
xcmfb vdda 0 outp outn pdx pdb vbp vbn vcmfb rotep_cmfb
xint vdda 0 outp outn rst rstb rotep_integrator
cinp outp 0 0.1p
cinn outn 0 0.1p

* holds the open integrator at zero differential for the operating point, open at 85 kHz
lhold outp outn 1e12

.control
ac lin 1 85e3 85e3
let input_lag_deg = -180 / pi * cph(v(inp) - v(inn))
let input_gain = mag(v(inp) - v(inn))
print input_lag_deg input_gain
.endc
.end
