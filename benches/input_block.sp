input block: test-mode amplitude, leakage with test mode off, switch resistance and input load
.include "spice/rotep_input.spice"

.options method=gear
.param period=11.765u

* test square wave and select from driver-like sources
vsq sq_s 0 pulse(0 {vdd} {period / 4} 1n 1n {period / 2 - 1n} {period})
vsqb sqb_s 0 pulse({vdd} 0 {period / 4} 1n 1n {period / 2 - 1n} {period})
rsq sq_s sq 1k
rsqb sqb_s sqb 1k

* test mode on
vsupplytest vddtest 0 {vdd}
vcmtest cmtest 0 0.6
rcmtest cmtest vcmitest 10k
retftest etfptest etfntest 15k
cinptest inptest 0 0.3p
cinntest inntest 0 0.3p
xtest vddtest 0 etfptest etfntest inptest inntest vcmitest vddtest 0 sq sqb rotep_input

* test mode off, square wave still running
vsupplynormal vddnormal 0 {vdd}
vcmnormal cmnormal 0 0.6
rcmnormal cmnormal vcminormal 10k
retfnormal etfpnormal etfnnormal 15k
cinpnormal inpnormal 0 0.3p
cinnnormal innnormal 0 0.3p
xnormal vddnormal 0 etfpnormal etfnnormal inpnormal innnormal vcminormal 0 vddnormal sq sqb rotep_input

* switch resistance into a 10k load, and the load that the block adds to the 15k source
vres etfpres 0 0.61
vcmres vcmires 0 0.6
rloadres inpres vcmires 10k
xres vddnormal 0 etfpres etfnres inpres innres vcmires 0 vddnormal sq sqb rotep_input
vcap inpcap 0 pwl(0 0.6 1u 0.6 1.1u 0.7)
vcmcap vcmicap 0 0.6
xcap vddnormal 0 etfpcap etfncap inpcap inncap vcmicap 0 vddnormal sq sqb rotep_input

.tran 10n {4.5 * period} 0 20n

* test-mode amplitude and offset of v(INP) - v(INN), over whole half periods
.meas tran high avg par('v(inptest) - v(inntest)') from={2.25 * period + 0.5u} to={2.75 * period}
.meas tran low avg par('v(inptest) - v(inntest)') from={2.75 * period + 0.5u} to={3.25 * period}
.meas tran amplitude_uv param='(high - low) / 2 * 1e6'
.meas tran offset_uv param='(high + low) / 2 * 1e6'
.meas tran vcmtestavg avg v(vcmitest) from={2.25 * period} to={3.25 * period}
.meas tran vcmtestpp pp v(vcmitest) from={2.25 * period} to={3.25 * period}
.meas tran vcmi_shift_mv param='(vcmtestavg - 0.6) * 1e3'
.meas tran vcmi_ripple_uv param='vcmtestpp * 1e6'
.meas tran itest avg i(vsupplytest) from={2.25 * period} to={3.25 * period}
.meas tran test_current_ua param='-itest * 1e6'

* with test mode off nothing flows but leakage, and the square wave must not reach the inputs
.meas tran inormal avg i(vsupplynormal) from={2.25 * period} to={4.25 * period}
.meas tran icmnormal avg i(vcmnormal) from={2.25 * period} to={4.25 * period}
.meas tran leakage_supply_na param='-inormal * 1e9'
.meas tran leakage_vcmi_na param='-icmnormal * 1e9'
.meas tran feedthrough avg par('v(inpnormal) - v(innnormal)') from={2.25 * period} to={3.25 * period}
.meas tran feedthrough_nv param='feedthrough * 1e9'
.meas tran spike pp par('v(inpnormal) - v(innnormal)') from={2.25 * period} to={4.25 * period}
.meas tran spike_uv param='spike * 1e6'

.meas tran vinpres find v(inpres) at=5u
.meas tran r_on_ohm param='10k * (0.01 / (vinpres - 0.6) - 1)'
.meas tran qcap integ i(vcap) from=0.9u to=3u
.meas tran c_inp_ff param='-qcap / 0.1 * 1e15'
.end
