rotep controller in d_cosim, smoke test of the wrapper and its bit order

* clock as a count of half ticks (rotep.clock), with no analog source
.model clock d_source(input_file="build/controller_clock.txt")
aclock [tick3 tick2 tick1 tick0] clock

* inputs: enable at 0.5 us, normal mode, two halves of 64 windows
* cmp toggles every 3 drive periods, away from the strobe
.model todigital adc_bridge(in_low=0.9 in_high=0.9)
.model toanalog dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)
.model controller d_cosim(simulation="build/rotep_cosim.so")
vrst_n rst_n_a 0 pwl(0 0 0.2u 0 0.201u 1.8)
ven en_a 0 pwl(0 0 0.5u 0 0.501u 1.8)
vcmp cmp_a 0 pulse(0 1.8 10u 1n 1n 17.6471u 35.2941u)
vlow low_a 0 0
ainputs [rst_n_a en_a low_a low_a low_a low_a low_a low_a low_a low_a low_a cmp_a]
+ [rst_n en test code6 code5 code4 code3 code2 code1 code0 len cmp] todigital

actrl [tick3 tick2 tick1 tick0 rst_n en test code6 code5 code4 code3 code2 code1 code0 len cmp]
+ [pd heat chp ch2p intrst cmpclk tsel tsq d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done] controller

aoutputs [pd heat chp ch2p intrst cmpclk tsel tsq d7 d6 d5 d4 d3 d2 d1 d0 done]
+ [pd_a heat_a chp_a ch2p_a intrst_a cmpclk_a tsel_a tsq_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a done_a] toanalog

.control
set num_threads=1
set ngbehavior=hsa
save pd_a heat_a chp_a ch2p_a intrst_a cmpclk_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a done_a
tran 20n 1.65m

* times from enable, in ticks of 163.4 ns
let tick = 1/6.12e6
meas tran t_pd when v(pd_a)=0.9 fall=1
meas tran t_rst when v(intrst_a)=0.9 fall=1
meas tran t_chp when v(chp_a)=0.9 rise=1 from=t_rst
meas tran t_strobe1 when v(cmpclk_a)=0.9 rise=1 from=t_rst
meas tran t_strobe2 when v(cmpclk_a)=0.9 rise=2 from=t_rst
meas tran t_strobe_end when v(cmpclk_a)=0.9 fall=1 from=t_strobe1
meas tran t_done when v(done_a)=0.9 rise=1
meas tran t_done_end when v(done_a)=0.9 fall=1 from=t_done
meas tran t_reset_again when v(intrst_a)=0.9 rise=last
meas tran t_heat when v(heat_a)=0.9 rise=2
meas tran t_heat_fall when v(heat_a)=0.9 fall=1 from=t_heat
meas tran t_chp_heat when v(chp_a)=0.9 rise=1 from=t_heat
let pd_ticks = (t_pd - 0.5u)/tick
let reset_periods = (t_rst - t_pd)/(72*tick)
let chp_after_start_ticks = (t_chp - t_rst)/tick
let strobe_after_start_ticks = (t_strobe1 - t_rst)/tick
let strobe_period_ticks = (t_strobe2 - t_strobe1)/tick
let strobe_width_ticks = (t_strobe_end - t_strobe1)/tick
let periods_to_done = (t_done - t_rst)/(72*tick)
let done_width_ticks = (t_done_end - t_done)/tick
let heat_width_ticks = (t_heat_fall - t_heat)/tick
let reset_again_ticks = (t_reset_again - t_done)/tick
let chp_after_heat_ticks = (t_chp_heat - t_heat)/tick
meas tran b7 find v(d7_a) at=1.649m
meas tran b6 find v(d6_a) at=1.649m
meas tran b5 find v(d5_a) at=1.649m
meas tran b4 find v(d4_a) at=1.649m
meas tran b3 find v(d3_a) at=1.649m
meas tran b2 find v(d2_a) at=1.649m
meas tran b1 find v(d1_a) at=1.649m
meas tran b0 find v(d0_a) at=1.649m
let dout = (128*b7 + 64*b6 + 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0)/1.8
echo pd_ticks = $&pd_ticks
echo reset_periods = $&reset_periods
echo chp_after_start_ticks = $&chp_after_start_ticks
echo strobe_after_start_ticks = $&strobe_after_start_ticks
echo strobe_period_ticks = $&strobe_period_ticks
echo strobe_width_ticks = $&strobe_width_ticks
echo heat_width_ticks = $&heat_width_ticks
echo chp_after_heat_ticks = $&chp_after_heat_ticks
echo periods_to_done = $&periods_to_done
echo done_width_ticks = $&done_width_ticks
echo reset_again_ticks = $&reset_again_ticks
echo dout = $&dout
.endc
.end
