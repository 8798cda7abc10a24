* rotep_cmfb: resistive common-mode sensing through lvt followers

.subckt rotep_cmfb VDDA VSSA OUTP OUTN PDX PDB VBP VBN VCMFB

* reference at 0.47 VDDA
* switch at 0.5 um, because at 0.15 um it leaked 0.15 uA into the divider at ff and 125 C
xwd wd PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd1 wd vref VSSA sky130_fd_pr__res_high_po w=0.35 l=640
xrd2 vref VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=567

* followers, body tied to source in an isolated p-well, 1.5 uA each
* 80 um wide, so that their sinks keep 50 mV of margin at ss_cold with the outputs 0.3 V low
xfp VDDA OUTP sp sp sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xfn VDDA OUTN sn sn sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xfr VDDA vref sr sr sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xip sp VBN wip VSSA sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
xin sn VBN win VSSA sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
xir sr VBN wir VSSA sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
xwip wip PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin win PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwir wir PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense resistors, 200 kOhm each
xrsp sp cms VSSA sky130_fd_pr__res_high_po w=0.35 l=200
xrsn sn cms VSSA sky130_fd_pr__res_high_po w=0.35 l=200

* error amplifier, 6 uA tail
xwe we PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xte es VBP we VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xea da cms es es sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xeb db sr es es sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xla da da VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlb db db VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half-size replica of a core PMOS source, fixed part plus the amplifier's share mirrored 1:3
* Most of the replica's current comes through the amplifier, so 1 uA of needed current moves the
* common mode by about 8 mV. The mirror runs at 4 um length against its mismatch.
xmo VCMFB da VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xfx VCMFB VBN wfx VSSA sky130_fd_pr__nfet_01v8 w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xwfx wfx PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwr wr PDX VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrr wr rr VSSA sky130_fd_pr__res_high_po w=2 l=39.8
xmr VCMFB VCMFB rr VDDA sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xpu VCMFB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode loop compensation, 8 pF a side
xcp OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=4
xcn OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=4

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
