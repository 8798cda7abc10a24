* rotep_core: folded gm stage with CH1, CH2 and regulated-cascode boosters
* branch a is the INP side, its NMOS and PMOS cascodes drive OUTN
* stack at tt: sink 0.2 V over its resistor, fold node 0.46 V (NMOS booster VGS),
* output common mode 0.85 V, PMOS source node 1.25 V (VDDA less the PMOS booster VSG),
* 0.1 V over the PMOS source resistor

.subckt rotep_core VDDA VSSA INP INN OUTP OUTN C1 C1B C2 C2B PDX PDB VBP VBN VBNS VCMFB

* tail, 18x the bias branch (72 uA), so gm stays above 500 uS at ss_cold
xswt nt PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmt cs VBP nt VDDA sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58

* input pair, ABBA halves in their own n-well on cs
* 2 x 240/0.5 a side: gm 650 uS a side at tt, 526 uS at ss_cold
xm1a fa INP cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm2a fb INN cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm2b fb INN cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm1b fa INP cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* folding sinks, 11x the bias replica (44 uA over 4.5 kOhm, 0.2 V), large area against flicker
xmsa fa VBNS rsa VSSA sky130_fd_pr__nfet_01v8 w=176 l=2 nf=1 ad=51.04 as=51.04 pd=352.58 ps=352.58
xrsa rsa wsa VSSA sky130_fd_pr__res_high_po w=1 l=12.81
xwsa wsa PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
xmsb fb VBNS rsb VSSA sky130_fd_pr__nfet_01v8 w=176 l=2 nf=1 ad=51.04 as=51.04 pd=352.58 ps=352.58
xrsb rsb wsb VSSA sky130_fd_pr__res_high_po w=1 l=12.81
xwsb wsb PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58

* CH1, C1 high is straight
xk1a fa C1 sa VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1b fb C1 sb VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1c fa C1B sb VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1d fb C1B sa VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes
xmna OUTN ga sa VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnb OUTP gb sb VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS sources, 8 uA over 12.5 kOhm (0.1 V), gates from the CMFB
xwpa wpa PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpa wpa rpa VSSA sky130_fd_pr__res_high_po w=1 l=37.3
xmpa pa VCMFB rpa VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwpb wpb PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpb wpb rpb VSSA sky130_fd_pr__res_high_po w=1 l=37.3
xmpb pb VCMFB rpb VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CH2, C2 high is straight
xk2a pa C2B ta VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2b pb C2B tb VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2c pa C2 tb VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2d pb C2 ta VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascodes, each in its own n-well on its source to keep the gate off the rail at ss
xmqa OUTN ha ta ta sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmqb OUTP hb tb tb sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS boosters, 1.5 uA, sensing the fold nodes ahead of CH1
xbna ba fa wba VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwba wba PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlna ba VBP lna VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwla lna PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcba ba VSSA sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xoba ba PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbnb bb fb wbb VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwbb wbb PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb bb VBP lnb VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlb lnb PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbb bb VSSA sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xobb bb PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS booster gate switches, chopped with CH1
xgna ba C1B ga VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnc ba C1 gb VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnb bb C1B gb VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnd bb C1 ga VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS boosters, 1.5 uA, sensing the source nodes ahead of CH2
xbpa qa pa wqa VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwqa wqa PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpa qa VBN lpa VSSA sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
xwlpa lpa PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcqa qa VDDA sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xoqa qa PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpb qb pb wqb VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwqb wqb PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb qb VBN lpb VSSA sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
xwlpb lpb PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcqb qb VDDA sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xoqb qb PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS booster gate switches, chopped with CH2
xgpa qa C2 ha VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpc qa C2B hb VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpb qb C2 hb VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpd qb C2B ha VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cwfa fa VSSA 30f
cwfb fb VSSA 30f
cwpa pa VSSA 20f
cwpb pb VSSA 20f
cwon OUTN VSSA 30f
cwop OUTP VSSA 30f
cwin INP VSSA 20f

.ends
