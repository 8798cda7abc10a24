* rotep_bias: constant-gm reference, start-up, power-down, VCMI

.subckt rotep_bias VDDA VSSA PDX PDB VCMI VBP VBN VBNS

* constant-gm loop, 4 uA a branch at tt
xswa na PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa VBP VBP na VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnk VBP VBN nk VSSA sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrk nk VSSA VSSA sky130_fd_pr__res_high_po w=1 l=40
xswb nb PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb VBN VBP nb VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding-sink replica at 16 uA, 1/4.1 of a core sink. Its feed is 4x the reference branch, because
* the mismatch of an 8/2 feed, times the 11:1 ratio of the first core, moved the cascode current by 1 uA
xswc nc PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc VBNS VBP nc VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmns VBNS VBNS ns VSSA sky130_fd_pr__nfet_01v8 w=128 l=2 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
xrs ns nsw VSSA sky130_fd_pr__res_high_po w=4 l=91.1
xsws nsw PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input common mode, 3 uA into a diode
xswd nd PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd VCMI VBP nd VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnd VCMI VCMI VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
xst1 st PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst2 st VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xst3 VBP st VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* clamp at 0.5 um, so that it leaks nothing into VBP at ff and 125 C while enabled
xpd1 VBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 VBN PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 VBNS PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 VCMI PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 st PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cw1 VBP VSSA 50f
cw2 VBN VSSA 50f
cw3 VBNS VSSA 50f

.ends
