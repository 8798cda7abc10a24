# ROTEP behavioural model

The model (rotep/model.py) runs the readout's first-order loop tick by tick, with the timing of the controller manual. A window runs from tick 18 to tick 17 of the next period. Each tick adds to the integrator's differential voltage x = v(OUTP) − v(OUTN) the charge of that tick: the thermopile voltage times the transconductance and CH1's sign, the DC current of the window's reference, the currents chopped by CH1 and CH2, and the input noise. The integrator leaks with its own time constant. The comparator compares x with its offset at the start of tick 16, and a high decision picks the 135° reference for the next window in the first half and the 45° reference in the second. Each half starts from the voltage that the reset leaves, window 0 of a half always uses 45°, and the count of 45° windows of both halves is decoded with μ = count / (2N), as DOUT is.

The thermopile voltage is the bench ETF's sine, with the amplitude and phase of rotep/etf.py, delayed by the readout's own lag and inverted in the second half together with the decision. In test mode it is the divider's square wave, ±250 uV at 1.8 V, delayed by CODE ticks. The charge of every tick is integrated exactly, so a window reduces to two numbers for each reference and polarity, its step at the strobe and at its end. Both halves and any number of lanes (temperatures, seeds) run side by side as numpy vectors. A noise-free LEN = 1 conversion at 24 temperatures takes about 0.5 s.

## Parameters

Every parameter comes from one deck of block runs at the corner and mismatch sample of the run (rotep/blocks.py), so that all of them belong to one die.

| parameter | meaning | block run |
|---|---|---|
| transconductance | thermopile voltage to integrator current with CH1 straight | .ac at 85 kHz with the integrator held at zero |
| lag_deg | lag of that current behind the thermopile voltage, less CH1's delay behind its controller edge | the same .ac, and the c1 and c1b crossings in the transient |
| capacitance, leak_s | differential capacitance and leak time constant of the integrator | .ac at 1 Hz of the held integrator |
| dc_45, dc_135 | mean current of a 45° and of a 135° window: unchopped DC current, charge injected at the CH1 and CH2 edges, and the reset's release in the first window | integrator step over each window of the transient |
| chopped_ch1, chopped_ch2 | currents chopped by CH1 and by CH2, which shift the integrator at the strobe | fit to the integrator's steps over the ticks without an edge |
| comparator_offset | threshold of the comparator | threshold voltages of its input pair at the operating point |
| reset_voltage | x right after the integrator's release | the transient, extrapolated back over the first tick |
| noise_density | input noise of the readout, chopped devices at f_drive and unchopped ones at f_drive/32768 | .noise of the held integrator, split by rotep/noise.py |

The deck contains one instance of every block, wired as in rotep_analog, with the thermopile's 15 kOhm on ETFP. The small-signal runs hold the integrator at zero through 1 mOhm and read the current into the hold, and a series source keeps the reset switch open for them. The transient then opens the hold, runs the reset for 18 ticks, releases the integrator at a window start and runs one window on each reference with the thermopile at rest, sampling x at every tick edge. The comparator is not strobed there, because strobes on a balanced integrator doubled the transient's CPU time. Its kickback is therefore left out, and it cancels over the two halves like the comparator's offset. Each operating point comes from a 10 us transient (optran), three times faster than gmin stepping here, and within 0.15% of it on the leak.

A die whose integrator common mode sits more than 0.3 V from the CMFB's 0.47 VDDA fails the run, because none of its parameters would describe a working readout.

The .ac lag was checked against transients of chopped windows with a sine input at reltol 1e-4, which took about 30 CPU-seconds each. They read 0.457° against 0.436° at tt and 27 °C, 0.650° against 0.656° at ss_hot, and 0.417° and 0.505° against 0.369° and 0.492° on two mismatch samples at tt.

## Figures

| figure | bench | definition |
|---|---|---|
| readout_error_c | model | worst temperature error over 12 temperatures from −40 to 125 °C of a noise-free LEN = 1 conversion, decoded through the master curve, with its sign |
| etf_spread_c | model | largest temperature change over the same temperatures when r is one sigma (15 nm) long |
| resolution_c | model | standard deviation of 20 one-second conversions (2 × 42500 windows) at 125 °C and 1 mW, with the thermopile's and the readout's noise; nominal runs only |
| cpu_s | model | CPU time of the run, block runs included |
| model_delta_deg | conv | absolute difference between the model's and the transistors' decoded phases of the same conversion |
| count_first_half, count_second_half | conv | each half's 45° windows in the transistor run, from CHP sampled 17.5 ticks into every window |
| model_count_first_half, model_count_second_half | conv | the same from the model |

The block parameters are taken at the corner's temperature. For the readout error at another temperature, the corner's deviation from the nominal readout at its own temperature is carried to that temperature along the nominal readout: as a ratio for transconductance, capacitance, leak and noise, and as a difference for the rest. Mismatch runs skip the noise analysis and the resolution, which only the nominal runs of the resolution row read.

In conv the model runs on the transistor run's own noise sequence, integrated tick by tick from the same PWL samples, and each half starts where the run's INTRST fell. The block runs add about 8 CPU-seconds to a conversion. Mismatch samples of conv print only the transistors' counts, because the block deck draws mismatch in its own device order and so describes another die (note on mismatch draw order).

## Master curve

rotep/master_curve.csv holds the decoded phase of the model's noise-free LEN = 1 conversion at tt without mismatch, every 5 °C from −42.5 to 127.5 °C. The readout sits on the die that it measures, so the curve takes the nominal readout at each temperature, interpolated through nominal block runs at −40, 27 and 125 °C, whose parameters head the file. `make master` runs those three model benches and rotep/master.py, which refuses runs from another corner or from a mismatch sample. The curve must be made again whenever a block changes its nominal behaviour, since every die is judged against it.

## Results

The figures of this section were made on the core's schematic, before the core was drawn and before its NMOS boosters were changed. The figures on the drawn core stand in the README and the datasheet.

Model bench over the readout_error row's runs (10 fixed-seed samples a corner) and the resolution row's nominal runs at 125 °C, commit 16474b8:

| corner | readout error, mean (°C) | sigma (°C) | mean ± 3 sigma (°C) | lag, mean and sigma (deg) |
|---|---|---|---|---|
| tt | −0.003 | 0.163 | −0.49 to 0.49 | 0.435, 0.036 |
| ss_cold (9 samples) | 0.257 | 0.173 | −0.26 to 0.78 | 0.414, 0.041 |
| ss_hot | 0.355 | 0.245 | −0.38 to 1.09 | 0.656, 0.056 |
| ff_hot | −0.155 | 0.132 | −0.55 to 0.24 | 0.540, 0.029 |

| nominal die at 125 °C | readout_error_c | etf_spread_c | resolution_c | readout noise (nV/rtHz) |
|---|---|---|---|---|
| tt | −0.019 | 0.271 | 0.059 | 11.4 |
| ss (ss_cold and ss_hot rows) | 0.356 | 0.285 | 0.051 | 11.7 |
| ff | −0.144 | 0.291 | 0.058 | 11.6 |

Sample 5 at ss_cold is refused: its integrator common mode settles at 0.245 V against 0.761 V (note on the common mode at ss_cold). A mismatch run took 5.7 to 10.5 CPU-seconds and a nominal run 8.4 to 11.5, and the 44 runs of both rows took 367 CPU-seconds, signoff's own work included, on 3 cores.

Model against transistors in conv, commit f04310f, nominal dies:

| corner | transistors, halves | model, halves | model_delta_deg |
|---|---|---|---|
| tt, 27 °C | 38 + 38 | 38 + 38 | 0.000 |
| ss_cold, −40 °C | 47 + 47 | 47 + 48 | 0.730 |
| ss_hot, 125 °C | 25 + 26 | 25 + 25 | 0.857 |
| ff_hot, 125 °C | 25 + 25 | 25 + 25 | 0.000 |

## Design review runs

| case | run | result |
|---|---|---|
| DR3 | `make dr3`: model bench at ss_hot, noise seeds 1 and 2 | readout_error_c 0.3561 on both, resolution_c 0.0642 and 0.0636 |
| DR7 | `make dr7` and tests/test_model.py: test mode, CODE 18, 2 × 16384 windows, nominal readout without its lag | 90.00000°, and 67.5° or 112.5° with the square wave left uninverted |
| DR10 | `make dr10`: 50 seeds at 125 °C, nominal readout, no readout noise | 0.0478 °C rms, 6.7% under the analysis's 0.0512 |

The DR7 run leaves the readout's lag out, because it checks the inversion alone. With the lag of the tt front end (0.44°) the same run reads 90.43°. Test mode bypasses the thermopile, so only the part beyond the input pole (about 0.27°) acts there.

## Limits

- The comparator's offset is the threshold difference of its input pair. The latch's own mismatch and the kickback are left out, and both cancel over the two halves.
- The lag is the small-signal lag of the held front end, which agreed with transients of chopped windows within 0.05°.
- The ETF is the bench model's ideal sine, and the readout's noise is white at the density of the .noise split.
- Resolution from 20 seeds carries about 16% of statistical spread.
