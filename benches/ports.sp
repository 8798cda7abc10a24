rotep chopper drivers switched by the routed controller's port cells
.include ../spice/rotep_analog.spice
.include controller_ports.spice

.options method=gear
vsupply vdda 0 {vdd}
vdigital dvdd 0 {vddd}

* CHP and CH2P toggle from a reset register, as in the routed controller, every 2 us
vclock clock 0 pulse(0 {vddd} 1u 0.1n 0.1n 1u 2u)
vreset reset_b 0 pwl(0 0 0.5u 0 0.501u {vddd})
xregister clock next reset_b 0 0 dvdd dvdd state sky130_fd_sc_hd__dfrtp_1
xtoggle state 0 0 dvdd dvdd next sky130_fd_sc_hd__inv_1
xportchp state chp dvdd 0 rotep_port_chp
xportch2p state ch2p dvdd 0 rotep_port_ch2p

* the other controls held by their own port cells: awake, integrator in reset, strobe and test off
xportpd 0 pd dvdd 0 rotep_port_pd
xportintrst dvdd intrst dvdd 0 rotep_port_intrst
xportcmpclk 0 cmpclk dvdd 0 rotep_port_cmpclk
xporttsel 0 tsel dvdd 0 rotep_port_tsel
xporttsq 0 tsq dvdd 0 rotep_port_tsq

xdut vdda 0 etfp etfn pd chp ch2p intrst cmpclk tsel tsq cmp rotep_analog
rthermopile etfp etfn 15k
ccmp cmp 0 5f

* CHP and CH2P high from 1 us to 3 us and low from 3 us to 5 us
.tran 10p 5u 0 10n
.meas tran c1_high find v(xdut.c1) at=2.9u
.meas tran c1b_low find v(xdut.c1b) at=2.9u
.meas tran c2_high find v(xdut.c2) at=2.9u
.meas tran c2b_low find v(xdut.c2b) at=2.9u
.meas tran c1_low find v(xdut.c1) at=4.9u
.meas tran c1b_high find v(xdut.c1b) at=4.9u
.meas tran c2_low find v(xdut.c2) at=4.9u
.meas tran c2b_high find v(xdut.c2b) at=4.9u
.meas tran chp_high_v find v(chp) at=2.9u
.meas tran ch2p_high_v find v(ch2p) at=2.9u

* the worst of each phase's high level and distance from ground, as a share of VDDA
.meas tran high_share param='min(min(c1_high, c1b_high), min(c2_high, c2b_high)) / vdd'
.meas tran low_share param='1 - max(max(c1_low, c1b_low), max(c2_low, c2b_low)) / vdd'
.meas tran rail_share param='min(high_share, low_share)'

* the chopper edges behind the port cells' edges
.meas tran chp_rise when v(chp)={vddd/2} rise=1
.meas tran chp_fall when v(chp)={vddd/2} fall=1
.meas tran c1_rise when v(xdut.c1)={vdd/2} rise=1
.meas tran c1b_fall when v(xdut.c1b)={vdd/2} fall=1
.meas tran c1_fall when v(xdut.c1)={vdd/2} fall=1
.meas tran c1b_rise when v(xdut.c1b)={vdd/2} rise=1
.meas tran c1_skew_ps param='max(abs(c1_rise - c1b_fall), abs(c1_fall - c1b_rise)) * 1e12'
.meas tran c1_delay_ns param='max(max(c1_rise, c1b_fall) - chp_rise, max(c1_fall, c1b_rise) - chp_fall) * 1e9'
.end
