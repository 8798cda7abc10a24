rotep front-end offset current, input shorted, both choppers running
.include ../spice/rotep_bias.spice
.include ../spice/rotep_core.spice
.include ../spice/rotep_cmfb.spice

* tick 163.4 ns, 72 ticks a period; CH1 on the 45 degree reference (ticks 27 to 62), CH2 on ticks 0 to 35
.param tick={1/6.12e6} period={72*tick}
vdd vdda 0 {vdd}
vpdx pdx 0 0
vpdb pdb 0 {vdd}
vc1 c1 0 pulse(0 {vdd} {27*tick} 1n 1n {36*tick-1n} {period})
vc1b c1b 0 pulse({vdd} 0 {27*tick} 1n 1n {36*tick-1n} {period})
vc2 c2 0 pulse({vdd} 0 {36*tick} 1n 1n {36*tick-1n} {period})
vc2b c2b 0 pulse(0 {vdd} {36*tick} 1n 1n {36*tick-1n} {period})

* shorted input at the input common mode, through the thermopile resistance
rs vcmi inp 15k

xbias vdda 0 pdx pdb vcmi vbp vbn vbns rotep_bias
xcore vdda 0 inp vcmi outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb rotep_core
xcmfb vdda 0 outp outn pdx pdb vbp vbn vcmfb rotep_cmfb

* the integrator held at zero differential: its current is the offset current
vshort outp outn 0
cinp outp 0 0.1p
cinn outn 0 0.1p

* one window, tick 18 to tick 18, after four periods of settling
.tran 10n {4*period+18*tick+period+10n} 0 20n
.meas tran ishort avg i(vshort) from={4*period+18*tick} to={5*period+18*tick}
.meas tran offset_na param='ishort*1e9'
.end
