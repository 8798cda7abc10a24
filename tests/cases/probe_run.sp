* probe case deck
.include /models/stub.spice
.param vdd=1.8
.include cells.spice
vdd vdda 0 {vdd}
xcell vdda 0 in out amp
.control
op
.endc
.end
