* buffers from the controller's logic outputs to the analog blocks
.subckt rotep_drivers VDDA VSSA PD CHP CH2P INTRST CMPCLK TSEL TSQ PDX PDB C1 C1B C2 C2B RST RSTB CK TS TSB SQ
+ SQB

* chopper phases, sized for 0.1 pF of switch gates and route on each output
xc1 VDDA VSSA CHP C1 C1B rotep_drivers_pair
xc2 VDDA VSSA CH2P C2 C2B rotep_drivers_pair

* power-down, about 0.25 pF of switch gates on each of PDX and PDB
xpd1 VDDA VSSA PD pdn rotep_drivers_inv wn=0.42 wp=1
xpd2 VDDA VSSA pdn PDX rotep_drivers_inv wn=1.5 wp=4
xpd3 VDDA VSSA PDX PDB rotep_drivers_inv wn=1.5 wp=4

* integrator reset, about 50 fF
xrst1 VDDA VSSA INTRST rstn rotep_drivers_inv wn=0.42 wp=1
xrst2 VDDA VSSA rstn RST rotep_drivers_inv wn=0.84 wp=2
xrst3 VDDA VSSA RST RSTB rotep_drivers_inv wn=0.84 wp=2

* test mode is forced off in power-down, so that the divider draws nothing
xtselinv VDDA VSSA TSEL tselb rotep_drivers_inv wn=0.42 wp=1
xtsgate VDDA VSSA PD tselb testmode rotep_drivers_nor wn=0.42 wp=2
xts1 VDDA VSSA testmode TSB rotep_drivers_inv wn=0.84 wp=2
xts2 VDDA VSSA TSB TS rotep_drivers_inv wn=0.42 wp=1

* test square wave, small loads
xsq1 VDDA VSSA TSQ SQB rotep_drivers_inv wn=0.84 wp=2
xsq2 VDDA VSSA SQB SQ rotep_drivers_inv wn=0.42 wp=1

* comparator strobe
xck1 VDDA VSSA CMPCLK ckb rotep_drivers_inv wn=0.42 wp=1
xck2 VDDA VSSA ckb CK rotep_drivers_inv wn=0.84 wp=2

* route to the other blocks (estimates)
cwirec1 C1 VSSA 10f
cwirec1b C1B VSSA 10f
cwirec2 C2 VSSA 10f
cwirec2b C2B VSSA 10f
cwirepdx PDX VSSA 10f
cwirepdb PDB VSSA 10f
cwirerst RST VSSA 5f
cwirerstb RSTB VSSA 5f
cwireck CK VSSA 5f
cwirets TS VSSA 5f
cwiretsb TSB VSSA 5f
cwiresq SQ VSSA 3f
cwiresqb SQB VSSA 3f
.ends rotep_drivers

* The input inverter is the only load on the controller's port cell. Behind it, one path of three
* inverters gives the true output and one of a transmission gate and two inverters the complement,
* with cross-coupled ties after the first and second stages pulling the edges together. The ties
* hold their nodes against the transmission gate, so the stage that drives the gate must be at
* least twice the first tie: with the gate on IN, a clkdlybuf4s15_1 port cell could not switch it.
* Sizes swept over the four corners for the least skew from a 1 ns source and from the port cell.
.subckt rotep_drivers_pair VDDA VSSA IN TRUE COMPLEMENT params: wn0=3 wp0=7.5 wn1=0.75 wp1=1.875
+ wn2=1.5 wp2=3.75 wn3=6 wp3=15
xin VDDA VSSA IN inb rotep_drivers_inv wn={wn0} wp={wp0}
xodd1 VDDA VSSA inb odd1 rotep_drivers_inv wn={wn1} wp={wp1}
xodd2 VDDA VSSA odd1 odd2 rotep_drivers_inv wn={wn2} wp={wp2}
xodd3 VDDA VSSA odd2 TRUE rotep_drivers_inv wn={wn3} wp={wp3}
xeven1 VDDA VSSA inb even1 rotep_drivers_pass wn={1.25*wn1} wp={1.25*wp1}
xeven2 VDDA VSSA even1 even2 rotep_drivers_inv wn={wn2} wp={wp2}
xeven3 VDDA VSSA even2 COMPLEMENT rotep_drivers_inv wn={wn3} wp={wp3}
xtie1 VDDA VSSA even1 odd1 rotep_drivers_inv wn={wn1} wp={wp1}
xtie1b VDDA VSSA odd1 even1 rotep_drivers_inv wn={wn1} wp={wp1}
xtie2 VDDA VSSA even2 odd2 rotep_drivers_inv wn={1.5*wn1} wp={1.5*wp1}
xtie2b VDDA VSSA odd2 even2 rotep_drivers_inv wn={1.5*wn1} wp={1.5*wp1}
.ends rotep_drivers_pair

* pmos at 0.25 um, because at 0.15 um it leaks 0.2 uA/um at ff and 125 C
.subckt rotep_drivers_inv VDDA VSSA A Y params: wn=0.42 wp=1
mn Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
mp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rotep_drivers_inv

.subckt rotep_drivers_pass VDDA VSSA A Y params: wn=0.42 wp=1
mn Y VDDA A VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
mp Y VSSA A VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rotep_drivers_pass

.subckt rotep_drivers_nor VDDA VSSA A B Y params: wn=0.42 wp=2
mna Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
mnb Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
mpa stack A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
mpb Y B stack VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rotep_drivers_nor
