* two fingers of one cascode drawn in opposite orientations, a third on other nets, and three couplings
.subckt rotep_core VDDA VSSA INP INN OUTP OUTN
X0 OUTN ga sa VSSA sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=5.8 ps=40.29 w=40 l=0.5
X1 sa ga OUTN VSSA sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.87 as=3 ps=20 w=40 l=0.5
X2 OUTP gb sb VSSA sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=5.8 ps=40.29 w=40 l=0.5
Cw0 OUTN sa 3f
Cw1 OUTN OUTP 0.4f
Cw2 sa VSSA 20f
.ends rotep_core
