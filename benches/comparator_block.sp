comparator block: decisions on +-1 mV and +-0.3 V at 0.6 and 1.1 V common mode
.include "spice/rotep_comparator.spice"

* a 1 mV decision is lost in the default 1e-3 relative tolerance
.options reltol=1e-5 method=gear

.param period=11.765u strobe=163n first=2u
.param flip1={first + period / 2} flip2={first + 3 * period / 2}
.param s1={first} s2={first + period} s3={first + 2 * period}

* strobe from a driver-like 200 ohm source with 1 ns edges
vck ckdrive 0 pulse(0 {vdd} {first} 1n 1n {strobe - 1n} {period})
rck ckdrive ck 200

* inputs: +d, then -d, then +d, through 10k into the 40 pF integrator
.subckt inputs inp inn params: cm=0.6 diff=1m
vp sp 0 pwl(0 {cm + diff / 2} {flip1} {cm + diff / 2} {flip1 + 100n} {cm - diff / 2}
+ {flip2} {cm - diff / 2} {flip2 + 100n} {cm + diff / 2})
vn sn 0 pwl(0 {cm - diff / 2} {flip1} {cm - diff / 2} {flip1 + 100n} {cm + diff / 2}
+ {flip2} {cm + diff / 2} {flip2 + 100n} {cm - diff / 2})
rp sp inp 10k
rn sn inn 10k
cint inp inn 40p
cpp inp 0 1p
cpn inn 0 1p
.ends

vlow vddlow 0 {vdd}
vhigh vddhigh 0 {vdd}
vbig vddbig 0 {vdd}
xinlow inplow innlow inputs cm=0.6 diff=1m
xinhigh inphigh innhigh inputs cm=1.1 diff=1m
xinlowbig inplowbig innlowbig inputs cm=0.6 diff=0.3
xinhighbig inphighbig innhighbig inputs cm=1.1 diff=0.3
xlow vddlow 0 inplow innlow ck outlow rotep_comparator
xhigh vddhigh 0 inphigh innhigh ck outhigh rotep_comparator
xlowbig vddbig 0 inplowbig innlowbig ck outlowbig rotep_comparator
xhighbig vddbig 0 inphighbig innhighbig ck outhighbig rotep_comparator

* load of the controller's input bridge (estimate)
cloadlow outlow 0 5f
cloadhigh outhigh 0 5f
cloadlowbig outlowbig 0 5f
cloadhighbig outhighbig 0 5f

.tran 1n {first + 3 * period} 0 50n

* held decisions, read just before the next strobe
.meas tran low1 find v(outlow) at={s2 - 100n}
.meas tran low2 find v(outlow) at={s3 - 100n}
.meas tran low3 find v(outlow) at={s3 + period - 100n}
.meas tran high1 find v(outhigh) at={s2 - 100n}
.meas tran high2 find v(outhigh) at={s3 - 100n}
.meas tran high3 find v(outhigh) at={s3 + period - 100n}
.meas tran lowbig1 find v(outlowbig) at={s2 - 100n}
.meas tran lowbig2 find v(outlowbig) at={s3 - 100n}
.meas tran lowbig3 find v(outlowbig) at={s3 + period - 100n}
.meas tran highbig1 find v(outhighbig) at={s2 - 100n}
.meas tran highbig2 find v(outhighbig) at={s3 - 100n}
.meas tran highbig3 find v(outhighbig) at={s3 + period - 100n}
.meas tran wrong_decisions param='(low1 < vdd/2) + (low2 > vdd/2) + (low3 < vdd/2) + (high1 < vdd/2) + (high2 > vdd/2)
+ + (high3 < vdd/2) + (lowbig1 < vdd/2) + (lowbig2 > vdd/2) + (lowbig3 < vdd/2) + (highbig1 < vdd/2)
+ + (highbig2 > vdd/2) + (highbig3 < vdd/2)'

* resolve time, strobe edge to output edge, on the second (falling) and third (rising) decisions
.meas tran fall_low trig v(ck) val={vdd/2} rise=2 targ v(outlow) val={vdd/2} fall=1 td={s2}
.meas tran rise_low trig v(ck) val={vdd/2} rise=3 targ v(outlow) val={vdd/2} rise=1 td={s3}
.meas tran fall_high trig v(ck) val={vdd/2} rise=2 targ v(outhigh) val={vdd/2} fall=1 td={s2}
.meas tran rise_high trig v(ck) val={vdd/2} rise=3 targ v(outhigh) val={vdd/2} rise=1 td={s3}
.meas tran fall_lowbig trig v(ck) val={vdd/2} rise=2 targ v(outlowbig) val={vdd/2} fall=1 td={s2}
.meas tran rise_highbig trig v(ck) val={vdd/2} rise=3 targ v(outhighbig) val={vdd/2} rise=1 td={s3}
.meas tran resolve_1mv_ns param='max(max(fall_low, rise_low), max(fall_high, rise_high)) * 1e9'
.meas tran resolve_300mv_ns param='max(fall_lowbig, rise_highbig) * 1e9'

* supply current over one whole strobe period, and with the strobe low
.meas tran ilow avg i(vlow) from={s2 - 1u} to={s3 - 1u}
.meas tran ihigh avg i(vhigh) from={s2 - 1u} to={s3 - 1u}
.meas tran mean_current_ua param='max(-ilow, -ihigh) * 1e6'
.meas tran idlelow avg i(vlow) from={s2 + 3u} to={s3 - 1u}
.meas tran idlehigh avg i(vhigh) from={s2 + 3u} to={s3 - 1u}
.meas tran idle_current_na param='max(-idlelow, -idlehigh) * 1e9'
.end
