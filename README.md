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

Every figure below comes from the schematic (transistor level, SKY130, junction areas and estimated wire loads). No part is drawn yet, and no figure comes from the model yet. The table was made by the `signoff run signoff/rotep.toml` of `make test` in a `.ci/run` on a clean clone of commit 9aa6f75, with an empty HOME. Noise figures are .noise estimates, because ngspice devices are silent in transient. A conversion runs the whole readout with the controller for 3 + 64 + 2 + 64 drive periods, with the bench ETF, its Johnson noise and the readout's estimated input noise as seeded sources. Test mode runs without input noise.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| decimated phase error, 128 samples (deg) | ±2 | -0.07 | 1.59 | -0.97 | -0.11 | conv |
| decimated phase error at tt, -40 / 27 / 125 °C (deg) | ±2 | 0.86 / -0.07 / -0.11 | | | | conv |
| decimated phase error, 2 mismatch samples (deg) | ±2 | | | | 0.74 / 0.74 | conv |
| test-mode phase error, CODE 12 / 18 / 24 (deg) | ±2 | 0.47 / 0.00 / -0.47 | 0.47 / 0.00 / -0.47 | 1.88 / 1.41 / -0.47 | 0.47 / 0.00 / -0.47 | testmode |
| input noise at f_drive (nV/rtHz, estimate) | ≤ 15 | 9.46 | 8.63 | 11.67 | 11.63 | noise |
| wake-up from EN (us) | ≤ 100 | 6.5 | 7.3 | 7.3 | 5.7 | wakeup |
| lowest INP or VCMI after EN (V) | ≥ -0.1 | -0.004 | -0.007 | -0.006 | -0.013 | wakeup |
| analog supply current while converting (uA) | ≤ 400 | 131 | | | | supply |
| power-down current (uA) | ≤ 1 | | | | 0.065 | powerdown |
| CMFB phase margin (deg) | ≥ 45 | 78.3 | 79.5 | 79.3 | 75.8 | loops |
| worst booster phase margin (deg) | ≥ 45 | 78.3 | 78.8 | 79.7 | 76.9 | loops |
| bias start-up after a 1 us / 1 ms ramp (us) | ≤ 100 | 3.7 / 0 | 4.8 / 0 | 4.6 / 0 | 2.8 / 0 | startup |
| offset current, input shorted, 3 sigma of 10 samples (nA) | ±5 | | | -1.99 to 1.51 | -2.77 to 2.00 | offset |
| input-pole lag at 85 kHz (deg) | ≤ 0.25 | 0.165 | 0.153 | 0.163 | 0.149 | inputpole |
| smallest saturation margin, ±0.25 V a side (mV) | ≥ 50 | 87.9 | 70.5 | 66.2 | 66.8 | headroom |
| integrator leak time constant (ms) | ≥ 10 | 758 | 1130 | 618 | 324 | leak |
| controller bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | logic |
| controller slack slow / fast (ns), violations | ≥ 0, 0 | 0.253 / 0.117, 0 | | | | flow |

The three planted faults (CMFB compensation slip, TSQ not inverted, start-up device missing) were each caught. The readout error, resolution and model agreement rows wait for the Python model, and everything that is not met or not built is listed in signoff/pending, which CI prints. Test mode at ss_hot reads two counts low at CODE 12 and 18, which is the quantization bound of two halves of 64 windows (one count of 0.70° a half) and leaves 0.12° of margin at CODE 12.

Sweeps outside CI, each printed by its make target:

| run | commit | result |
|---|---|---|
| `make mismatch`, 10 samples each at ss_hot and ff_hot | 3df18a1 | every sample within ±2°: mean -0.03°, sigma 0.83°, from -1.83° (ss_hot) to +0.74° |
| `make dr9`, 2 samples at ss_cold | 3df18a1 | 0.86° on both, highest integrator output 0.79 V on either side |
| `make dr4`, 20 noise seeds at ss_hot | e0eaa1d | mean -0.20°, sigma 0.55°, from -0.97° to +0.74° |

The mismatch and DR9 runs were made before the noise split counted the bias and the CMFB with the chopped devices, so each sample carried a readout noise source sized from an estimate of up to 44 nV/rtHz instead of about 11.7. The DR4 run was made before the boosters and the CMFB loads were resized for the crossed corners.

Crossed corners (benches/sweeps/crossed.toml: ss at 1.98 V and -40 °C, ff at 1.62 V and 125 °C, ss with fast passives, ff with slow passives, sf at -40 °C and fs at 125 °C) ran every short bench once on commit 8a2a727 (headroom, loops, noise, leak, start-up, wake-up, input pole and the comparator, drivers and input block benches). Every row held there except the saturation margin at four crossings and the input noise at fs, 1.62 V and 125 °C (18.4 nV/rtHz). The boosters and the CMFB loads were then resized, and the headroom and noise benches were run again at the crossed corners. Only the saturation margin at fs, 1.62 V and 125 °C (-82 mV) and at ff, 1.62 V and 125 °C (11 mV) stays open.

That `.ci/run` took 19.8 minutes and 139.1 CPU-minutes (user and system time of the whole run, measured with GNU time) on 8 cores. A second `.ci/run` on a clean clone of commit c1d567b, which changes only the controller bench's code layout and the documents, gave the same figures in 23.1 minutes and 159.7 CPU-minutes, with one conversion of `make typ` running beside it for its first minutes. A third, on a clean clone of commit d80a293 with nothing beside it, gave the same figures in 24.8 minutes and 172.0 CPU-minutes. The CPU time of the same run thus varies from 139 to 172 CPU-minutes on this machine, under the 180 that a 2-core machine can finish in 120 minutes but with little margin. The plan's target of 120 CPU-minutes for this stage is not met. A conversion took 4.1 to 6.1 CPU-minutes and a test-mode run 4.4 to 5.4, against 5, and the open item stands in signoff/pending.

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
