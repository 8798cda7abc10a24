ROTEP front-end offset current, input shorted, both choppers running
.include ../spice/rotep_drivers.spice
.include ../spice/rotep_bias.spice
.include ../spice/rotep_core.spice
.include ../spice/rotep_cmfb.spice

* tick 163.4 ns, 72 ticks a period; CHP on the 45 degree reference (ticks 27 to 62), CH2P on ticks 0 to 35
.param tick={1/6.12e6} period={72*tick}
vdd vdda 0 {vdd}

* controller outputs with 1 ns edges through 100 ohm, as in the whole-readout harness
vchp chp_src 0 pulse(0 {vdd} {27*tick} 1n 1n {36*tick-1n} {period})
vch2p ch2p_src 0 pulse({vdd} 0 {36*tick} 1n 1n {36*tick-1n} {period})
rchp chp_src chp 100
rch2p ch2p_src ch2p 100
vpd pd 0 0
vintrst intrst 0 0
vcmpclk cmpclk 0 0
vtsel tsel 0 0
vtsq tsq 0 0

xdrv vdda 0 pd chp ch2p intrst cmpclk tsel tsq pdx pdb c1 c1b c2 c2b rst rstb ck ts tsb sq sqb rotep_drivers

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
