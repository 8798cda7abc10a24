ROTEP front-end input noise, CH1 and CH2 held straight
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
vrst rst 0 0
vrstb rstb 0 {vdd}

* thermopile source resistance, left out of the figure by rotep.noise
vsig sig vcmi dc 0 ac 1
rs sig inp 15k

xbias vdda 0 pdx pdb vcmi vbp vbn vbns rotep_bias
xcore vdda 0 inp vcmi outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb rotep_core
xcmfb vdda 0 outp outn pdx pdb vbp vbn vcmfb rotep_cmfb
xint vdda 0 outp outn rst rstb rotep_integrator

* comparator input
cinp outp 0 0.1p
cinn outn 0 0.1p

.control
set filetype=ascii
op
print v(outp) v(outn)
noise v(outp,outn) vsig lin 1 85e3 85e3 1
setplot noise1
write noise_fdrive.raw all
destroy all
noise v(outp,outn) vsig lin 1 2.594 2.594 1
setplot noise1
write noise_flow.raw all
.endc
.end
