ROTEP common-mode and booster loop gains, CH1 and CH2 held straight
.include ../spice/rotep_bias.spice
.include ../spice/rotep_core.spice
.include ../spice/rotep_cmfb.spice
.include ../spice/rotep_integrator.spice

vdd vdda 0 {vdd}
vpdx pdx 0 0
vpdb pdb 0 {vdd}
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 {vdd}
vc2b c2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
rs vcmi inp 15k

xbias vdda 0 pdx pdb vcmi vbp vbn vbns rotep_bias
xcore vdda 0 inp vcmi outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb_core rotep_core
xcmfb vdda 0 outp outn pdx pdb vbp vbn vcmfb rotep_cmfb
xint vdda 0 outp outn rst rstb rotep_integrator
cinp outp 0 0.1p
cinn outn 0 0.1p

* The integrator is open loop here, so a differential junction leakage of the drawn core at 125 C
* took one output to a rail and left a booster without gain. A noiseless 1 TH inductor holds the
* outputs together for the operating point and is open at every frequency of the sweep.
lhold outp outn 1e12

* loop-breaking probe between the CMFB output and the core
vprobe_cm vcmfb vcmfb_core dc 0 ac 0
iprobe_cm 0 vcmfb dc 0 ac 0

.control
* phase margin from two AC runs of a series-voltage and shunt-current probe
* (Middlebrook double injection): T = (Tv Ti - 1) / (Tv + Ti + 2)
op
alter vprobe_cm acmag=1
ac dec 20 10 1g
alter vprobe_cm acmag=0
alter iprobe_cm acmag=1
ac dec 20 10 1g
let cmfb_pm = -180
let tv = -ac1.vcmfb / ac1.vcmfb_core
let ti = -(vprobe_cm#branch - 1) / vprobe_cm#branch
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac cmfb_fu when tdb=0 fall=1
meas ac cmfb_phase find tph when tdb=0 fall=1
while cmfb_phase > 0
  let cmfb_phase = cmfb_phase - 360
end
while cmfb_phase <= -360
  let cmfb_phase = cmfb_phase + 360
end
let cmfb_dc = tdb[0]
let cmfb_sign = real(t[0])
print cmfb_dc cmfb_sign
if cmfb_sign > 0
  let cmfb_pm = 180 + cmfb_phase
end
echo "cmfb_pm_deg = $&cmfb_pm"

shell PYTHONPATH=$ROOT python3 -m rotep.probe run.sp loops_booster.sp rotep_core fa fb pa pb
source loops_booster.sp
op
set worst = 1000
foreach net fa fb pa pb
  alter v.xcore.vprobe_$net acmag=1
  ac dec 20 10 1g
  set first = $curplot
  alter v.xcore.vprobe_$net acmag=0
  alter i.xcore.iprobe_$net acmag=1
  ac dec 20 10 1g
  alter i.xcore.iprobe_$net acmag=0
  let booster_pm = -180
  let tv = -{$first}.xcore.$net / {$first}.xcore.{$net}_probe
  let ti = -(v.xcore.vprobe_{$net}#branch - 1) / v.xcore.vprobe_{$net}#branch
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac booster_fu when tdb=0 fall=1
  meas ac booster_phase find tph when tdb=0 fall=1
  * cph can unwrap a fast phase drop upwards between two points of the sweep, which read a loop
  * with 20 deg of margin as 380, so the phase at crossover is taken back into (-360, 0]
  while booster_phase > 0
    let booster_phase = booster_phase - 360
  end
  while booster_phase <= -360
    let booster_phase = booster_phase + 360
  end
  meas ac booster_1k find tdb at=1e3
  meas ac booster_100k find tdb at=1e5
  if real(t[0]) > 0
    let booster_pm = 180 + booster_phase
  end
  echo "booster $net: gain $&booster_1k dB at 1 kHz, $&booster_100k dB at 100 kHz, crossover $&booster_fu Hz, margin $&booster_pm deg"
  if booster_pm < $worst
    set worst = "$&booster_pm"
  end
end
echo "booster_pm_deg = $worst"
.endc
.end
