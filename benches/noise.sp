ROTEP front-end input noise, CH1 and CH2 held straight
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

* floating thermopile; its 15 kOhm is left out of the figure by rotep.noise
vsig sig etfn dc 0 ac 1
rs sig etfp 15k

xbias vdda 0 pdx pdb vcmi vbp vbn vbns rotep_bias
xin vdda 0 etfp etfn inp inn vcmi ts tsb sq sqb rotep_input
xcore vdda 0 inp inn outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb rotep_core
xcmfb vdda 0 outp outn pdx pdb vbp vbn vcmfb rotep_cmfb
xint vdda 0 outp outn rst rstb rotep_integrator

* comparator input
cinp outp 0 0.1p
cinn outn 0 0.1p

* The integrator is open loop, so any offset current would split its outputs to the rails and
* collapse the gain. A noiseless inductor holds it at zero differential for the operating point
* and is open at both noise frequencies (16 TOhm at 2.6 Hz against about 100 MOhm of leak).
lhold outp outn 1e12

.control
set filetype=ascii
op
print v(outp) v(outn) v(inp) v(inn)
noise v(outp,outn) vsig lin 1 85e3 85e3 1
setplot noise1
write noise_fdrive.raw all
destroy all
noise v(outp,outn) vsig lin 1 2.594 2.594 1
setplot noise1
write noise_flow.raw all
.endc
.end
