* whole-readout harness: supply, controller through d_cosim, bridges and the analog top
* the including deck adds the ETF between heat_a, etfp and etfn, includes controller_ports.spice,
* and sets en_at, test and code
.param en_at=0.5u test=0 code=18 long=0

* reltol 1e-4 with chgtol 1e-13, and time points forced at every comparator decision (rotep.readout),
* count as reltol 1e-5 does. With chgtol 1e-12 the solver stepped over the latch's regeneration, and a
* conversion at tt decided -3.7 mV as high and lost a count in each half. make tolerance compares them.
.options reltol=1e-4 chgtol=1e-13

* supply
vsupply supply 0 {vdd}
rsupply supply vdda 0.5
vground vssa 0 0

* controller
* The clock is a Gray-coded count of half ticks read from a file (rotep.clock), so every edge lies
* on its nominal time whatever steps the solver takes, and the cosimulation wrapper moves the
* controller's clock only on a count one ahead of the last, so a rejected step that replays an
* edge cannot add a tick.
.model clock d_source(input_file="$ROOT/build/controller_clock.txt")
aclock [tick3 tick2 tick1 tick0] clock
.model toanalog dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
.model todigital adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model controller d_cosim(simulation="$ROOT/build/rotep_cosim.so")

vrst_n rst_n_a 0 pwl(0 0 0.2u 0 0.201u {vddd})
ven en_a 0 pwl(0 0 {en_at} 0 {en_at+1n} {vddd})
vtest test_a 0 {vddd*test}
vlong len_a 0 {vddd*long}
vcode6 code6_a 0 {vddd*(floor(code/64)-2*floor(code/128))}
vcode5 code5_a 0 {vddd*(floor(code/32)-2*floor(code/64))}
vcode4 code4_a 0 {vddd*(floor(code/16)-2*floor(code/32))}
vcode3 code3_a 0 {vddd*(floor(code/8)-2*floor(code/16))}
vcode2 code2_a 0 {vddd*(floor(code/4)-2*floor(code/8))}
vcode1 code1_a 0 {vddd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_a 0 {vddd*(code-2*floor(code/2))}
ainputs [rst_n_a en_a test_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a len_a cmp_a]
+ [rst_n en test code6 code5 code4 code3 code2 code1 code0 len cmp] todigital

actrl [tick3 tick2 tick1 tick0 rst_n en test code6 code5 code4 code3 code2 code1 code0 len cmp]
+ [pd heat chp ch2p intrst cmpclk tsel tsq d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done] controller

aoutputs [pd heat chp ch2p intrst cmpclk tsel tsq d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done]
+ [pd_c heat_b chp_b ch2p_b intrst_c cmpclk_b tsel_b tsq_b d15_b d14_b d13_b d12_b d11_b d10_b d9_b d8_b d7_b d6_b d5_b d4_b d3_b d2_b d1_b d0_b done_b] toanalog

* While RST_N is low the controller holds PD and INTRST high, but the cosimulation's outputs read
* low at the operating point, before its first evaluation. That left the readout enabled with its
* integrator open there, whose differential voltage only the output resistance of the regulated
* cascodes sets: at ss_cold no method found the point, and the fallback transient ran past an hour.
* The hold gives the operating point the reset state and yields to the controller at RST_N's release.
vresethold resethold 0 pwl(0 {vddd} 0.2u {vddd} 0.201u 0)
bpdhold pd_b 0 v = max(v(pd_c), v(resethold))
bintrsthold intrst_b 0 v = max(v(intrst_c), v(resethold))

* controller outputs leave through the routed controller's port cells (controller_ports.spice)
vdigital dvdd 0 {vddd}
xportpd pd_b pd_a dvdd 0 rotep_port_pd
xportheat heat_b heat_a dvdd 0 rotep_port_heat
xportchp chp_b chp_a dvdd 0 rotep_port_chp
xportch2p ch2p_b ch2p_a dvdd 0 rotep_port_ch2p
xportintrst intrst_b intrst_a dvdd 0 rotep_port_intrst
xportcmpclk cmpclk_b cmpclk_a dvdd 0 rotep_port_cmpclk
xporttsel tsel_b tsel_a dvdd 0 rotep_port_tsel
xporttsq tsq_b tsq_a dvdd 0 rotep_port_tsq
* input of the controller's pad (estimate)
cdigital cmp_a 0 5f

xdut vdda vssa etfp etfn pd_a chp_a ch2p_a intrst_a cmpclk_a tsel_a tsq_a cmp_a rotep_analog
