# ROTEP

ROTEP is the readout IP for an on-die electrothermal-filter (ETF) temperature sensor in a low-power SKY130 radio. It converts the phase of the ETF's thermopile signal into a count with a first-order phase-domain sigma-delta modulator, from -40 to 125 °C on one 1.62 to 1.98 V supply. The radio wakes it, reads a temperature and powers it down.

A folded gm stage turns the thermopile voltage into current. The chopper CH1, placed at the cascode sources of the NMOS folding branch, multiplies that current by a square-wave reference delayed by 45° or 135° behind the heater drive, and a 40 pF MIM integrator sums the product. A StrongARM comparator decides the sign of the integrator once per 85 kHz drive period, its decision picks the next period's reference, and the controller decimates the bitstream with a sinc1 filter. CH2 chops the PMOS current sources, and four two-stage regulated-cascode boosters hold their own nodes, sensed ahead of the choppers, at references that track the corner. The NMOS cascodes carry 30 uA a side, the difference between 68 uA sinks and the pair's 38 uA halves, and every current that sets it is ratioed from a 16 uA replica and the constant-gm reference, so the folding nodes stay stiff at 85 kHz and the lag beyond the input pole stays near 0.03°. Every conversion runs in two halves of opposite polarity, the second with the heater drive and the decision inverted, so unchopped DC current cancels in the total count. A conversion (LEN = 0) decimates 2 × 64 windows, each half after its own integrator reset, and DONE rises 133 drive periods (1.565 ms) after EN. The technique follows van Vroonhoven and Makinwa, "An SOI thermal-diffusivity-based temperature sensor with ±0.6 °C (3σ) untrimmed inaccuracy from -70 °C to 225 °C", Sensors and Actuators A (2012), section 3.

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

The core (rotep_core: input pair, folding sinks, CH1, CH2, cascodes and the four boosters) is drawn by layout/rotep_core.py and signed off on its own in signoff/rotep_core.toml: Magic DRC and the kit's KLayout deck, netgen LVS, C extraction and the core noise row at every corner give SIGNOFF PASS there, and the planted layout fault is caught by LVS. Every transistor-level figure below simulates the core from its extraction, in the reduced form that layout/reduce.py makes of Magic's netlist (parallel fingers merged and named as the schematic's devices, couplings under 1 fF moved to ground at both nets), with the other blocks as schematics. Model figures come from the model bench (rotep/model.py with parameters from block runs of the same corner and die). The table was made by the `signoff run` of `make test` in a `.ci/run` on a clean clone of commit ca6fd6d with an empty HOME. Noise figures are .noise estimates, because ngspice devices are silent in transient. A conversion runs the whole readout with the controller for 3 + 64 + 2 + 64 drive periods, with the bench ETF, its Johnson noise and the readout's estimated input noise as seeded sources. Test mode runs without input noise.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | netlist |
|---|---|---|---|---|---|---|
| decimated phase error, 128 samples (deg) | ±2 | -0.07 | 0.86 | 1.59 | -0.11 | extracted core |
| decimated phase error at tt, -40 / 27 / 125 °C (deg) | ±2 | 0.86 / -0.07 / -0.11 | | | | extracted core |
| decimated phase error, 2 mismatch samples (deg) | ±2 | | | | -0.11 / -0.11 | extracted core |
| model against transistors, decoded phase (deg) | ≤ 1 | 0.00 | 0.00 | 1.70 (missed) | 0.00 | model and extracted core |
| test-mode phase error, CODE 12 / 18 / 24 (deg) | ±2 | 0.47 / 0.00 / -0.47 | 0.47 / 0.00 / -0.47 | 1.88 / -0.70 / -1.88 | 0.47 / 0.00 / -0.47 | extracted core |
| readout error, mean ± 3 sigma of the samples that keep their common mode (°C) | ±0.2 | -0.28 to 0.27 (9 of 10) | -0.09 to 0.36 (7 of 10) | -0.26 to 0.51 (9 of 10) | -0.28 to 0.24 (10 of 10) | model |
| resolution at 125 °C, 1 mW and 1 S/s (°C rms, stretch) | ≤ 0.05 | 0.059 | 0.066 | 0.066 | 0.049 | model |
| ETF spread, r one sigma (15 nm), at 125 °C (°C, printed apart) | | 0.271 | 0.271 | 0.271 | 0.271 | model |
| input noise at f_drive (nV/rtHz, estimate) | ≤ 15 | 9.04 | 8.39 | 11.00 | 10.68 | extracted core |
| wake-up from EN (us) | ≤ 100 | 6.8 | 7.7 | 7.5 | 5.9 | extracted core |
| lowest INP or VCMI after EN (V) | ≥ -0.1 | -0.003 | -0.005 | -0.004 | -0.007 | extracted core |
| analog supply current while converting (uA) | ≤ 400 | 148 |  |  |  | extracted core |
| power-down current (uA) | ≤ 1 |  |  |  | 0.068 | extracted core |
| CMFB phase margin (deg) | ≥ 45 | 77.3 | 78.4 | 78.1 | 74.7 | extracted core |
| worst booster phase margin (deg) | ≥ 45 | 63.2 | 63.5 | 66.2 | 60.6 | extracted core |
| bias start-up after a 1 us / 1 ms ramp (us) | ≤ 100 | 3.7 / 0 | 4.9 / 0 | 4.6 / 0 | 2.8 / 0 | extracted core |
| offset current, input shorted, 3 sigma of 10 samples (nA) | ±5 | | | -1.83 to 2.14 | -2.85 to 3.14 | extracted core |
| input-pole lag at 85 kHz (deg) | ≤ 0.25 | 0.187 | 0.175 | 0.204 | 0.219 | extracted core |
| smallest saturation margin, ±0.25 V a side (mV) | ≥ 50 | 89.9 | 72.0 | 53.0 | 69.4 | extracted core |
| integrator leak time constant (ms) | ≥ 10 | 861 | 1297 | 707 | 351 | extracted core |
| controller bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | logic |
| controller slack slow / fast (ns), violations | ≥ 0, 0 | 0.253 / 0.117, 0 | | | | logic |

| figure from the drawn core alone (signoff/rotep_core.toml, Magic's full netlist) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| input noise at f_drive of the extracted core (nV/rtHz, estimate) | ≤ 15 | 9.04 | 8.40 | 11.02 | 10.68 | extracted core (Magic) |
| core area, DRC and LVS | | 58506 um², Magic and KLayout clean, LVS match | | | | layout |

The model agreement at ss_hot (one count in each half) and the readout error miss their limits and stand in signoff/pending. The readout error comes from the front end's lag beyond the input pole, which the boosters' higher gain at f_drive cut to about half (note on front-end lag), and from the CMFB's span, with which 5 of the 40 model dies lose their integrator common mode and are refused, so the row has no statistic (note on the CMFB range under mismatch). The resolution row is a stretch row, printed as unmet, because the ETF's Johnson noise alone gives about 0.05 °C rms at 125 °C. Test mode at ss_hot reads two counts low at CODE 12 and 24, which is the quantization bound of two halves of 64 windows (one count of 0.70° a half). The planted faults cmfb_compensation_slip, tsq_not_inverted and startup_device_missing are caught in signoff/rotep.toml and cascode_gate_swapped by LVS in signoff/rotep_core.toml. input_switch_oversized moves the readout error by about 0.7 °C but cannot be counted while the row fails without it, and stands in the pending list.

![Layout of rotep_core](doc/rotep_core_layout.png)

The picture is drawn by `make layout` (layout/rotep_core.py) from the same shapes as the GDS, which is not committed. The input pair is two rows of eight 60 um fingers, AABBBBAA over BBAAAABB, with tied dummies at the ends in n-wells on the common source. The folding sinks and their resistors are interdigitated ABBA with dummies, each chopper and each set of booster gate switches is one diffusion of four fingers in a ring, and the PMOS cascodes keep their own wells. Every net rises into the channel above its row on metal 2 and runs on its own metal-3 track, with side a and side b mirrored about two ground shields, and nets that leave their row run on metal-4 spines on the right. The datasheet (doc/datasheet.md) holds the same figures with their plots, the pins and the timing.

Sweeps outside CI, each printed by its make target:

| run | commit | result |
|---|---|---|
| `make mismatch`, 10 samples each at ss_hot and ff_hot | 3df18a1 | every sample within ±2°: mean -0.03°, sigma 0.83°, from -1.83° (ss_hot) to +0.74° |
| `make dr9`, 2 samples at ss_cold | 3df18a1 | 0.86° on both, highest integrator output 0.79 V on either side |
| `make dr4`, 20 noise seeds at ss_hot | e0eaa1d | mean -0.20°, sigma 0.55°, from -0.97° to +0.74° |
| `make dr3`, the model at ss_hot with two noise seeds | 16474b8 | readout_error_c 0.3561 °C with both seeds |
| `make dr7`, the model in test mode at CODE 18 over 2 × 16384 windows | 16474b8 | 90.00000° |
| `make dr10`, 50 seeds with the readout's noise at zero | 16474b8 | 0.0478 °C rms, 6.7% under the 0.0512 °C of analysis |

The mismatch, DR9 and DR4 runs were made on the schematic before the core was drawn, and the DR3, DR7 and DR10 runs on the schematic core before its boosters were changed.

Crossed corners (benches/sweeps/crossed.toml: ss at 1.98 V and -40 °C, ff at 1.62 V and 125 °C, ss with fast passives, ff with slow passives, sf at -40 °C and fs at 125 °C) ran every short bench once on the schematic at commit 8a2a727. Every row held there except the saturation margin at four crossings and the input noise at fs, 1.62 V and 125 °C (18.4 nV/rtHz). After the resizing that followed, only the saturation margin at fs, 1.62 V and 125 °C (-82 mV) and at ff, 1.62 V and 125 °C (11 mV) stays open. They have not been run again on the drawn core.

That `.ci/run` took 28.3 minutes and 187.8 CPU-minutes (user and system time of the whole run, measured with GNU time) on 8 cores, over the 180 CPU-minutes that a 2-core machine can finish in 120 minutes. The run before it, on commit 5041a66 with the same circuit, took 197.1. The 21 whole-readout runs (nine conversions and twelve test-mode runs) take about 143 of them, at 5.6 to 8.7 CPU-minutes a conversion and about 6.7 a test-mode run; the CPU time stands open in signoff/pending. The reduced extraction of the core ran faster than its schematic (59 against 74 CPU-seconds for the first 150 us of a conversion), so the drawn core itself adds no time.

## Use

Two commands do all the set-up and the work:

    make typ TEMP=70     # one conversion of the whole readout at tt and 70 °C, printing the decoded phase and its error
    make test            # pytest, then signoff run on every configuration, then the open items

`make layout` draws the core and its picture, `make model` runs the model bench at tt, `make master` rebuilds the master curve, `make datasheet` redraws the datasheet's plots from the last signoff run, and `make dr3`, `make dr7` and `make dr10` run the model's design-review cases. `make corners` runs the conversion at every corner, `make testmode CODE=18` runs test mode, `make logic` runs the controller's bench and `make flow` the OpenROAD flow of the controller. Three sweeps run outside CI and print each run's figure and the spread: `make mismatch` (10 fixed-seed mismatch samples at ss_hot and ff_hot), `make dr9` (two mismatch samples at ss_cold, with the integrator's peak on each side) and `make dr4` (20 noise seeds at ss_hot). benches/sweeps/crossed.toml holds the crossed corners that the short benches were run at once.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts, Magic, netgen, KLayout, SKY130 under PDK_ROOT, Python 3 with the packages in requirements.txt, GNU time, and the sign-off command `signoff`. Sign-off is decided by `signoff run`, whose last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and rotep_analog, the top that only instantiates them |
| layout/ | the core's layout script (gdstk) and the reduction of its extraction |
| rtl/ | the controller, its d_cosim wrapper and its timing constraints |
| benches/ | ngspice benches, the bench ETF, the whole-readout harness, the logic and flow scripts, and the sweep configurations in benches/sweeps |
| rotep/ | the model and its block runs, the master curve and its generator, measurement code (decoders, noise split, ETF formulas, Fourier extraction, seeded noise, conversion runs, sweep statistics) and the datasheet's plots |
| tests/ | pytest tests, the controller's SystemVerilog benches, test inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the datasheet, the model and controller manuals, the design review table and one note for each design failure met |
