* etf and test-mode switches with the test divider
.subckt rotep_input VDDA VSSA ETFP ETFN INP INN VCMI TS TSB SQ SQB

* thermopile to the input pair in normal mode; 16/0.15 lvt is about 180 ohm at ss and 125 C
* (1.7 nV/rtHz in series with the 15 kohm source), and the block hangs about 50 fF on that source
xs1 INP TSB ETFP VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* floating return and the other input tied to the common mode through metal
rreturn ETFN VCMI sky130_fd_pr__res_generic_m1 w=1 l=2
rinn INN VCMI sky130_fd_pr__res_generic_m1 w=1 l=2

* test tap to INP, small because it carries no current and loads INP when open
xtest INP TS tapp VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tristate drivers, off outside test mode so that the divider draws nothing
xdrvpen drvpsrc TSB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvpp drvp SQB drvpsrc VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvpn drvp SQB drvpsnk VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrvnen drvpsnk TS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummypen dummysrc TSB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummypp drvd SQ dummysrc VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummypn drvd SQ dummysnk VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummynen dummysnk TS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* divider, 1 Mohm over about 280 ohm: +-250 uV at 1.8 V. The mean of INP sits (vdd/2 - VCMI)/3600
* above VCMI, which CH1 chops away like any input offset. The dummy tap draws the opposite square
* current, so VCMI carries only a constant 0.6 uA in test mode.
xdivp drvp tapp VSSA sky130_fd_pr__res_high_po w=0.35 l=1004
xtapp tapp VCMI VSSA sky130_fd_pr__res_high_po w=2.85 l=1.2
xdivd drvd tapd VSSA sky130_fd_pr__res_high_po w=0.35 l=1004
xtapd tapd VCMI VSSA sky130_fd_pr__res_high_po w=2.85 l=1.2

* wire loads (estimates)
cwireinp INP VSSA 5f
cwiretapp tapp VSSA 2f
.ends rotep_input
