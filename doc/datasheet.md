# ROTEP datasheet

ROTEP is the readout IP of an on-die electrothermal filter (ETF) temperature sensor in SKY130. It returns the phase of the ETF's thermopile signal as a 16-bit count, from which the die temperature is read through the master curve. The readout is a first-order phase-domain sigma-delta modulator on one 1.62 to 1.98 V supply, and it is meant to be woken for one reading and then powered down.

A folded gm stage with a PMOS input pair of at least 500 uS turns the thermopile voltage into current. The chopper CH1, placed at the NMOS cascode sources, multiplies that current by a square-wave reference delayed by 45° or 135° behind the heater drive, and a 40 pF MIM integrator sums the product. A StrongARM comparator decides the sign of the integrator once per drive period, and its decision selects the reference of the next period. The controller counts the periods that used the 45° reference, which is a sinc1 decimation of the bitstream. CH2 chops the PMOS current sources, and four regulated-cascode boosters hold their own nodes, sensed ahead of the choppers, at references that track the corner. Each booster's first stage stays with its node and reaches the second stage of the cascode that the node feeds through switches driven with that chopper, so no Miller cap swings between the cascode gates at a chopper edge.

Every conversion runs in two halves of opposite polarity. The second half inverts the heater drive and the meaning of the decision together, so a DC current that reaches the integrator without being chopped cancels in the total count.

| block | contents |
|---|---|
| rotep_core | PMOS input pair in common centroid, degenerated NMOS folding sinks, CH1, NMOS cascodes, degenerated PMOS current sources, CH2, PMOS cascodes and four boosters |
| rotep_cmfb | resistive common-mode sensing of the integrator through low-threshold followers, and its error amplifier |
| rotep_integrator | 40 pF of cap_mim_m3_1 between OUTP and OUTN, and its reset switch |
| rotep_comparator | StrongARM comparator with an SR latch |
| rotep_bias | constant-gm reference with start-up and power-down, and the input common mode VCMI |
| rotep_input | ETF switches, test-mode switches and the kit-resistor divider |
| rotep_drivers | buffers from the controller to the switches and the comparator clock |
| rotep_ctrl | controller (SystemVerilog): timing, decimation, chop inversion, wake-up and test mode |

The analog top rotep_analog instantiates the first seven blocks and nothing else. The core is drawn, and its layout measures 165 × 481 um. The other analog blocks are schematics, and the controller is synthesised to sky130hd standard cells.

![Layout of rotep_core](rotep_core_layout.png)

The core layout above is drawn by layout/rotep_core.py (`make layout`). The input pair is two rows of eight fingers, AABBBBAA over BBAAAABB, with tied dummies at the ends. The folding sinks and their resistors are interdigitated ABBA with dummies, and each chopper and each set of booster switches is one diffusion of four fingers in a ring, so that every switch sees the same neighbours.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | | analog supply |
| VSSA | supply | | analog ground |
| ETFP | analog input | VDDA | thermopile, positive terminal |
| ETFN | analog input | VDDA | thermopile, negative terminal, held at VCMI |
| HEAT | output | CLK | heater drive, an 85 kHz square wave |
| CLK | input | | 6.12 MHz clock |
| RST_N | input | asynchronous | reset, active low |
| EN | input | asynchronous | wake-up request, low powers the readout down |
| TEST | input | CLK, synchronised | test mode |
| CODE[6:0] | input | CLK, synchronised | test-mode delay in steps of 5° |
| LEN | input | CLK, synchronised | conversion length, 0 for 2 × 64 windows and 1 for 2 × 16384 |
| DOUT[15:0] | output | CLK | count of 45° windows in the last conversion |
| DONE | output | CLK | one-clock strobe when DOUT is new |

The thermopile floats. The readout holds ETFN and INN at VCMI, so ETFP carries VCMI plus the ETF voltage and the noise of VCMI stays common-mode. TEST, LEN and CODE pass a two-flop synchroniser, so a change takes effect at the third rising edge of CLK. EN passes its own two-flop synchroniser, and EN low clears it and the sequencer without the clock. The controller runs on the digital supply, whose level equals VDDA at every corner in the benches. HEAT is a logic signal, and the heater and its driver are outside the IP.

The controller and the analog top are connected by these internal signals. The stock flow puts a port buffer on every output of the routed controller, and each load is the first gate of rotep_drivers, given with its NMOS and PMOS widths.

| signal | driven by | load in the analog top | function |
|---|---|---|---|
| PD | controller, port buffer sky130_fd_sc_hd__clkdlybuf4s15_1 | inverter (0.42 and 1 um) and NOR (0.42 and 2 um) | power-down, high is off |
| CHP | controller, port buffer sky130_fd_sc_hd__clkdlybuf4s15_1 | inverter (3 and 7.5 um) | CH1 phase |
| CH2P | controller, port buffer sky130_fd_sc_hd__clkdlybuf4s15_1 | inverter (3 and 7.5 um) | CH2 phase |
| INTRST | controller, port buffer sky130_fd_sc_hd__clkdlybuf4s15_1 | inverter (0.42 and 1 um) | integrator reset, high shorts the integrator |
| CMPCLK | controller, port buffer sky130_fd_sc_hd__clkdlybuf4s15_1 | inverter (0.42 and 1 um) | comparator strobe |
| TSEL | controller, port buffer sky130_fd_sc_hd__clkdlybuf4s15_1 | inverter (0.42 and 1 um) | test-mode select |
| TSQ | controller, port buffer sky130_fd_sc_hd__clkdlybuf4s15_1 | inverter (0.84 and 2 um) | test square wave |
| CMP | comparator | controller input | decision, high when v(OUTP) > v(OUTN) |

HEAT leaves through the same port buffer. The whole-readout benches drive the analog top through the cells that benches/controller_ports.spice takes from the routed netlist (`make ports`), and the flow bench fails when the routed netlist puts another cell on these outputs.

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply VDDA | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | °C |
| CLK frequency | | 6.12 | | MHz |
| heater drive frequency, CLK / 72 | | 85.00 | | kHz |
| heater power, mean of the square drive | | 1 | | mW |
| thermopile source resistance | | 15 | | kOhm |
| thermopile fundamental at 27 °C and 1 mW | | 200 | | uV peak |

The ETF's phase follows the square root of the drive frequency, so CLK must come from the radio's crystal reference. A clock error of 100 ppm moves the phase by about 0.004°.

The ETF is a bench model outside the IP. Its heater-to-thermopile phase is r·sqrt(π·f/D), with r = 24 um and f = 85 kHz, where the diffusivity D is 0.8 cm²/s at 27 °C and scales as 1/T^1.8. The thermopile amplitude follows the same exponential attenuation. The following table gives the signal that the readout sees at 1 mW, and μ is the share of windows that use the 45° reference at balance.

| temperature (°C) | -40 | 27 | 70 | 125 |
|---|---|---|---|---|
| ETF phase (deg) | 63.29 | 79.45 | 89.62 | 102.45 |
| fundamental (uV peak) | 265.1 | 200.0 | 167.5 | 133.9 |
| phase slope (deg/K) | 0.2443 | 0.2382 | 0.2351 | 0.2316 |
| μ | 0.752 | 0.593 | 0.503 | 0.390 |

The IP is verified at four corners. Every analog block uses the kit's resistors and capacitors, which follow the corner's resistor and capacitor setting.

| corner | process | VDDA (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ss_hot | ss | 1.62 | 125 | high |
| ff_hot | ff | 1.98 | 125 | low |

## Conversion

A drive period is 72 clock cycles (ticks of 5°, 11.765 us). The controller drives the heater, both choppers, the comparator strobe and the integrator reset on fixed ticks of every period.

| output | high on ticks |
|---|---|
| HEAT, normal polarity | 0 to 35 |
| CH2P | 0 to 35 |
| CHP, 45° reference | 27 to 62 |
| CHP, 135° reference | 45 to 71 and 0 to 8 |
| CMPCLK | 16 |

A window runs from tick 18 to tick 17 of the next period. The decision is registered one tick after the strobe, and the new reference takes over at tick 18, where both references are low. In the first half a high decision selects the 135° reference, and window 0 of each half always uses the 45° reference.

A conversion has four phases, each starting at a window start. The parameter RESET_PERIODS of rotep_ctrl sets the length of the first reset, and its default is 3.

| phase | INTRST | heater | length |
|---|---|---|---|
| first reset | high | normal | RESET_PERIODS periods |
| first half | low | normal | N windows |
| middle reset | high | inverted from its first tick 0 | 2 periods |
| second half | low | inverted, decision inverted | N windows |

N is 64 for LEN = 0 and 16384 for LEN = 1. Edge 1 is the first rising edge of CLK that samples EN high. The controller wakes at edge 3, releases PD and starts the first reset, and DONE rises at edge 3 + 72 × (RESET_PERIODS + 2N + 2). With EN high, the next conversion starts at DONE with its own first reset.

| LEN | windows | EN to DONE (periods) | EN to DONE (clock cycles) | at 6.12 MHz | DONE to DONE (clock cycles) |
|---|---|---|---|---|---|
| 0 | 2 × 64 | 133 | 9578 | 1.565 ms | 9576 |
| 1 | 2 × 16384 | 32773 | 2359658 | 385.565 ms | 2359656 |

The clock-cycle counts are taken from edge 1. Because EN is asynchronous, the time from the EN edge itself is up to one clock period longer. DOUT holds its value until the next DONE and is cleared only by RST_N.

The phase is decoded from DOUT with μ = DOUT / 128 for LEN = 0 and μ = DOUT / 32768 for LEN = 1:

    φ = 90° + atan(1 − 2μ)

The temperature is the inverse of the master curve (rotep/master_curve.csv) at φ. The curve holds the decoded phase of the model's noise-free LEN = 1 conversion at tt without mismatch, every 5 °C from -42.5 to 127.5 °C, and so contains the nominal readout's own lag (ROTEP behavioural model, section Master curve). LEN = 1 is the measuring length. LEN = 0 decimates 128 samples, whose quantization alone can reach 1.18° (about 5 °C), and it serves the transistor-level verification.

## Test mode

With TEST high the controller disconnects the ETF (TSEL high) and keeps HEAT low. TSQ then carries the heater drive delayed by CODE × 5°, and the input block feeds that square wave to the input pair through a divider of kit resistors, ±250 uV at 1.8 V. The square wave inverts at the second half together with the decision, because it stands in for the heater. CODE runs from 0 to 71, and larger values are treated as 71. The loop balances at

    φ = 135° − 90°·μ

where φ is CODE × 5°. Test mode is verified at CODE 12, 18 and 24 (60°, 90° and 120°).

## Power-down, wake-up and aborts

EN low forces PD high and HEAT low through gates, without the clock, because the radio may stop the clock as soon as it drops EN. Every branch of every analog block has a series device that PD turns off, and power-down leaves no path through the divider or VCMI. The other controller outputs except DOUT and DONE return to their reset values at once.

After EN rises, the bias and the integrator common mode settle within a few microseconds, and the first reset of three drive periods (35.3 us) also covers the ETF's settling after the heater starts. Wake-up is measured from EN to the tail current within 1% and the integrator common mode within 10 mV of an always-enabled readout in the same deck.

| event while awake | response |
|---|---|
| EN low | power-down, no DONE |
| TEST or LEN changed | abort without DONE, restart with the first reset |
| CODE changed in test mode | abort without DONE, restart with the first reset |
| CODE changed in normal mode | ignored |

After RST_N, PD and INTRST are high, DOUT is 0 and every other output is low. The controller's behaviour is given in full in ROTEP controller, sections Normal operation and Power-down, aborts and restart.

## Results

Every figure is marked with its source.

| source | netlist |
|---|---|
| extracted | transistor level, the core from its extraction (Magic's C-only netlist in the reduced form of layout/reduce.py) and every other analog block from its schematic with junction areas and estimated wire loads |
| model | the behavioural model, with parameters from block runs of the extracted netlists at the same corner and mismatch sample |
| logic | the controller's RTL in Verilator and Icarus, or its routed netlist after the OpenROAD flow |

The tables that signoff writes (spec/values.csv) label the extracted rows "schematic", because the blocks around the core have no layout. Noise figures are .noise estimates, since ngspice devices are silent in transient.

A conversion runs the whole readout with the controller for 3 + 64 + 2 + 64 drive periods, with every controller output reaching the analog top through its port buffer, and with the bench ETF, its Johnson noise and the readout's estimated input noise as seeded sources. Its phase error is the decoded phase less the bench ETF's phase at the simulation temperature. The readout error is the worst temperature error over 12 temperatures from -40 to 125 °C of the model's noise-free LEN = 1 conversion, decoded through the master curve, with the ETF at its nominal size. The resolution is the standard deviation of 20 one-second conversions at 125 °C and 1 mW with the thermopile's and the readout's noise.

<!-- results tables begin -->

The figures below come from the `signoff run signoff/rotep.toml` and `signoff run signoff/rotep_core.toml` of `make test` in the `.ci/run` of commit 16fab7a on a clean clone with an empty HOME, which ended in SIGNOFF PASS for both. "extracted core" means the whole readout with rotep_core simulated from its reduced extraction and the other blocks from their schematics, "model" the model bench, and "logic" the controller's bench and flow. Test-mode figures carry no readout noise.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | netlist |
|---|---|---|---|---|---|---|
| decimated phase error, 128 samples (deg) | ±2 | -0.07 | 0.86 | -0.11 | -0.11 | extracted core |
| decimated phase error at tt, -40 / 27 / 125 °C (deg) | ±2 | 0.14 / -0.07 / -0.11 |  |  |  | extracted core |
| decimated phase error, 2 mismatch samples (deg) | ±2 |  |  |  | -0.11 / -0.11 | extracted core |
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

The lag beyond the input pole of the nominal die reads 0.0210, 0.0266 and 0.0371° at tt and -40, 27 and 125 °C, 0.0254 and 0.0447° at ss (-40 and 125 °C) and 0.0175 and 0.0316° at ff, so it moves by -0.0055 to +0.0076° against tt at the same temperature. The integrator's leak in operation reads 127 ms on the weakest die of the readout-error row (ff_hot, 125 °C), and the nominal ss die's readout error at -40 °C -0.008 °C. ss_cold and ss_hot characterise the same dice, because both run the ss process at 1.62 V.

<!-- results tables end -->

## Plots

`make datasheet` (rotep/datasheet.py) writes the three plots below from the last `signoff run signoff/rotep.toml` (build/signoff/rotep) and the model. It reads spec/values.csv, the parameters that the model bench wrote for every die (spec/model/*/parameters.json) and the waveform that the wakeup bench wrote at tt, and it fails without writing a plot when any of them is missing. The plots committed here were written by `python3 -m rotep.datasheet` from the signoff run folder of the `.ci/run` of commit 808de57, where every die kept its common mode.

![Decoded phase against temperature](datasheet_phase.png)

The master curve (model, nominal die at tt, LEN = 1) and the three conversions at tt (extracted, LEN = 0) from the conversion_typ row. The lower panel shows the decoded phase less the ETF's phase, which is the readout's own lag for the master curve and the lag plus quantization and noise for the conversions.

![Readout error against temperature](datasheet_readout_error.png)

Readout error of every mismatch sample at every corner (model). Each die's deviation from the nominal readout, from its block runs at -40 and 125 °C (and 27 °C at tt), is interpolated to each temperature, as the model bench does for the readout_error row, and the dashed lines are the specification's ±0.2 °C. The band is the mean ± 3 sigma at each temperature, while the row takes the worst temperature of each sample first.

![Wake-up at tt](datasheet_wakeup.png)

Tail current of the input pair and integrator common mode after EN at tt (extracted), with the always-enabled reference readout of the same deck. The shaded bands are 1% of the reference tail current and 10 mV of its common mode, and the vertical line is the wakeup_time figure.

## Open items

These items stand in the sign-off pending list.

| item | state |
|---|---|
| CPU time of a CI run | The plan asks for at most half the CPU of b788bc7's CI run on the same machine. A conversion at tt took 942 CPU-seconds against 603 for b788bc7's, started together on one machine: the routed controller's port cells, 64 more MOSFETs, cost about half again. |
| replayed clock tick | A falling clock edge inside a rejected time step can be replayed to the controller, which then counts a tick twice. Every whole-readout run checks DONE within half a tick of its nominal time, so such a run fails; the check of each output edge on its tick is not built yet. |
| test-mode noise | Test-mode runs carry no input noise, because with the ETF disconnected the bench has no place for an input-referred source ahead of the input pair. |
| crossed corners | Outside CI and on the schematic before the core was drawn, the saturation margin with 0.25 V a side read -82 mV at fs, 1.62 V and 125 °C and 11 mV at ff, 1.62 V and 125 °C. The crossed corners have not been run on the present core. |
