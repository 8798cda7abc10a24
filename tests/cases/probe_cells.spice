* cells of the probe case
.subckt amp VDDA VSSA IN OUT
xm1 out in VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 out bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1
xm3 bias bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1
xr1 bias VSSA VSSA sky130_fd_pr__res_high_po w=1 l=10
.ends
.subckt other A B
xm1 a in b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
