# ROTEP behavioural model

The model (rotep/model.py) runs the readout's first-order loop tick by tick, with the timing of the controller manual. A window runs from tick 18 to tick 17 of the next period. Each tick adds to the integrator's differential voltage x = v(OUTP) − v(OUTN) the charge of that tick: the thermopile voltage times the transconductance and CH1's sign, the DC current of the window's reference, the currents chopped by CH1 and CH2, and the input noise. The integrator leaks with its own time constant. The comparator compares x with its offset at the start of tick 16, and a high decision picks the 135° reference for the next window in the first half and the 45° reference in the second. Each half starts from the voltage that the reset leaves, window 0 of a half always uses 45°, and the count of 45° windows of both halves is decoded with μ = count / (2N), as DOUT is.

The thermopile voltage is the bench ETF's sine, with the amplitude and phase of rotep/etf.py, delayed by the readout's own lag and inverted in the second half together with the decision. In test mode it is the divider's square wave, ±250 uV at 1.8 V, delayed by CODE ticks. The charge of every tick is integrated exactly, so a window reduces to two numbers for each reference and polarity, its step at the strobe and at its end. Both halves and any number of lanes (temperatures, seeds) run side by side as numpy vectors. A noise-free LEN = 1 conversion at 24 temperatures takes about 0.5 s.

## Parameters

Every parameter comes from block runs of the die that the run simulates (rotep/blocks.py). The model bench makes them at -40 °C and 125 °C, and also at 27 °C at the typical process, at the corner's process and supply whatever the corner's own temperature. All temperatures run in one ngspice process, which parses the deck once and so draws the die's mismatch once, and `option temp` sets each temperature ahead of its runs. This gave the same values to every printed digit as separate runs of the deck with the header's `.temp` changed. On sample 1 at tt the comparator pair's vth read 0.644, 0.604 and 0.539 V at -40, 27 and 125 °C, and its offset -1.089 mV at all three. The conversion bench (conv) makes the same block runs at its own temperature only.

| parameter | meaning | block run |
|---|---|---|
| transconductance | thermopile voltage to integrator current with CH1 straight | .ac at 85 kHz with the integrator held at zero |
| lag_deg | lag of that current behind the thermopile voltage, less CH1's delay behind its controller edge | the same .ac, and the c1 and c1b crossings in the transient |
| capacitance | differential capacitance of the integrator | .ac at 1 Hz of the held integrator, with the choppers and the strobe still |
| leak_s | leak time constant of the integrator in a conversion | two transients with CH1, CH2 and the strobe running and unequal charges on the integrator (leak runs, below) |
| dc_45, dc_135 | mean current of a 45° and of a 135° window: unchopped DC current, charge injected at the CH1 and CH2 edges, and the reset's release in the first window | integrator step over each window of the transient |
| chopped_ch1, chopped_ch2 | currents chopped by CH1 and by CH2, which shift the integrator at the strobe | fit to the integrator's steps over the ticks without an edge |
| comparator_offset | threshold of the comparator | threshold voltages of its input pair at the operating point |
| reset_voltage, reset_voltage_inverted | x right after the release, in the first half and in the second half with the heater inverted | the reset run with the ETF's sine, taken back over the first tick, and its mirror image about the state at rest |
| noise_density | input noise of the readout, chopped devices at f_drive and unchopped ones at f_drive/32768 | .noise of the held integrator, split by rotep/noise.py, in nominal runs at 125 °C only and zero elsewhere |

The deck contains one instance of every block, wired as in rotep_analog, with the thermopile's 15 kOhm on ETFP. The small-signal runs hold the integrator at zero through 1 mOhm and read the current into the hold, and a series source keeps the reset switch open for them. The transient then opens the hold, holds the integrator in reset for one period with CH1 on the 45° reference as the controller does, releases it at a window start and runs one window on each reference with the thermopile at rest, sampling x at every tick edge. The comparator is not strobed there, because strobes on a balanced integrator doubled the transient's CPU time. Its kickback is therefore left out, and it cancels over the two halves like the comparator's offset. The leak runs follow: two more transients from the same release, with CH1 on the 45°, 135° and 45° references, CH2 and the strobe running, and a differential current over the first tick that puts 0.05 V and 0.25 V on the integrator. Both charges have one sign, so the comparator decides alike in both runs, and its kickback, the currents and the chopper charges cancel in their difference, which only the leak moves. The leak time constant is two periods over the log of the difference's ratio between the ends of the first and the third window. The difference moves by about 1e-4 of itself there, so these two runs use reltol 1e-5: at ngspice's default of 1e-3 a mismatch die at ss_hot read -70 ms (a growing difference) where 1e-5 and 1e-6 read 252 and 249 ms. A difference that grows fails the die, because the model holds only a leak, and the static leak of the .ac run is printed beside it as static_leak_ms. Each operating point comes from a 10 us transient (optran), three times faster than gmin stepping here, and within 0.15% of it on the leak.

The reset state depends on the thermopile's signal, because the signal current flows through the reset switch until the release. A second, short transient therefore applies the ETF's sine, with its amplitude and phase at the run's temperature and the heater in normal polarity, through the same period of reset and the release. The DC currents and the CH1 residue come from the transient with the thermopile at rest, and the same currents take the reset run's sample at the end of the first tick back to the release, together with the sine's charge over that tick as the model adds it. The second half's state is the mirror image of the first half's about the state at rest. Reset runs in both polarities on 18 dice and temperatures at tt and ss_hot agreed with that within 0.7 uV, so the inverted polarity is not run. At ss_hot the nominal die starts its halves at +0.538 and -0.531 mV, where the transistor conversion read +0.47 and -0.58 mV and the model without the signal 0.004 mV. A reset of 18 ticks left the state with the sine 3% away from that of one period, and two periods gave the same as one. Test mode drives the pair from the divider rather than the thermopile, so it starts both halves from the mean of the two states.

A die whose integrator common mode lies more than 50 mV from 0.47 VDDA at any of its temperatures is not a working die (design review DR20). The model bench prints the common mode at every temperature and then exits with an error, so signoff counts the sample as a run without a value and the readout_error row fails rather than dropping it. The conv bench and a single block run only refuse a common mode more than 0.3 V away, where the CMFB has lost it and no parameter means anything.

The .ac lag was checked against transients of chopped windows with a sine input at reltol 1e-4, which took about 30 CPU-seconds each. They read 0.457° against 0.436° at tt and 27 °C, 0.650° against 0.656° at ss_hot, and 0.417° and 0.505° against 0.369° and 0.492° on two mismatch samples at tt. At reltol 1e-5 the reset states of the nominal die at ss_hot moved by 0.2 uV or less, the lag by 0.0014° and dc_45 by 0.01 nA.

## Figures

| figure | bench | definition |
|---|---|---|
| readout_error_c | model | worst temperature error over 12 temperatures from −40 to 125 °C of a noise-free LEN = 1 conversion, decoded through the master curve, with its sign |
| etf_spread_c | model | largest temperature change over the same temperatures when r is one sigma (15 nm) long |
| resolution_c | model | standard deviation of 20 one-second conversions (2 × 42500 windows) at 125 °C and 1 mW, with the thermopile's and the readout's noise; nominal runs only |
| common_mode_v_T | model | integrator common mode at the release, at each temperature T of the block runs (m40, 27, 125) |
| front_lag_deg_T, input_lag_deg_T | model | lag of the integrator current and of the pair's input behind the thermopile voltage at 85 kHz, at each temperature T |
| lag_beyond_pole_deg_T | model | front_lag_deg_T less input_lag_deg_T, the lag beyond the input pole |
| front_lag_deg, input_lag_deg, lag_beyond_pole_deg | model | the same at the corner's own temperature, as are the other block figures without a temperature in their name |
| reset_mv, reset_inverted_mv | model | reset_voltage and reset_voltage_inverted at the corner's temperature |
| cpu_s | model | CPU time of the run, block runs included |
| model_delta_deg | conv | absolute difference between the model's and the transistors' decoded phases of the same conversion |
| count_first_half, count_second_half | conv | each half's 45° windows in the transistor run, from CHP sampled 17.5 ticks into every window |
| model_count_first_half, model_count_second_half | conv | the same from the model |

At any other temperature a die's parameters are the nominal readout's there, moved by the die's deviation from the nominal readout, which is interpolated between the temperatures of its block runs (a straight line through two, a parabola through three). The deviation is a ratio for transconductance, capacitance, leak rate and noise, and a difference for the rest. The deviation is interpolated rather than the die's own values, because the nominal readout holds most of the curvature in temperature. On two tt samples of the model bench (mismatch samples 1 and 2, the core with the booster switches between the stages), the deviation carried from -40 and 125 °C predicted the lag at 27 °C within 0.0003° and 0.0023° and the leak in operation within 8% and 2%, where a straight line through the die's own values missed by 0.0043° and 0.0024° and by 19% and 7%. Mismatch runs skip the noise analysis and the resolution, which only the nominal runs of the resolution row read, and the resolution takes the die's own parameters at 125 °C.

In conv the model runs on the transistor run's own noise sequence, integrated tick by tick from the same PWL samples, and each half starts where the run's INTRST fell. Mismatch samples of conv print only the transistors' counts, because the block deck draws mismatch in its own device order and so describes another die (note on mismatch draw order).

## Master curve

rotep/master_curve.csv holds the decoded phase of the model's noise-free LEN = 1 conversion at tt without mismatch, every 5 °C from −42.5 to 127.5 °C. The readout sits on the die that it measures, so the curve takes the nominal readout at each temperature, interpolated through the nominal block runs at −40, 27 and 125 °C, whose parameters head the file. `make master` makes one nominal model bench run at tt, which characterises all three temperatures, and rotep/master.py, which refuses a missing or garbled run, a run from another corner or from a mismatch sample, and fewer than three temperatures. The curve must be made again whenever a block changes its nominal behaviour, since every die is judged against it.

## Results

The model bench was run on the drawn core of commit 6b38ca7 by `signoff sim signoff/rotep.toml model --corner CORNER --samples N`, with three fixed-seed samples at tt and ss_hot and two at ff_hot, each with the nominal die of the resolution row. ss_cold was not run. It has the process and supply of ss_hot, so its samples are the same dice and give the same figures.

| die | common mode at -40 / 27 / 125 °C (V) | lag beyond the input pole at -40 / 27 / 125 °C (deg) | readout_error_c (°C) |
|---|---|---|---|
| tt, sample 1 | 0.889 / 0.891 / 0.882 | 0.122 / 0.147 / 0.194 | 0.049 |
| tt, sample 2 | 0.875 / 0.885 / 0.885 | 0.102 / 0.129 / 0.180 | −0.042 |
| tt, sample 3 | 0.889 / 0.896 / 0.891 | 0.107 / 0.134 / 0.184 | −0.025 |
| tt, nominal | 0.886 / 0.892 / 0.888 | 0.110 / 0.136 / 0.186 | 0.013 |
| ss_hot, sample 1 | 0.795 / – / 0.807 | 0.154 / – / 0.240 | 0.177 |
| ss_hot, sample 2 | 0.778 / – / 0.806 | 0.125 / – / 0.218 | 0.092 |
| ss_hot, sample 3 | 0.790 / – / 0.812 (refused) | | |
| ss_hot, nominal | 0.789 / – / 0.811 | 0.137 / – / 0.228 | 0.134 |
| ff_hot, sample 1 | 0.977 / – / 0.958 | 0.096 / – / 0.176 | −0.059 |
| ff_hot, sample 2 | 0.969 / – / 0.968 | 0.083 / – / 0.165 | −0.094 |
| ff_hot, nominal | 0.978 / – / 0.968 | 0.088 / – / 0.168 | −0.082 |

The window is 0.846 ± 0.05 V at tt, 0.761 ± 0.05 V at ss_hot and 0.931 ± 0.05 V at ff_hot. Sample 3 at ss_hot lies 51 mV above it at 125 °C, so its run fails and signoff reports the readout_error row at ss_hot as not measured (1 of 3 runs gave no value). The tt samples span −0.151 to 0.139 °C as mean ± 3 sigma. The nominal dies read 0.059 °C rms (tt) and 0.065 °C rms (ss_hot) for resolution_c, with 10.7 and 11.0 nV/rtHz of readout noise, and etf_spread_c is 0.271 °C.

With 5 to 12 processes on the 8 cores, a mismatch die took 17 to 18 CPU-seconds at tt and ff_hot and 11 to 12 at ss_hot, and the nominal die at tt 20 with its noise analysis and resolution, against 3.4 to 4.7 CPU-seconds for the runs at the corner's temperature alone that these replace. At ff the runs at -40 °C take twice as long as those at 125 °C, with 7.8 Newton iterations a timepoint in the transients against 3.6.

Model against transistors in conv, commit f04310f, nominal dies:

| corner | transistors, halves | model, halves | model_delta_deg |
|---|---|---|---|
| tt, 27 °C | 38 + 38 | 38 + 38 | 0.000 |
| ss_cold, −40 °C | 47 + 47 | 47 + 48 | 0.730 |
| ss_hot, 125 °C | 25 + 26 | 25 + 25 | 0.857 |
| ff_hot, 125 °C | 25 + 25 | 25 + 25 | 0.000 |

The same comparison on the drawn core of commit 6b38ca7, with the reset states taken with the ETF's sine, by `signoff sim signoff/rotep.toml conv --corner ss_hot --samples 0` (ss process at 1.62 V):

| temperature | transistors, halves | model, halves | model_delta_deg |
|---|---|---|---|
| −40 °C | 47 + 48 | 47 + 48 | 0.000 |
| 27 °C | 38 + 38 | 38 + 38 | 0.000 |
| 125 °C | 24 + 24 | 25 + 25 | 1.697 |

At 125 °C the model counts 25 + 25 with its reset states at rest, at +0.47 and -0.58 mV and at ±2 mV alike. It reaches 24 + 24 only with its lag 0.9° larger. A comparator offset or a DC current moves the two halves in opposite directions and cannot.

## Design review runs

| case | run | result |
|---|---|---|
| DR3 | `make dr3`: model bench at ss_hot on the core's schematic, noise seeds 1 and 2 | readout_error_c −0.0661 on both, resolution_c 0.0551 and 0.0752 |
| DR7 | `make dr7` and tests/test_model.py: test mode, CODE 18, 2 × 16384 windows, nominal readout without its lag | 90.00000°, and 67.5° or 112.5° with the square wave left uninverted |
| DR10 | `make dr10`: 50 seeds at 125 °C, nominal readout, no readout noise | 0.0507 °C rms, 1.0% under the analysis's 0.0512 |

The DR7 run leaves the readout's lag out, because it checks the inversion alone. With the lag of the tt front end (0.31°) the same run reads 90.31°. Test mode bypasses the thermopile, so only the part beyond the input pole (about 0.14°) acts there.

## Limits

- The comparator's offset is the threshold difference of its input pair. The latch's own mismatch and the kickback are left out, and both cancel over the two halves.
- The lag is the small-signal lag of the held front end, which agreed with transients of chopped windows within 0.05°.
- The ETF is the bench model's ideal sine, and the readout's noise is white at the density of the .noise split.
- The reset states are taken with the ETF's nominal radius and 1 mW, and the lanes with the radius one sigma long and the resolution's noisy conversions keep them.
- Resolution from 20 seeds carries about 16% of statistical spread.
