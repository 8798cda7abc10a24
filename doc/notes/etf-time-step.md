# Bench ETF phase against the time step

The first bench ETF kept the fundamental with a fourth-order band-pass, two RLC resonators at 85 kHz with Q = 2, ahead of the delay line. It met the 0.02 degree phase tolerance only with a time step of 20 ns or less. At 27 °C its lag was off by 0.027 degrees with a 50 ns maximum step, 0.27 degrees with 163 ns and 2.4 degrees with 500 ns, and the whole-readout benches run with a 327 ns maximum step, where the error is about 1.1 degrees.

The cause is the trapezoidal rule. It maps a resonator's centre frequency down by (ωh)²/12 for a step h, and a second-order band-pass turns a relative frequency shift δ into a phase shift of 2Qδ at its centre. The two resonators together gave 4Qδ, which is 0.0025 rad at 163 ns.

The fix removes every resonator from the signal path. The model now correlates the heater power with square references in phase and in quadrature over one drive period. Each product is piecewise linear, so its running integral is exact under the trapezoidal rule, and a matched transmission line of one period forms the moving average without integration error. For a square drive the two averages lie on a diamond whose position gives the drive phase and whose size gives the peak heater power. The emf is then written as an explicit sine of `time` with the thermal lag added, so no state variable carries the 85 kHz signal. The drive phase read inside the model stays within 0.0003 degrees of the drive's own at a 327 ns maximum step, and the extracted fundamental matches the formulas within 0.001 degrees and 0.001% at a 20 ns step.

The model assumes a 50% heater duty cycle. After the heater starts, stops or is inverted, its output is wrong for one drive period while the moving average fills.
