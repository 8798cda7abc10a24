* two fingers of one transistor, one of another, and three couplings
.subckt rotep_core VDDA VSSA INP INN OUTP OUTN
X0 fa INP cs cs sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.58 as=8.7 ps=60.29 w=60 l=0.5
X1 cs INP fa cs sky130_fd_pr__pfet_01v8_lvt ad=8.7 pd=60.29 as=1.5k ps=60.29 w=60 l=0.5
X2 fb INN cs cs sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.58 as=8.7 ps=60.29 w=60 l=0.5
X3 rsa wsa VSSA sky130_fd_pr__res_high_po w=1 l=5.82
Cw0 fa fb 2e-15
Cw1 fa OUTN 0.5f
Cw2 fa VSSA 3e-15
.ends rotep_core
