* rotep_cmfb: resistive common-mode sensing through lvt followers

.subckt rotep_cmfb VDDA VSSA OUTP OUTN PDX PDB VBP VBN VCMFB

* reference at 0.47 VDDA
* switch at 0.5 um, because at 0.15 um it leaked 0.15 uA into the divider at ff and 125 C
xwd wd PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd1 wd vref VSSA sky130_fd_pr__res_high_po w=0.35 l=640
xrd2 vref VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=567

* followers, body tied to source in an isolated p-well, 1.5 uA each
xfp VDDA OUTP sp sp sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfn VDDA OUTN sn sn sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfr VDDA vref sr sr sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xip sp VBN wip VSSA sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
xin sn VBN win VSSA sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
xir sr VBN wir VSSA sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
xwip wip PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin win PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwir wir PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense resistors, 200 kOhm each
xrsp sp cms VSSA sky130_fd_pr__res_high_po w=0.35 l=200
xrsn sn cms VSSA sky130_fd_pr__res_high_po w=0.35 l=200

* error amplifier, 2.25 uA tail
xwe we PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xte es VBP we VDDA sky130_fd_pr__pfet_01v8_lvt w=4.5 l=2 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
xea da cms es es sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xeb db sr es es sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xla da da VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb db db VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-size replica of a core PMOS source, fixed part plus the amplifier's share
xmo VCMFB da VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfx VCMFB VBN wfx VSSA sky130_fd_pr__nfet_01v8 w=12.5 l=2 nf=1 ad=3.63 as=3.63 pd=25.58 ps=25.58
xwfx wfx PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwr wr PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrr wr rr VSSA sky130_fd_pr__res_high_po w=1 l=75.7
xmr VCMFB VCMFB rr VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpu VCMFB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode loop compensation, 2 pF a side
xcp OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcn OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* power-down levels: outputs and sense node high, where the core's leakage takes them anyway,
* reference follower and amplifier tail low, so that no follower or amplifier device conducts
xhp OUTP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhn OUTN PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs cms PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr sr PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xle es PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates
cwv VCMFB VSSA 30f
cwc cms VSSA 20f

.ends
