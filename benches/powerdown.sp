rotep power-down current with enable low
.include ../spice/rotep_analog.spice
.include etf.spice
.include controller_ports.spice
.include harness.spice
xetf heat_a etfp etfn rotep_etf vheat={vddd}
.param en_at=1

.save i(vsupply) v(pd_a)

* the current is read in two windows and must agree in both, so that it is read settled.
* The run must not end on a clock edge: ngspice then stops with a time step too small.
.control
tran 10n 301u 0 327n
meas tran early avg i(vsupply) from=150u to=225u
meas tran late avg i(vsupply) from=225u to=300u
meas tran pd_min min v(pd_a) from=1u to=300u
let early_ua = -early * 1e6
let late_ua = -late * 1e6
let drift_pct = 100 * abs(early_ua - late_ua) / late_ua
let ipd = late_ua
echo "pd_drift_pct = $&drift_pct"
echo "pd_min_v = $&pd_min"
* an unsettled current (beyond 3% and 1 nA) or enable seen high reads as a failing figure
if abs(early_ua - late_ua) > max(0.03 * late_ua, 0.001)
  echo "the power-down current is still moving"
  let ipd = 1000
end
if pd_min < 0.8
  echo "PD fell during the run"
  let ipd = 1000
end
echo "ipd_ua = $&ipd"
.endc
.end
