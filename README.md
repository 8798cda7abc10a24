# ROTEP

ROTEP is the readout IP for an on-die electrothermal-filter (ETF) temperature sensor in a low-power SKY130 radio. It converts the phase of the ETF's thermopile signal into a count with a first-order phase-domain sigma-delta modulator, from -40 to 125 °C on one 1.62 to 1.98 V supply. The radio wakes it, reads a temperature and powers it down.

A folded gm stage turns the thermopile voltage into current. The chopper CH1, placed at the cascode sources of the NMOS folding branch, multiplies that current by a square-wave reference delayed by 45° or 135° behind the heater drive, and a 40 pF MIM integrator sums the product. A StrongARM comparator decides the sign of the integrator once per 85 kHz drive period, its decision picks the next period's reference, and the controller decimates the bitstream with a sinc1 filter. CH2 chops the PMOS current sources, and four two-stage regulated-cascode boosters hold their own nodes, sensed ahead of the choppers, at references that track the corner. Each booster's first stage stays with its node and reaches the second stage of the cascode that the node feeds through switches driven with that chopper, so no Miller cap swings between the cascode gates at a chopper edge and the integrator keeps its charge while the choppers run. The NMOS cascodes carry 30 uA a side, the difference between 68 uA sinks and the pair's 38 uA halves, and every current that sets it is ratioed from a 16 uA replica and the constant-gm reference, so the folding nodes stay stiff at 85 kHz and the lag beyond the input pole stays near 0.03°. Every conversion runs in two halves of opposite polarity, the second with the heater drive and the decision inverted, so unchopped DC current cancels in the total count. A conversion (LEN = 0) decimates 2 × 64 windows, each half after its own integrator reset, and DONE rises 133 drive periods (1.565 ms) after EN. The technique follows van Vroonhoven and Makinwa, "An SOI thermal-diffusivity-based temperature sensor with ±0.6 °C (3σ) untrimmed inaccuracy from -70 °C to 225 °C", Sensors and Actuators A (2012), section 3.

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

The core (rotep_core: input pair, folding sinks, CH1, CH2, cascodes and the four boosters) is drawn by layout/rotep_core.py and signed off on its own in signoff/rotep_core.toml: Magic DRC and the kit's KLayout deck, netgen LVS, C extraction and the core noise row at every corner give SIGNOFF PASS there, and the planted layout fault is caught by LVS. Every transistor-level figure below simulates the core from its extraction, in the reduced form that layout/reduce.py makes of Magic's netlist, with the other blocks as schematics. Model figures come from the model bench (rotep/model.py with parameters from block runs of each die at -40 and 125 °C, and at 27 °C at tt, interpolated between them). The table was made by the `signoff run` of `make test` in a `.ci/run` on a clean clone of commit 16fab7a with an empty HOME, which ended in SIGNOFF PASS for both configurations. Noise figures are .noise estimates, because ngspice devices are silent in transient. A conversion runs the whole readout with the controller for 3 + 64 + 2 + 64 drive periods, with the bench ETF, its Johnson noise and the readout's estimated input noise as seeded sources, at the harness's tolerances below. Every controller output reaches the analog top, and HEAT the bench ETF, through the port buffer that the stock flow puts on it in the routed netlist (sky130_fd_sc_hd__clkdlybuf4s15_1, read into benches/controller_ports.spice). Every run checks that DONE rises within half a tick of its nominal time. Test mode runs without input noise.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | netlist |
|---|---|---|---|---|---|---|
| decimated phase error, 128 samples (deg) | ±2 | -0.07 | 0.86 | -0.11 | -0.11 | extracted core |
| decimated phase error at tt, -40 / 27 / 125 °C (deg) | ±2 | 0.14 / -0.07 / -0.11 |  |  |  | extracted core |
| decimated phase error, 2 mismatch samples (deg) | ±2 |  |  |  | -0.11 / -0.11 | extracted core |
| C1, C1B, C2 and C2B through the routed controller's port cells, worst share of VDDA | ≥ 0.9 | 1.00 | 1.00 | 1.00 | 1.00 | schematic drivers |
| model against transistors, decoded phase (deg) | ≤ 1 | 0.00 | 0.72 | 0.00 | 0.00 | model and extracted core |
| test-mode phase error, CODE 12 / 18 / 24, no readout noise (deg) | ±2 | 0.47 / 0.00 / -0.47 | 0.47 / 0.00 / -0.47 | 0.47 / 0.00 / -0.47 | 0.47 / 0.00 / -0.47 | extracted core |
| readout error, mean ± 3 sigma over the dies, model with the leak in operation (°C) | ±0.2 | -0.13 to 0.18 (mean +0.022, sigma 0.051, 10 of 10 dies) | -0.12 to 0.06 (mean -0.027, sigma 0.031, 10 of 10 dies) | -0.12 to 0.06 (mean -0.027, sigma 0.031, 10 of 10 dies) | -0.00 to 0.07 (mean +0.037, sigma 0.012, 10 of 10 dies) | model |
| lag beyond the input pole at the corner's temperature, mean / sigma over the dies (deg) | ≤ 0.06 / ≤ 0.0045 | 0.0266 / 0.0006 | 0.0255 / 0.0009 | 0.0447 / 0.0010 | 0.0317 / 0.0006 | model |
| resolution at 125 °C, 1 mW and 1 S/s (°C rms, stretch) | ≤ 0.05 | 0.049 | 0.051 | 0.051 | 0.047 | model |
| ETF spread, r one sigma (15 nm), at 125 °C (°C, printed apart) |  | 0.272 | 0.272 | 0.272 | 0.287 | model |
| input noise at f_drive (nV/rtHz, estimate) | ≤ 15 | 10.99 | 10.60 | 13.26 | 12.51 | extracted core |
| wake-up from EN (us) | ≤ 100 | 4.7 | 6.0 | 5.6 | 3.8 | extracted core |
| lowest INP or VCMI after EN (V) | ≥ -0.1 | -0.004 | -0.005 | -0.004 | -0.007 | extracted core |
| analog supply current while converting (uA) | ≤ 400 | 239 |  |  |  | extracted core |
| power-down current (uA) | ≤ 1 |  |  |  | 0.107 | extracted core |
| CMFB phase margin (deg) | ≥ 45 | 57.3 | 62.7 | 60.1 | 51.2 | extracted core |
| worst booster phase margin (deg) | ≥ 45 | 62.0 | 68.9 | 69.7 | 56.7 | extracted core |
| bias start-up after a 1 us / 1 ms ramp (us) | ≤ 100 | 3.7 / 0 | 5.0 / 0 | 4.9 / 0 | 2.8 / 0 | extracted core |
| offset current, input shorted, 3 sigma of 10 samples (nA) | ±5 |  |  | -2.24 to 2.04 | -3.58 to 3.37 | extracted core |
| input-pole lag at 85 kHz (deg) | ≤ 0.25 | 0.191 | 0.181 | 0.209 | 0.220 | extracted core |
| smallest saturation margin, ±0.25 V a side, common mode at 0.47 VDDA ± 50 mV (mV) | ≥ 50 | 80.3 | 75.4 | 57.6 | 58.8 | extracted core |
| integrator leak time constant, choppers and strobe still (ms) | ≥ 60 | 421 | 548 | 365 | 191 | extracted core |
| integrator leak time constant, CH1, CH2 and the strobe running as in a conversion (ms) | ≥ 60 | 402 | 461 | 325 | 180 | model's block runs, extracted core |
| controller bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 |  |  |  | logic |
| controller slack slow / fast (ns), violations | ≥ 0, 0 | 0.253 / 0.117, 0 |  |  |  | logic |

| figure from the drawn core alone (signoff/rotep_core.toml, Magic's full netlist) | limit | tt | ss_cold | ss_hot | ff_hot | netlist |
|---|---|---|---|---|---|---|
| input noise at f_drive of the extracted core (nV/rtHz, estimate) | ≤ 15 | 10.99 | 10.60 | 13.26 | 12.51 | extracted core (Magic) |
| core area, DRC and LVS | | 79137 um², Magic and KLayout clean, LVS match | | | | layout |

Every row of the specification holds at every corner except the stretch row for resolution, which the ETF's Johnson noise alone keeps at about 0.05 °C rms at 125 °C, and the CPU time of the CI run, which stands open in signoff/pending. The model takes the integrator's leak from block runs with CH1, CH2 and the strobe running as in a conversion: 402, 461, 325 and 180 ms on the nominal dies at the corners' temperatures, and 127 ms on the weakest of the readout-error row's dies (ff_hot, 125 °C), against 60 ms that the leak's share of the error budget allows. The nominal ss die reads -0.008 °C at -40 °C, where μ is furthest from 0.5 and the leak adds most. The planted faults cmfb_compensation_slip, tsq_not_inverted, startup_device_missing and input_switch_oversized are caught in signoff/rotep.toml, and cascode_gate_swapped by LVS in signoff/rotep_core.toml. Test mode runs without the readout's noise, because with the ETF disconnected any source ahead of the pair would sit inside the IP.

### Output branch and front-end lag

The NMOS cascodes of the first drawn core carried only 7 uA a side, the difference between 44 uA sinks and the pair's halves. Their small gm made the folding nodes soft at 85 kHz, so the pair's output conductance turned the nodes' quadrature swing into 0.14 to 0.19° of lag beyond the input pole, and every tail-to-sink mismatch moved that lag and the current that the CMFB had to supply. The cascodes now carry 30 uA from 68 uA sinks fed by a 16 uA replica, the cascodes are 130/0.25 and the NMOS boosters run 18 uA in their pair. The folding node's swing per volt of input fell 5.4 to 6.3 times at every corner (schematic runs of the lag deck), and on the drawn core the lag beyond the input pole of the nominal die reads:

| lag beyond the input pole at 85 kHz (deg) | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt | 0.0210 | 0.0266 | 0.0371 |
| ss_cold / ss_hot | 0.0254 | | 0.0447 |
| ff_hot | 0.0175 | | 0.0316 |

The shift against tt at the same temperature stays within -0.0055 to +0.0076°, and the table of results gives its mean and sigma over the model bench's dies (both from the `.ci/run` of commit 16fab7a).

`make cmrange` wakes the readout from power-down over 30 fixed-seed mismatch dies at tt and 30 at ss_cold, frees the integrator, and reads each die's common mode, the current that its PMOS sources need and the span that its CMFB can set (commit 42c9909):

| corner | common mode less 0.47 VDDA, mean / sigma / range (mV) | needed PMOS source current, mean / sigma (uA) | CMFB span (uA) | needed current inside the span's ends (sigma) | dies lost or more than 50 mV off |
|---|---|---|---|---|---|
| tt | -0.0 / 7.6 / -15.0 to +10.9 | 30.4 / 1.30 | 13.3 to 47.5 | 13.2 and 13.1 | 0 of 30 |
| ss_cold | -11.1 / 8.5 / -27.7 to +1.2 | 21.8 / 1.31 | 8.4 to 33.2 | 10.3 and 8.7 | 0 of 30 |

### Solver tolerance

The whole-readout runs use reltol 1e-4 and chgtol 1e-13, with solver time points forced at every comparator decision. At chgtol 1e-12 the solver stepped over the comparator latch's regeneration, so a conversion at tt decided -3.7 mV as high and counted 37 + 37, and one at ff_hot 26 + 25, against 38 + 38 and 25 + 25 at reltol 1e-5 (note on comparator decisions and the charge tolerance). `make tolerance` runs every conversion and test-mode run of the table below at both tolerances and compares both halves' counts. The table is from the run on the circuit and harness of commit dc1d900 (unchanged since 50e9a49, with the routed controller's port cells), under heavy load, so the CPU seconds are high. The later commits save only the measured vectors and end a run a quarter period after DONE, which leaves the counts alone, and check DONE within half a tick:

| corner | run | counts at the harness's tolerance | counts at reltol 1e-5, default chgtol | equal | CPU-seconds, harness / reference |
|---|---|---|---|---|---|
| tt | conversion | 38 + 38 | 38 + 38 | yes | 1542 / 4051 |
| tt | test mode, CODE 12 | 53 + 53 | 53 + 53 | yes | 1576 / 3206 |
| tt | test mode, CODE 24 | 11 + 11 | 11 + 11 | yes | 1518 / 3158 |
| ss_cold | conversion | 47 + 48 | 47 + 48 | yes | 1513 / 4188 |
| ss_cold | test mode, CODE 12 | 53 + 53 | 53 + 53 | yes | 1534 / 3147 |
| ss_cold | test mode, CODE 24 | 11 + 11 | 11 + 11 | yes | 1500 / 3146 |
| ss_hot | conversion | 25 + 25 | 25 + 25 | yes | 1472 / 3863 |
| ss_hot | test mode, CODE 12 | 53 + 53 | 53 + 53 | yes | 1159 / 2977 |
| ss_hot | test mode, CODE 24 | 11 + 11 | 11 + 11 | yes | 1114 / 3000 |
| ff_hot | conversion | 25 + 25 | not finished | not shown | 1469 / over 7200 |
| ff_hot | test mode, CODE 12 | 53 + 53 | 53 + 53 | yes | 1189 / 3008 |
| ff_hot | test mode, CODE 24 | 11 + 11 | 11 + 11 | yes | 1161 / 2090 |

The reference conversion at ff_hot was stopped at its 120-minute limit, under load, and its rerun ended with the session, unfinished. The reference conversion at ss_cold raised DONE one tick early (1565.44 us against 1565.61) and still counted as the harness did: a replayed clock tick, which the counted clock now rules out.

The counted clock, the strobe points' start 1.3 ns after the tick, the bench ETF's lines without breakpoints, the reset state at the operating point and the boosters' switches between their stages came after that table, so the comparison has not been made on the present harness and core. Its reference runs of test mode at CODE 12 were started beside the `.ci/run` of commit 8648113 at low priority and had not finished when the session ended, and the conversions' reference runs were stopped when the bench ETF changed. It stays in signoff/pending as harness-tolerance.

### Reduced extraction

The readout simulates layout/reduce.py's form of Magic's netlist: parallel fingers merged by orientation as m copies of the drawn finger and named as the schematic's devices, and couplings under 1 fF moved to ground at both nets. reduce.py refuses any output whose junction area, perimeter or capacitance differs from Magic's on a net. `make reduction` runs the model's block runs on both netlists: the lag beyond the input pole reads 0.0273° reduced and 0.0272° full at tt and 27 °C, and 0.0457° and 0.0456° at ss_hot (commit 42c9909), within the 0.003° that the plan allows.

![Layout of rotep_core](doc/rotep_core_layout.png)

The picture is drawn by `make layout` (layout/rotep_core.py) from the same shapes as the GDS, which is not committed. The input pair is two rows of eight 60 um fingers, AABBBBAA over BBAAAABB, with tied dummies at the ends in n-wells on the common source. The folding sinks and their resistors are interdigitated ABBA with dummies, each chopper and each set of booster switches is one diffusion of four fingers in a ring, and the PMOS cascodes keep their own wells. Every net rises into the channel above its row on metal 2 and runs on its own metal-3 track, with side a and side b mirrored about two ground shields, and nets that leave their row run on metal-4 spines on the right. The datasheet (doc/datasheet.md) holds the same figures with their plots, the pins and the timing.

Sweeps outside CI, each printed by its make target:

| run | commit | result |
|---|---|---|
| `make mismatch`, 10 samples each at ss_hot and ff_hot | 3df18a1 | every sample within ±2°: mean -0.03°, sigma 0.83°, from -1.83° (ss_hot) to +0.74° |
| `make dr9`, 2 samples at ss_cold | 3df18a1 | 0.86° on both, highest integrator output 0.79 V on either side |
| `make dr4`, 20 noise seeds at ss_hot | e0eaa1d | mean -0.20°, sigma 0.55°, from -0.97° to +0.74° |
| `make cmrange`, 30 mismatch dies each at tt and ss_cold | 42c9909 | every die keeps its common mode, -27.7 to +10.9 mV from 0.47 VDDA; needed PMOS source current 8.7 to 13.2 sigma inside the CMFB's span |
| `make reduction`, the model's block runs on the reduced and on Magic's full netlist | 42c9909 | lag beyond the input pole +0.0001° apart at tt and at ss_hot |
| `make tolerance`, conv and test mode at CODE 12 and 24 at four corners and two tolerances | dc1d900 | 11 of 12 runs count the same at reltol 1e-4 with chgtol 1e-13 and at reltol 1e-5 with the default chgtol; the reference conversion at ff_hot did not finish; at chgtol 1e-12 the conversions at tt and ff_hot had counted 37 + 37 and 26 + 25 (commit e63c435) |
| `make dr3`, the model at ss_hot with two noise seeds | 3a20816 | readout_error_c -0.0661 °C with both seeds |
| `make dr7`, the model in test mode at CODE 18 over 2 × 16384 windows | 3a20816 | 90.00000° |
| `make dr10`, 50 seeds with the readout's noise at zero | 3a20816 | 0.0507 °C rms, 1% under the 0.0512 °C of analysis |

The mismatch, DR9 and DR4 runs were made on the schematic before the core was drawn, and the DR3, DR7 and DR10 runs on the first drawn core with the model that characterises every die at both ends of the range. They have not been run again on the present core. The cmrange, reduction and tolerance runs are on the core before its boosters' switches moved between their stages, and have not been run on the present core either.

Crossed corners (benches/sweeps/crossed.toml: ss at 1.98 V and -40 °C, ff at 1.62 V and 125 °C, ss with fast passives, ff with slow passives, sf at -40 °C and fs at 125 °C) ran every short bench once on the schematic at commit 8a2a727. Every row held there except the saturation margin at four crossings and the input noise at fs, 1.62 V and 125 °C (18.4 nV/rtHz). After the resizing that followed, only the saturation margin at fs, 1.62 V and 125 °C (-82 mV) and at ff, 1.62 V and 125 °C (11 mV) stays open. They have not been run again on the drawn core. None of the crossed corners has been run on the present core, whose output branch carries 30 uA a side.

That `.ci/run` took 41.9 minutes and 198.5 CPU-minutes on 8 cores while it shared the machine with the tolerance comparison for its first half hour. A second `.ci/run` on a clean clone of commit bdfccda (documents changed only), alone on the machine, also ended in SIGNOFF PASS for both configurations and took 30.9 minutes and 186.0 CPU-minutes (user and system time of the whole run, measured with GNU time) on 8 cores, over the 180 CPU-minutes that a 2-core machine can finish in 120 minutes, so the item stays open in signoff/pending. A conversion takes about 7 and a test-mode run about 8 CPU-minutes at the tolerances that count as reltol 1e-5 does, against 5 to 6 at the charge tolerance that let the comparator's decisions go wrong, and the model bench, which now characterises every die at two or three temperatures and reruns for its planted fault, takes about 30 (note on CPU time).

The routed controller's port cells, 64 more MOSFETs in every whole-readout run, raised the cost of a run by about half: in one batch on a 2.0 GHz Xeon, a conversion at tt took 942 CPU-seconds on commit dc1d900 against 603 on b788bc7, started together (note on CPU time). The counted clock then took the toggle bridge's breakpoints away, and the bench ETF's lines no longer set breakpoints: in the `.ci/run` of commit 8648113 on the same machine, with eight runs in parallel on 8 cores, the conversions at the four corners took 785 to 874 CPU-seconds and the test-mode runs 776 to 938, against 1354 to 1394 and 1119 to 1504 in the `.ci/run` of commit 62b6df2 under the same load, and 467 to 494 for b788bc7's conversions in its own. Before that, the second mismatch conversion at ff_hot ran past its 60 minutes on femtosecond-apart breakpoints, first of the strobe points and the clock, then of the bench ETF's lines and the noise sources (note on controller clock edges). That run ended in SIGNOFF PASS for both configurations (the spec check of signoff/rotep.toml passed its 24 items in 3156 s) and took 62.0 wall minutes and 365.1 CPU-minutes on 8 cores, with four niced reference runs beside it, against 186.0 CPU-minutes for b788bc7's. The `.ci/run` of commit 16fab7a, with the boosters' switches between their stages and the model's leak runs (two transients at reltol 1e-5 at each characterised temperature of every die, which raise a model run from about 25 to between 120 and 220 CPU-seconds under eight parallel runs), ended in SIGNOFF PASS for both configurations (spec 25 of 25 items in 3357 s, faults 4 of 4 in 1888 s, where the planted input-switch fault reruns the readout-error row's 30 dies) and took 88.7 wall minutes and 472.4 CPU-minutes on 8 cores, one `make typ` conversion running beside it for its last quarter hour. Its conversions took 696 to 799 CPU-seconds. conv-cpu stays in signoff/pending.

## Use

Two commands do all the set-up and the work:

    make typ TEMP=70     # one conversion of the whole readout at tt and 70 °C, printing the decoded phase and its error
    make test            # pytest, then signoff run on every configuration, then the open items

`make layout` draws the core and its picture, `make model` runs the model bench at tt, `make master` rebuilds the master curve, `make datasheet` redraws the datasheet's plots from the last signoff run, and `make dr3`, `make dr7` and `make dr10` run the model's design-review cases. `make corners` runs the conversion at every corner, `make testmode CODE=18` runs test mode, `make logic` runs the controller's bench, `make flow` the OpenROAD flow of the controller, and `make ports` rewrites benches/controller_ports.spice from the routed netlist, which the flow bench compares with its own. `make tolerance` compares every conversion and test-mode run of the harness with reltol 1e-5 at the four corners, `make cmrange` reads the common mode and the CMFB's span over 30 mismatch dies at tt and ss_cold, and `make reduction` compares the model's lag on the reduced and full extractions. Three sweeps run outside CI and print each run's figure and the spread: `make mismatch` (10 fixed-seed mismatch samples at ss_hot and ff_hot), `make dr9` (two mismatch samples at ss_cold, with the integrator's peak on each side) and `make dr4` (20 noise seeds at ss_hot). benches/sweeps/crossed.toml holds the crossed corners that the short benches were run at once.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts, Magic, netgen, KLayout, SKY130 under PDK_ROOT, Python 3 with its venv module (make installs the packages of requirements.txt into build/venv and puts it first on PATH), GNU time, and the sign-off command `signoff`. Sign-off is decided by `signoff run`, whose last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and rotep_analog, the top that only instantiates them |
| layout/ | the core's layout script (gdstk) and the reduction of its extraction |
| rtl/ | the controller, its d_cosim wrapper and its timing constraints |
| benches/ | ngspice benches, the bench ETF, the whole-readout harness, the routed controller's port cells, the logic and flow scripts, and the sweep configurations in benches/sweeps |
| rotep/ | the model and its block runs, the master curve and its generator, measurement code (decoders, noise split, ETF formulas, Fourier extraction, seeded noise, conversion runs, sweep statistics), the reader of the routed controller's port cells and the datasheet's plots |
| tests/ | pytest tests, the controller's SystemVerilog benches, test inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the datasheet, the model and controller manuals, the design review table and one note for each design failure met |
