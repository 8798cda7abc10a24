rotep power-down current with enable low
.include ../spice/rotep_analog.spice
.include etf.spice
.include harness.spice
xetf heat_b etfp etfn rotep_etf vheat={vddd}
.param en_at=1

* enable stays low; the current is read once the power-down transient has died out
* the run must not end on a clock edge: ngspice then stops with a time step too small
.tran 10n 201u 0 327n
.meas tran isupply avg i(vsupply) from=150u to=200u
.meas tran ipd_ua param='-isupply*1e6'
.end
