ROTEP integrator leak, differential output resistance with CH1 and CH2 held straight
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
rs vcmi inp 15k

xbias vdda 0 pdx pdb vcmi vbp vbn vbns rotep_bias
xcore vdda 0 inp vcmi outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb rotep_core
xcmfb vdda 0 outp outn pdx pdb vbp vbn vcmfb rotep_cmfb
xint vdda 0 outp outn rst rstb rotep_integrator

* comparator input
cinp outp 0 0.1p
cinn outn 0 0.1p

* The drawn core's two sides leak slightly differently at 125 C, which drove the open integrator
* to a rail in the operating point. A noiseless 1 TH inductor holds it at zero differential and adds
* only -j0.16 pS at 1 Hz, 0.06% of the integrator's admittance.
lhold outp outn 1e12

* differential test current, into OUTP and out of OUTN, so the CMFB sees no common mode
itest outn outp dc 0 ac 1

.control
* the outputs float differentially at DC, so take the admittance at 1 Hz,
* where every booster is still at its full gain
op
print v(outp) v(outn)
ac lin 1 1 1
let ydiff = 1 / (v(outp) - v(outn))
let gdiff = real(ydiff)
let cdiff = imag(ydiff) / (2 * pi * frequency)
let rout_mohm = 1e-6 / gdiff
let cdiff_pf = cdiff / 1e-12
let leak_ms = cdiff / gdiff / 1e-3
echo "differential capacitance $&cdiff_pf pF"
echo "rout_mohm = $&rout_mohm"
echo "leak_ms = $&leak_ms"
.endc
.end
