ROTEP front-end saturation margins with the integrator forced to +-0.25 V a side and its common mode 50 mV off either way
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
xcore vdda 0 inp vcmi outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb rotep_core
* The CMFB senses the outputs through two equal offsets, which move the common mode that it
* holds by the same amount, as an offset of its own would on a die.
voffp sensep outp dc 0
voffn sensen outn dc 0
xcmfb vdda 0 sensep sensen pdx pdb vbp vbn vcmfb rotep_cmfb
xint vdda 0 outp outn rst rstb rotep_integrator

* differential swing forced across the integrator, common mode left to the CMFB
vswing outp outn 0.5

.control
* every device that must stay saturated; switches, clamps and the start-up are left out
* xm1b and xm2b share every net with xm1a and xm2a, and the drawn core has them as one device a side
set devices = ( m.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt m.xcore.xm1a.msky130_fd_pr__pfet_01v8_lvt m.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.xcore.xmsa.msky130_fd_pr__nfet_01v8 m.xcore.xmsb.msky130_fd_pr__nfet_01v8 m.xcore.xmna.msky130_fd_pr__nfet_01v8 m.xcore.xmnb.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xcore.xmpa.msky130_fd_pr__pfet_01v8_lvt m.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt m.xcore.xmqa.msky130_fd_pr__pfet_01v8_lvt m.xcore.xmqb.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.xcore.xvfn.msky130_fd_pr__nfet_01v8_lvt m.xcore.xvsn.msky130_fd_pr__nfet_01v8 m.xcore.xvfp.msky130_fd_pr__pfet_01v8_lvt m.xcore.xvsp.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.xcore.xbtna.msky130_fd_pr__pfet_01v8_lvt m.xcore.xbina.msky130_fd_pr__pfet_01v8_lvt m.xcore.xbrna.msky130_fd_pr__pfet_01v8_lvt m.xcore.xbdna.msky130_fd_pr__nfet_01v8_lvt m.xcore.xbmna.msky130_fd_pr__nfet_01v8_lvt m.xcore.xbona.msky130_fd_pr__nfet_01v8_lvt m.xcore.xblna.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.xcore.xbtnb.msky130_fd_pr__pfet_01v8_lvt m.xcore.xbinb.msky130_fd_pr__pfet_01v8_lvt m.xcore.xbrnb.msky130_fd_pr__pfet_01v8_lvt m.xcore.xbdnb.msky130_fd_pr__nfet_01v8_lvt m.xcore.xbmnb.msky130_fd_pr__nfet_01v8_lvt m.xcore.xbonb.msky130_fd_pr__nfet_01v8_lvt m.xcore.xblnb.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.xcore.xbtpa.msky130_fd_pr__nfet_01v8 m.xcore.xbipa.msky130_fd_pr__nfet_01v8 m.xcore.xbrpa.msky130_fd_pr__nfet_01v8 m.xcore.xbdpa.msky130_fd_pr__pfet_01v8_lvt m.xcore.xbmpa.msky130_fd_pr__pfet_01v8_lvt m.xcore.xbopa.msky130_fd_pr__pfet_01v8_lvt m.xcore.xblpa.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xcore.xbtpb.msky130_fd_pr__nfet_01v8 m.xcore.xbipb.msky130_fd_pr__nfet_01v8 m.xcore.xbrpb.msky130_fd_pr__nfet_01v8 m.xcore.xbdpb.msky130_fd_pr__pfet_01v8_lvt m.xcore.xbmpb.msky130_fd_pr__pfet_01v8_lvt m.xcore.xbopb.msky130_fd_pr__pfet_01v8_lvt m.xcore.xblpb.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xcmfb.xfp.msky130_fd_pr__nfet_01v8_lvt m.xcmfb.xfn.msky130_fd_pr__nfet_01v8_lvt m.xcmfb.xfr.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.xcmfb.xip.msky130_fd_pr__nfet_01v8 m.xcmfb.xin.msky130_fd_pr__nfet_01v8 m.xcmfb.xir.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xcmfb.xte.msky130_fd_pr__pfet_01v8_lvt m.xcmfb.xea.msky130_fd_pr__pfet_01v8_lvt m.xcmfb.xeb.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.xcmfb.xla.msky130_fd_pr__nfet_01v8_lvt m.xcmfb.xlb.msky130_fd_pr__nfet_01v8_lvt m.xcmfb.xmo.msky130_fd_pr__nfet_01v8_lvt m.xcmfb.xfx.msky130_fd_pr__nfet_01v8 m.xcmfb.xmr.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt m.xbias.xmnk.msky130_fd_pr__nfet_01v8 m.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt m.xbias.xmn1.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt m.xbias.xmns.msky130_fd_pr__nfet_01v8 m.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt m.xbias.xmnd.msky130_fd_pr__nfet_01v8 )

* the common mode where the CMFB holds it, then 50 mV below and above 0.47 VDDA
set worst = 10000
foreach shift 0 -0.05 0.05
  foreach swing 0.5 -0.5
    alter vswing dc = $swing
    alter voffp dc = 0
    alter voffn dc = 0
    op
    if $shift ne 0
      * the loop gain holds the common mode within microvolts of the shifted target after two steps
      set offset = 0
      repeat 2
        let next = $offset + (v(outp) + v(outn)) / 2 - 0.47 * v(vdda) - ($shift)
        set offset = "$&next"
        alter voffp dc = $offset
        alter voffn dc = $offset
        op
      end
    end
    let common = (v(outp) + v(outn)) / 2
    echo "shift $shift V, swing $swing V: common mode $&common V"
    foreach device $devices
      let margin = (abs(@{$device}[vds]) - abs(@{$device}[vdsat])) / 1e-3
      echo "shift $shift V, swing $swing V: $device margin $&margin mV"
      if margin < $worst
        set worst = "$&margin"
      end
    end
  end
end
echo "min_sat_margin_mv = $worst"
.endc
.end
