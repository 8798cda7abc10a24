* bench model of the electrothermal filter
.subckt rotep_etf HEAT ETFP ETFN params: vheat=1.8 power=1m fdrive=85k radius=24u
+ noisy=0 noisefile="none"

* thermal lag and gain at the simulation temperature
.param circle = 3.141592653589793
.param period = {1 / fdrive}
.param diffusivity = {0.8e-4 * pwr(300.15 / (temper + 273.15), 1.8)}
.param lag = {radius * sqrt(circle * fdrive / diffusivity)}
.param lagref = {radius * sqrt(circle * fdrive / 0.8e-4)}
.param gain = {200u / (4 / circle * 1m) * exp(lagref - lag)}

* heater power in watts as volts
bpower power 0 v = {2 * power} * pwr(v(HEAT) / {vheat}, 2)

* square references in phase and in quadrature with the drive period
vsine sine 0 pulse(-1 1 0 10p 10p {period / 2 - 10p} {period})
vcosine cosine 0 pulse(1 -1 {period / 4} 10p 10p {period / 2 - 10p} {period})

* running integrals of power times reference
bsine 0 sineint i = v(power) * v(sine)
csine sineint 0 {period}
rsine sineint 0 1e18
bcosine 0 cosineint i = v(power) * v(cosine)
ccosine cosineint 0 {period}
rcosine cosineint 0 1e18

* one-period moving averages through matched lines
* The lines set no breakpoints of their own (rel and abs far above any slope change). A line one
* period long repeats every breakpoint of the period before, and with the noise sources' samples on
* the period's edges those pairs fell femtoseconds apart, more every period, until a conversion
* took thousands of steps at each edge.
esinesend sinesend 0 sineint 0 1
rsinesend sinesend sineline 50
tsine sineline 0 sinedelayed 0 z0=50 td={period} rel=1e9 abs=1e9
rsineterm sinedelayed 0 50
ecosinesend cosinesend 0 cosineint 0 1
rcosinesend cosinesend cosineline 50
tcosine cosineline 0 cosinedelayed 0 z0=50 td={period} rel=1e9 abs=1e9
rcosineterm cosinedelayed 0 50
bsineavg sineavg 0 v = v(sineint) - 2 * v(sinedelayed)
bcosineavg cosineavg 0 v = v(cosineint) - 2 * v(cosinedelayed)

* peak heater power and drive phase; the averages trace a diamond for a square drive
bpeak peak 0 v = 2 * (abs(v(sineavg)) + abs(v(cosineavg)))
bdrive drive 0 v = -sgn(v(cosineavg)) * {circle / 2} * (1 - 2 * v(sineavg) / max(v(peak), 1e-12))

* thermopile emf at the fundamental, lagging by the thermal phase
bemf emf ETFN v = {gain * 2 / circle} * v(peak) * sin({2 * circle * fdrive} * time - v(drive) - {lag})
* its Johnson noise is a seeded source that the bench puts in series
rthermopile emf ETFP 15k
.ends rotep_etf
