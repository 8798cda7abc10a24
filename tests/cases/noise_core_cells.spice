* a cut-down extracted core for the noise split
.subckt rotep_core VDDA VSSA INP INN OUTP OUTN C1 C1B C2 C2B PDX PDB VBP VBN VBNS VCMFB
X0 sa C1 fa VSSA sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 fa INP cs cs sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.58 as=17.4 ps=120.58 w=60 l=0.5
X2 rsa wsa VSSA sky130_fd_pr__res_high_po_0p35 l=15
X3 ga zna sky130_fd_pr__cap_mim_m3_1 w=21 l=21
X5 ga ega VSSA VSSA sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=2
X6 dna fa tna VDDA sky130_fd_pr__pfet_01v8_lvt ad=5.22 pd=36.58 as=5.22 ps=36.58 w=18 l=1
X4 OUTN ha ta ta sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.58 as=17.4 ps=120.58 w=60 l=0.5
Cw0 fa fb 1e-15
.ends rotep_core
