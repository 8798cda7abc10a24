rotep supply current while converting
.include ../spice/rotep_analog.spice
.include etf.spice
.include controller_ports.spice
.include harness.spice
xetf heat_a etfp etfn rotep_etf vheat={vddd}

* 16 drive periods of conversion, from two periods after the 3-period reset is released
.param period={72/6.12e6} measure_from={en_at+5*period} measure_to={en_at+21*period}
.tran 10n 254u 0 327n
.meas tran isupply avg i(vsupply) from={measure_from} to={measure_to}
.meas tran idd_ua param='-isupply*1e6'
.end
