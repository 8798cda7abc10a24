drivers block: delay and true-complement skew of every pair
.include "spice/rotep_drivers.spice"

.options method=gear

vsupply vdda 0 {vdd}

* controller outputs: 1 ns edges through 100 ohm
vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 8u 0 8.001u {vdd})
vtsel tsel_s 0 pwl(0 0 0.5u 0 0.501u {vdd})
vchp chp_s 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0)
vch2p ch2p_s 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0)
vintrst intrst_s 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0)
vcmpclk cmpclk_s 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0)
vtsq tsq_s 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0)
rpd pd_s pd 100
rtsel tsel_s tsel 100
rchp chp_s chp 100
rch2p ch2p_s ch2p 100
rintrst intrst_s intrst 100
rcmpclk cmpclk_s cmpclk 100
rtsq tsq_s tsq 100

xdut vdda 0 pd chp ch2p intrst cmpclk tsel tsq pdx pdb c1 c1b c2 c2b rst rstb ck ts tsb sq sqb rotep_drivers

* loads of the next stages
cc1 c1 0 100f
cc1b c1b 0 100f
cc2 c2 0 100f
cc2b c2b 0 100f
cpdx pdx 0 250f
cpdb pdb 0 250f
crst rst 0 50f
crstb rstb 0 50f
cts ts 0 30f
ctsb tsb 0 30f
csq sq 0 10f
csqb sqb 0 10f
cck ck 0 10f

.tran 10p 9u 0 10n

* test mode must stay off while power-down is asserted
.meas tran ts_in_powerdown_v find v(ts) at=0.9u

* chopper phases
.meas tran c1_rise when v(c1)={vdd/2} rise=1
.meas tran c1b_fall when v(c1b)={vdd/2} fall=1
.meas tran c1_fall when v(c1)={vdd/2} fall=1
.meas tran c1b_rise when v(c1b)={vdd/2} rise=1
.meas tran c2_rise when v(c2)={vdd/2} rise=1
.meas tran c2b_fall when v(c2b)={vdd/2} fall=1
.meas tran c2_fall when v(c2)={vdd/2} fall=1
.meas tran c2b_rise when v(c2b)={vdd/2} rise=1
.meas tran chp_rise when v(chp)={vdd/2} rise=1
.meas tran chp_fall when v(chp)={vdd/2} fall=1
.meas tran c1_skew_ps param='max(abs(c1_rise - c1b_fall), abs(c1_fall - c1b_rise)) * 1e12'
.meas tran c2_skew_ps param='max(abs(c2_rise - c2b_fall), abs(c2_fall - c2b_rise)) * 1e12'
.meas tran c1_delay_ns param='max(max(c1_rise, c1b_fall) - chp_rise, max(c1_fall, c1b_rise) - chp_fall) * 1e9'
.meas tran c2_delay_ns param='max(max(c2_rise, c2b_fall) - chp_rise, max(c2_fall, c2b_rise) - chp_fall) * 1e9'
.meas tran c1_edge_ns param='(c1_rise + c1_fall + c1b_fall + c1b_rise - 2 * (chp_rise + chp_fall)) / 4 * 1e9'

* power-down, reset, test select and test square wave: delay only, since their edges need not match
.meas tran pdx_fall when v(pdx)={vdd/2} fall=1
.meas tran pdb_rise when v(pdb)={vdd/2} rise=1
.meas tran pdx_rise when v(pdx)={vdd/2} rise=1
.meas tran pdb_fall when v(pdb)={vdd/2} fall=1
.meas tran pd_fall when v(pd)={vdd/2} fall=1
.meas tran pd_rise when v(pd)={vdd/2} rise=1
.meas tran pd_delay_ns param='max(max(pdx_fall, pdb_rise) - pd_fall, max(pdx_rise, pdb_fall) - pd_rise) * 1e9'
.meas tran rst_rise when v(rst)={vdd/2} rise=1
.meas tran rstb_fall when v(rstb)={vdd/2} fall=1
.meas tran rst_fall when v(rst)={vdd/2} fall=1
.meas tran rstb_rise when v(rstb)={vdd/2} rise=1
.meas tran rst_delay_ns param='max(max(rst_rise, rstb_fall) - chp_rise, max(rst_fall, rstb_rise) - chp_fall) * 1e9'
.meas tran ts_rise when v(ts)={vdd/2} rise=1
.meas tran tsb_fall when v(tsb)={vdd/2} fall=1
.meas tran ts_fall when v(ts)={vdd/2} fall=1
.meas tran tsb_rise when v(tsb)={vdd/2} rise=1
.meas tran sq_rise when v(sq)={vdd/2} rise=1
.meas tran sqb_fall when v(sqb)={vdd/2} fall=1
.meas tran sq_fall when v(sq)={vdd/2} fall=1
.meas tran sqb_rise when v(sqb)={vdd/2} rise=1
.meas tran sq_delay_ns param='max(max(sq_rise, sqb_fall) - chp_rise, max(sq_fall, sqb_rise) - chp_fall) * 1e9'
.meas tran ck_rise when v(ck)={vdd/2} rise=1
.meas tran ck_fall when v(ck)={vdd/2} fall=1
.meas tran ck_delay_ns param='max(ck_rise - chp_rise, ck_fall - chp_fall) * 1e9'

* full swing and no static current
.meas tran c1_low_v find v(c1) at=1.5u
.meas tran c1_high_v find v(c1) at=4.5u
.meas tran isupply avg i(vsupply) from=6u to=7.5u
.meas tran static_current_na param='-isupply * 1e9'
.end
