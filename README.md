# ROTEP

ROTEP is the readout IP for an on-die electrothermal-filter (ETF) temperature sensor in a low-power SKY130 radio. It converts the phase of the ETF's thermopile signal into a count with a first-order phase-domain sigma-delta modulator, from -40 to 125 °C on one 1.62 to 1.98 V supply. The radio wakes it, reads a temperature and powers it down.

A folded gm stage turns the thermopile voltage into current. The chopper CH1, placed at the cascode sources of the NMOS folding branch, multiplies that current by a square-wave reference delayed by 45° or 135° behind the heater drive, and a 40 pF MIM integrator sums the product. A StrongARM comparator decides the sign of the integrator once per 85 kHz drive period, its decision picks the next period's reference, and the controller decimates the bitstream with a sinc1 filter. CH2 chops the PMOS current sources, and four two-stage regulated-cascode boosters hold their own nodes, sensed ahead of the choppers, at references that track the corner. Every conversion runs in two halves of opposite polarity, the second with the heater drive and the decision inverted, so unchopped DC current cancels in the total count. A conversion (LEN = 0) decimates 2 × 64 windows, each half after its own integrator reset, and DONE rises 133 drive periods (1.565 ms) after EN. The technique follows van Vroonhoven and Makinwa, "An SOI thermal-diffusivity-based temperature sensor with ±0.6 °C (3σ) untrimmed inaccuracy from -70 °C to 225 °C", Sensors and Actuators A (2012), section 3.

```
            +--------------------- rotep_analog (VDDA) ----------------------+
 ETFP ------+-> rotep_input --INP/INN--> rotep_core --OUTP/OUTN--+--> rotep_comparator --+--> CMP
 ETFN ------+   (ETF or test    |        gm pair, CH1,           |    StrongARM + SR     |
            |    divider)       |        CH2, 4 boosters         +--> rotep_integrator   |
            |       ^ VCMI      |            ^ VCMFB             |    40 pF, reset       |
            |   rotep_bias -----+----------- rotep_cmfb <--------+                       |
            |       ^                                                                    |
            |   rotep_drivers <-- PD CHP CH2P INTRST CMPCLK TSEL TSQ                     |
            +--------------------------------------^-------------------------------------+
                                                   |                                     |
 CLK 6.12 MHz, EN, TEST, CODE, LEN --> rotep_ctrl (SystemVerilog) <----------------------+
                                        |--> HEAT (heater), DOUT[15:0], DONE
```

## Results

Every figure below comes from the schematic (transistor level, SKY130, junction areas and estimated wire loads), no part is drawn yet, and no figure comes from the model yet. The figures were made by the `signoff run signoff/rotep.toml` of `make test` on a clean clone of this tree. Noise figures are .noise estimates, because ngspice devices are silent in transient. Conversions run for 9 reset periods and 128 windows with the bench ETF, its Johnson noise and the readout's estimated input noise as seeded sources.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| decimated phase error, 128 periods (deg) | ±2 | 0.80 | 0.14 | 0.74 | -0.11 | conv |
| decimated phase error at tt, -40 / 27 / 125 °C (deg) | ±2 | 0.14 / 0.80 / 0.74 | | | | conv |
| test-mode phase error, CODE 12 / 18 / 24 (deg) | ±2 | 0.47 / 0.00 / -0.47 | 0.47 / 0.00 / 0.23 | 0.47 / 0.00 / 0.23 | 0.47 / 0.00 / -0.47 | testmode |
| input noise at f_drive (nV/rtHz, estimate) | ≤ 15 | 9.37 | 9.27 | 11.35 | 11.39 | noise |
| wake-up from EN (us) | ≤ 100 | 2.62 | 2.54 | 2.72 | 2.74 | wakeup |
| analog supply current while converting (uA) | ≤ 400 | 126 | | | | supply |
| power-down current (uA) | ≤ 1 | | | | 0.20 | powerdown |
| CMFB phase margin (deg) | ≥ 45 | 78.0 | 79.6 | 79.0 | 76.2 | loops |
| worst booster phase margin (deg) | ≥ 45 | 77.6 | 79.3 | 76.5 | 72.0 | loops |
| bias start-up after a 1 us / 1 ms ramp (us) | ≤ 100 | 0.28 / 0 | 0.59 / 0 | 0.57 / 0 | 0.29 / 0 | startup |
| offset current, input shorted, 3 sigma of 10 samples (nA) | ±5 | | | 2.65 | 4.00 | offset |
| input-pole lag at 85 kHz (deg) | ≤ 0.25 | 0.17 | 0.15 | 0.18 | 0.19 | inputpole |
| smallest saturation margin, ±0.25 V a side (mV) | ≥ 50 | | -262 | | | headroom |
| controller bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | logic |
| controller slack slow / fast (ns), violations | ≥ 0, 0 | 0.358 / 0.117, 0 | | | | flow |

In that run a conversion took 8 to 10 CPU-minutes and a test-mode run 9 to 11.5, against the plan's 6, and the spec check took 28 minutes on 8 cores. The saturation margin at ss_cold is not met, and the readout error, resolution and model agreement rows wait for the Python model. Everything that is not met or not built is listed in signoff/pending, which CI prints.

## Use

Two commands do all the set-up and the work:

    make typ TEMP=70     # one conversion of the whole readout at tt and 70 °C, printing the decoded phase and its error
    make test            # pytest, then signoff run on every configuration, then the open items

`make corners` runs the conversion at every corner, `make testmode CODE=18` runs test mode, `make logic` runs the controller's bench and `make flow` the OpenROAD flow of the controller. Three sweeps run outside CI and print each run's figure and the spread: `make mismatch` (10 fixed-seed mismatch samples at ss_hot and ff_hot), `make dr9` (two mismatch samples at ss_cold, with the integrator's peak on each side) and `make dr4` (20 noise seeds at ss_hot). benches/sweeps/crossed.toml holds the crossed corners that the short benches were run at once.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts, SKY130 under PDK_ROOT, Python 3 with the packages in requirements.txt, GNU time, and the sign-off command `signoff`. Sign-off is decided by `signoff run`, whose last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and rotep_analog, the top that only instantiates them |
| rtl/ | the controller, its d_cosim wrapper and its timing constraints |
| benches/ | ngspice benches, the bench ETF, the whole-readout harness, the logic and flow scripts, and the sweep configurations in benches/sweeps |
| rotep/ | measurement code: decoders, noise split, ETF formulas, Fourier extraction, seeded noise, conversion runs, sweep statistics |
| tests/ | pytest tests, the controller's SystemVerilog benches, test inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the controller manual, the design review table and one note for each design failure met |
