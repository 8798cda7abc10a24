* rotep_analog: the analog top, instances only

.subckt rotep_analog VDDA VSSA ETFP ETFN PD CHP CH2P INTRST CMPCLK TSEL TSQ CMP
xdrv VDDA VSSA PD CHP CH2P INTRST CMPCLK TSEL TSQ PDX PDB C1 C1B C2 C2B RST RSTB CK TS TSB SQ SQB rotep_drivers
xbias VDDA VSSA PDX PDB VCMI VBP VBN VBNS rotep_bias
xin VDDA VSSA ETFP ETFN INP INN VCMI TS TSB SQ SQB rotep_input
xcore VDDA VSSA INP INN OUTP OUTN C1 C1B C2 C2B PDX PDB VBP VBN VBNS VCMFB rotep_core
xcmfb VDDA VSSA OUTP OUTN PDX PDB VBP VBN VCMFB rotep_cmfb
xint VDDA VSSA OUTP OUTN RST RSTB rotep_integrator
xcmp VDDA VSSA OUTP OUTN CK CMP rotep_comparator
.ends
