* rotep_core: folded gm stage with CH1, CH2 and regulated-cascode boosters
* branch a is the INP side, its NMOS and PMOS cascodes drive OUTN
* stack at tt: sink 0.12 V over its resistor, fold node 0.27 V (vrn), output common
* mode 0.85 V, PMOS source node 1.44 V (vrp), 0.10 V over the PMOS source resistor
* each NMOS cascode carries 30 uA (68 uA sink less 38 uA of the pair's half)

.subckt rotep_core VDDA VSSA INP INN OUTP OUTN C1 C1B C2 C2B PDX PDB VBP VBN VBNS VCMFB

* tail, 18x the bias branch (72 uA), so gm stays above 500 uS at ss_cold
* switch at 0.25 um, because the fold clamps hold the pair's drains low in power-down
xswt nt PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* Tail gate through 0.3 us of RC. With VBP straight on the gate, the tail came on ahead of the
* folding sinks at enable, lifted cs to VDDA, and the sinks then pulled it down by 1.5 V in 100 ns,
* which dragged INP and VCMI 0.4 V below ground through the pair's gate capacitance.
* 164 kOhm, drawn as eight straight 19.655 um segments
xrtail1 VBP jt1 VSSA sky130_fd_pr__res_high_po w=0.35 l=19.655
xrtail2 jt1 jt2 VSSA sky130_fd_pr__res_high_po w=0.35 l=19.655
xrtail3 jt2 jt3 VSSA sky130_fd_pr__res_high_po w=0.35 l=19.655
xrtail4 jt3 jt4 VSSA sky130_fd_pr__res_high_po w=0.35 l=19.655
xrtail5 jt4 jt5 VSSA sky130_fd_pr__res_high_po w=0.35 l=19.655
xrtail6 jt5 jt6 VSSA sky130_fd_pr__res_high_po w=0.35 l=19.655
xrtail7 jt6 jt7 VSSA sky130_fd_pr__res_high_po w=0.35 l=19.655
xrtail8 jt7 vbpt VSSA sky130_fd_pr__res_high_po w=0.35 l=19.655
xctail vbpt VDDA sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xmt cs vbpt nt VDDA sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58

* input pair, ABBA halves in their own n-well on cs
* 2 x 240/0.5 a side: gm 650 uS a side at tt, 526 uS at ss_cold
xm1a fa INP cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm2a fb INN cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm2b fb INN cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm1b fa INP cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* folding sinks, 4.1x the bias replica (68 uA over 1.8 kOhm, 0.12 V), wide for 50 mV of margin at
* ss_hot with the fold node low enough for the cascodes, large area against flicker
xmsa fa VBNS rsa VSSA sky130_fd_pr__nfet_01v8 w=528 l=2 nf=1 ad=153.12 as=153.12 pd=1056.58 ps=1056.58
* each sink resistor is two 9.93 um segments at w=4, interdigitated ABBA with the other side's
xrsa1 rsa jsa1 VSSA sky130_fd_pr__res_high_po w=4 l=9.93
xrsa2 jsa1 wsa VSSA sky130_fd_pr__res_high_po w=4 l=9.93
xwsa wsa PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
xmsb fb VBNS rsb VSSA sky130_fd_pr__nfet_01v8 w=528 l=2 nf=1 ad=153.12 as=153.12 pd=1056.58 ps=1056.58
xrsb1 rsb jsb1 VSSA sky130_fd_pr__res_high_po w=4 l=9.93
xrsb2 jsb1 wsb VSSA sky130_fd_pr__res_high_po w=4 l=9.93
xwsb wsb PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58

* 0.4 uA into each fold node
xiwa iwa PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xifa fa VBP iwa VDDA sky130_fd_pr__pfet_01v8_lvt w=0.53 l=2 nf=1 ad=0.15 as=0.15 pd=1.64 ps=1.64
xiwb iwb PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xifb fb VBP iwb VDDA sky130_fd_pr__pfet_01v8_lvt w=0.53 l=2 nf=1 ad=0.15 as=0.15 pd=1.64 ps=1.64

* CH1, C1 high is straight
xk1a fa C1 sa VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1b fb C1 sb VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1c fa C1B sb VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1d fb C1B sa VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes at 30 uA. The lag beyond the input pole goes as 1/gm_c twice over: through the
* fold node's impedance 1/(gm_c (1 + A)) against the pair's gds, and through the cascode's gate
* capacitance over gm_c. 130/0.25 keeps VDSAT near 65 mV, and a wider or longer device lags more.
xmna OUTN ga sa VSSA sky130_fd_pr__nfet_01v8 w=130 l=0.25 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
xmnb OUTP gb sb VSSA sky130_fd_pr__nfet_01v8 w=130 l=0.25 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58

* PMOS sources, 30 uA over 3.3 kOhm (0.1 V), gates from the CMFB
* 120/1 rather than 2 um long, since at 22 uA a 50/2 device sat 35 mV short of saturation at ss_hot
xwpa wpa PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two 9.04 um segments at w=2, ABBA with side b
xrpa1 wpa jpa1 VSSA sky130_fd_pr__res_high_po w=2 l=9.04
xrpa2 jpa1 rpa VSSA sky130_fd_pr__res_high_po w=2 l=9.04
xmpa pa VCMFB rpa VDDA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xwpb wpb PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpb1 wpb jpb1 VSSA sky130_fd_pr__res_high_po w=2 l=9.04
xrpb2 jpb1 rpb VSSA sky130_fd_pr__res_high_po w=2 l=9.04
xmpb pb VCMFB rpb VDDA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* CH2, C2 high is straight
xk2a pa C2B ta VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2b pb C2B tb VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2c pa C2 tb VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2d pb C2 ta VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascodes, each in its own n-well on its source to keep the gate off the rail at ss
* 240 um, so that VDSAT stays under 90 mV at 30 uA
xmqa OUTN ha ta ta sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmqb OUTP hb tb tb sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* fold node reference, VBNS less an lvt VGS, which tracks the sink's resistor drop and
* VDSAT at every corner (0.2 uA); 2.7 um splits the margin between sink and cascode at ss_hot
xvfn VDDA VBNS vrn VSSA sky130_fd_pr__nfet_01v8_lvt w=2.7 l=1 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xvsn vrn VBN vwn VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvwn vwn PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS source node reference, VBP plus an lvt VSG, 0.5 uA
* VCMFB would track the source better, but it ties both boosters into the common-mode loop
xvwp vwp PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvsp vrp VBP vwp VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvfp VSSA VBP vrp vrp sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS boosters, PMOS pair against vrn (18 uA) and a common-source second stage (8 uA)
* The pair runs 18 uA for loop gain at f_drive, where the folding node's quadrature swing times
* the input pair's gds sets the front end's lag. At 24 uA the loop crossed over at 20 MHz and kept
* only 19 deg of margin on the drawn core, whose wiring adds about 0.12 pF to every booster node.
* The second stage runs 8 uA to keep its pole above the 11 to 17 MHz crossover, with 25 kOhm
* (two 11.58 um segments) in series with each 21 um Miller cap.
* mirror at 27/6, whose VGS must stay low enough to keep the pair saturated at fs and 125 C
xbuna una PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbtna tna VBP una VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xbina dna fa tna VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xbrna ena vrn tna VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xbdna dna dna VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=27 l=6 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
xbmna ena dna VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=27 l=6 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
xbona ga ega VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xblna ga VBP wlna VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwlna wlna PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcna ga zna sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xbzna1 zna jzna1 VSSA sky130_fd_pr__res_high_po w=0.35 l=11.58
xbzna2 jzna1 ega VSSA sky130_fd_pr__res_high_po w=0.35 l=11.58
xbunb unb PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbtnb tnb VBP unb VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xbinb dnb fb tnb VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xbrnb enb vrn tnb VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xbdnb dnb dnb VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=27 l=6 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
xbmnb enb dnb VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=27 l=6 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
xbonb gb egb VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xblnb gb VBP wlnb VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwlnb wlnb PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcnb gb znb sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xbznb1 znb jznb1 VSSA sky130_fd_pr__res_high_po w=0.35 l=11.58
xbznb2 jznb1 egb VSSA sky130_fd_pr__res_high_po w=0.35 l=11.58

* CH1 between each booster's first stage and the second stages. The first stage stays with its
* fold node, so its noise is chopped; each second stage and its Miller cap stay with their cascode,
* so no cap swings between the two cascode gates at an edge. Their difference follows the
* integrator's voltage, and the fold node's conductance would carry a charge in proportion to it
* while a booster settled, a leak of the integrator. Only the first stage's small output node moves.
* nfets, since the second stages' gates sit 0.4 to 0.6 V above VSSA
xsna ena C1 ega VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnc ena C1B egb VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnb enb C1 egb VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnd enb C1B ega VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS boosters, NMOS pair against vrp (0.5 uA) and a common-source second stage (1 uA)
* standard-Vt pair, so its source sits low enough under the lvt mirror at sf and -40 C
xbupa upa PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbtpa tpa VBN upa VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xbipa dpa pa tpa VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrpa epa vrp tpa VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbdpa dpa dpa VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbmpa epa dpa VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbopa ha eha VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xblpa ha VBN wlpa VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwlpa wlpa PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcpa ha zpa sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbzpa1 zpa jzpa1 VSSA sky130_fd_pr__res_high_po w=0.35 l=14.275
xbzpa2 jzpa1 jzpa2 VSSA sky130_fd_pr__res_high_po w=0.35 l=14.275
xbzpa3 jzpa2 jzpa3 VSSA sky130_fd_pr__res_high_po w=0.35 l=14.275
xbzpa4 jzpa3 eha VSSA sky130_fd_pr__res_high_po w=0.35 l=14.275
xbupb upb PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbtpb tpb VBN upb VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xbipb dpb pb tpb VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrpb epb vrp tpb VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbdpb dpb dpb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbmpb epb dpb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbopb hb ehb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xblpb hb VBN wlpb VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwlpb wlpb PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcpb hb zpb sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbzpb1 zpb jzpb1 VSSA sky130_fd_pr__res_high_po w=0.35 l=14.275
xbzpb2 jzpb1 jzpb2 VSSA sky130_fd_pr__res_high_po w=0.35 l=14.275
xbzpb3 jzpb2 jzpb3 VSSA sky130_fd_pr__res_high_po w=0.35 l=14.275
xbzpb4 jzpb3 ehb VSSA sky130_fd_pr__res_high_po w=0.35 l=14.275

* CH2 between each booster's first stage and the second stages, for the same reason as CH1's
* pfets, since the second stages' gates sit 0.4 to 0.6 V below VDDA
xspa epa C2B eha VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspc epa C2 ehb VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb epb C2B ehb VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspd epb C2 eha VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps, every gate node of the core to its off rail
xofa fa PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xofb fb PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoga ga PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xogb gb PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoega ega PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoegb egb PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xovn vrn PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The common source and its well go low too. Left to charge to VDDA, they fell by a volt
* within 50 ns of enable and dragged INP, INN and VCMI 0.4 V below ground through the pair.
xocs cs PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vrp goes low, because at VDDA the lvt follower below it would leak 0.56 uA at ff_hot
xovp vrp PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pmos clamps at 0.5 um, since at 0.15 um each would leak about 90 nA into its node at ff_hot
xopa pa PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xopb pb PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoeha eha PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoehb ehb PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoha ha PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xohb hb PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42


.ends
