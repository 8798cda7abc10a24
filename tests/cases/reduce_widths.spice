* two fingers of one width and one narrower on the same nets, and two dummies, one without its shared diffusion
.subckt rotep_core VDDA VSSA INP INN OUTP OUTN
X0 fa VBNS rsa VSSA sky130_fd_pr__nfet_01v8 ad=6.38 pd=44.29 as=12.76 ps=88.58 w=44 l=2
X1 rsa VBNS fa VSSA sky130_fd_pr__nfet_01v8 ad=6.38 pd=44.29 as=6.38 ps=44.29 w=44 l=2
X2 fa VBNS rsa VSSA sky130_fd_pr__nfet_01v8 ad=3.19 pd=22.29 as=3.19 ps=22.29 w=22 l=2
X3 rsa rsa rsa VSSA sky130_fd_pr__nfet_01v8 ad=12.76 pd=88.58 as=6.38 ps=44.29 w=44 l=2
X4 rsa rsa rsa VSSA sky130_fd_pr__nfet_01v8 ad=6.38 pd=44.29 as=0 ps=0 w=44 l=2
Cw0 fa VSSA 10f
.ends rotep_core
