* rotep_integrator: 40 pF differential and its reset switch

.subckt rotep_integrator VDDA VSSA OUTP OUTN RST RSTB

* two 20 pF halves, bottom plates on opposite sides
xca OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=10
xcb OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=10

* reset transmission gate, long channel against off leakage
xrn OUTP RST OUTN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp OUTP RSTB OUTN VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
