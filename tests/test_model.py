import dataclasses
import json
import math

import numpy as np
import pytest

from pathlib import Path

from rotep import blocks, conv, etf, master, model, modelbench, readout, review, sweep
from rotep.run import RunError, values

CASES = Path(__file__).parent / "cases"

TEMPERATURES = [-40.0, 27.0, 125.0]
IDEAL = model.Parameters()


def true_phases(temperatures):
    return np.array([etf.phase_deg(temp_c) for temp_c in temperatures])


# loop and decoding

def test_ideal_long_conversion_reads_the_etf_phase():
    phases = model.etf_conversion(IDEAL, TEMPERATURES)
    assert phases == pytest.approx(true_phases(TEMPERATURES), abs=0.005)


def test_ideal_short_conversion_stays_within_quantization():
    temperatures = list(np.linspace(-40, 125, 12))
    errors = model.etf_conversion(IDEAL, temperatures, windows=model.SHORT_WINDOWS) - true_phases(temperatures)
    assert np.max(np.abs(errors)) < 1.18
    assert np.max(np.abs(errors)) > 0.1


def test_lag_moves_the_reading_by_itself_and_with_its_sign():
    for lag in (0.5, -0.5):
        shifted = dataclasses.replace(IDEAL, lag_deg=lag)
        difference = model.etf_conversion(shifted, TEMPERATURES) - true_phases(TEMPERATURES)
        assert difference == pytest.approx([lag] * 3, abs=0.01)


def test_test_mode_codes_read_their_delay():
    assert model.testmode_conversion(IDEAL, 18) == pytest.approx(90.0, abs=0.01)
    assert model.testmode_conversion(IDEAL, 12, windows=model.SHORT_WINDOWS) == pytest.approx(60.47, abs=0.01)
    assert model.testmode_conversion(IDEAL, 24, windows=model.SHORT_WINDOWS) == pytest.approx(119.53, abs=0.01)


def test_design_review_dr7_test_mode_over_32768_periods():
    nominal = master.load().parameters_at(27.0)
    assert model.testmode_conversion(nominal, 18, lag_deg=0.0) == pytest.approx(90.0, abs=0.01)

    # a square wave left uninverted in the second half runs away there, as DR7 found
    ticks = model.square_ticks(1.8 * model.TEST_AMPLITUDE_PER_VOLT, 18 * model.TICK)
    stuck = model.signal_steps(nominal, (ticks, ticks), (0.0, 0.0))
    phase = model.phase_deg(model.run([stuck], model.LONG_WINDOWS), model.LONG_WINDOWS, test=True)[0]
    assert min(abs(phase - 67.5), abs(phase - 112.5)) < 0.1


def test_unchopped_current_cancels_over_both_halves():
    current = 3e-9
    for sign in (1, -1):
        offset = dataclasses.replace(IDEAL, dc_45=sign * current, dc_135=sign * current)
        counts = model.run([model.etf_signal(offset, 125.0)], model.LONG_WINDOWS)[:, 0]
        clean = model.run([model.etf_signal(IDEAL, 125.0)], model.LONG_WINDOWS)[:, 0]

        # each half moves by the current's share of the two references' difference, in opposite ways
        steps = model.etf_signal(IDEAL, 125.0).end[0] * IDEAL.capacitance
        expected = current * model.PERIOD / (steps[0] - steps[1]) * model.LONG_WINDOWS
        assert (counts[0] - clean[0]) * sign == pytest.approx(-expected, rel=0.02)
        assert (counts[1] - clean[1]) * sign == pytest.approx(expected, rel=0.02)
        assert abs(counts.sum() - clean.sum()) <= 2


def test_comparator_offset_and_reset_cancel_over_both_halves():
    moved = dataclasses.replace(IDEAL, comparator_offset=5e-3, reset_voltage=-3e-3, chopped_ch1=300e-9)
    reading = model.etf_conversion(moved, [125.0], windows=model.SHORT_WINDOWS)[0]
    clean = model.etf_conversion(IDEAL, [125.0], windows=model.SHORT_WINDOWS)[0]
    assert abs(reading - clean) <= 2 * 0.71


def test_a_high_decision_takes_135_degrees_in_the_first_half():
    signal = model.etf_signal(IDEAL, 27.0)
    assert signal.end[0, 0] > 0 > signal.end[0, 1]
    assert signal.end[1, 0] < 0 < signal.end[1, 1]


def test_window_zero_counts_and_the_last_decision_does_not():
    signal = model.etf_signal(IDEAL, 27.0)
    assert list(model.run([signal], 1)[:, 0]) == [1, 1]


def test_each_half_starts_from_its_own_reset_state():
    # a high start decides 135 degrees in the first half and 45 in the second, so with two windows
    # a half counts 1 or 2 by its own reset state alone
    for first, second, counts in ((1.0, 1.0, [1, 2]), (1.0, -1.0, [1, 1]), (-1.0, 1.0, [2, 2]), (-1.0, -1.0, [2, 1])):
        moved = dataclasses.replace(IDEAL, reset_voltage=first, reset_voltage_inverted=second)
        assert list(model.run([model.etf_signal(moved, 27.0)], 2)[:, 0]) == counts


def test_test_mode_starts_both_halves_from_the_mean_reset_state():
    moved = dataclasses.replace(IDEAL, reset_voltage=1e-3, reset_voltage_inverted=-3e-3)
    assert model.testmode_signal(moved, 18).reset == pytest.approx((-1e-3, -1e-3))
    assert model.etf_signal(moved, 27.0).reset == pytest.approx((1e-3, -3e-3))


def test_bad_parameters_fail():
    for field, value in (("transconductance", -1e-4), ("capacitance", 0.0), ("leak_s", -1.0),
                         ("noise_density", -1e-9), ("lag_deg", math.nan), ("reset_voltage_inverted", math.inf)):
        with pytest.raises(model.ModelError):
            dataclasses.replace(IDEAL, **{field: value})
    with pytest.raises(model.ModelError):
        model.testmode_signal(IDEAL, 72)
    with pytest.raises(model.ModelError):
        model.run([model.etf_signal(IDEAL, 27.0)], 0)


# noise

def test_white_noise_has_its_variance_and_overlap():
    density, windows = 20e-9, 20000
    strobe, end = model.white_noise(IDEAL, density, windows, 1, np.random.default_rng(3))
    sigma = density * math.sqrt(model.TICK / 2) * IDEAL.transconductance / IDEAL.capacitance
    assert np.std(strobe[:, 0]) == pytest.approx(sigma * math.sqrt(70), rel=0.03)
    assert np.std(end[:, 1]) == pytest.approx(sigma * math.sqrt(72), rel=0.03)
    first, second = (model.chopper(reference)[:70] for reference in model.REFERENCES)
    overlap = np.corrcoef(strobe[:, 0].ravel(), strobe[:, 1].ravel())[0, 1]
    assert overlap == pytest.approx(first @ second / 70, abs=0.03)


def test_sampled_noise_of_a_constant_voltage():
    times = np.arange(0, 40e-6, model.TICK)
    volts = np.full(times.size, 1e-3)
    starts = [[2e-6, 2e-6 + model.PERIOD], [2e-6 + 2 * model.PERIOD, 2e-6 + 2 * model.PERIOD]]
    strobe, end = model.sampled_noise(IDEAL, times, volts, starts)
    unit = IDEAL.transconductance * 1e-3 * model.TICK / IDEAL.capacitance

    # CH1 is high on 36 of the 70 ticks before the strobe under either reference, and balanced over a window
    assert strobe[0, :, 0] == pytest.approx([2 * unit, 2 * unit], rel=1e-9)
    assert end[0, :, 0] == pytest.approx([0, 0], abs=unit * 1e-9)
    with pytest.raises(model.ModelError, match="outside"):
        model.sampled_noise(IDEAL, times, volts, [[50e-6], [60e-6]])
    with pytest.raises(model.ModelError):
        model.sampled_noise(IDEAL, times[::-1], volts, starts)


# block runs

FAKE_TEMP = 125.0


def fake_found(**changes):
    found = {"signal_real": -3.3e-4, "signal_imag": 2.6e-6, "input_real": 1.0, "input_imag": -2.9e-3,
             "hold_real": -5.5e-11, "hold_imag": -2.6e-10, "vth_p": 0.402, "vth_n": 0.400}
    rise, fall = blocks.edges()
    found.update(c1_rise=rise + 0.4e-9, c1b_fall=rise + 0.4e-9, c1_fall=fall + 0.4e-9, c1b_rise=fall + 0.4e-9)
    found["common_v"] = 0.47 * 1.8 + 0.02
    capacitance = 2.6e-10 / (2 * math.pi)
    samples = synthetic_samples(2e-9, 100e-9, -20e-9, 1e-3, capacitance)
    found.update({f"x{tick}": value for tick, value in enumerate(samples)})

    # the reset run with the sine starts 0.5 mV above the run at rest, and its first tick carries
    # the sine's charge on top of the currents' (CH1 crossed, the 45 degree reference at tick 18)
    step = (2e-9 - 100e-9 + -20e-9) * blocks.TICK / capacitance
    lag = math.degrees(math.atan2(2.6e-6, 3.3e-4)) - 360 * 0.4e-9 / model.PERIOD
    found["x1_signal"] = 1.5e-3 + step - sine_tick_charge(abs(complex(3.3e-4, 2.6e-6)), lag) / capacitance
    found.update(leak_runs(FAKE_LEAK_S))
    found.update(changes)
    return found


FAKE_LEAK_S = 0.8


def leak_runs(leak_s, drift=(3e-4, -7e-4)):
    """The leak runs' values for one leak time constant, each run moved alike by the currents."""
    span = (blocks.LEAK_TO - blocks.LEAK_FROM) * model.PERIOD
    found = {}
    for name, level in zip(("low", "high"), blocks.LEAK_LEVELS):
        found[f"leak_{name}_{blocks.LEAK_FROM}"] = level + drift[0]
        found[f"leak_{name}_{blocks.LEAK_TO}"] = level * math.exp(-span / leak_s) + drift[1]
    return found


def test_leak_in_operation_from_the_two_runs():
    runs = leak_runs(0.06)
    low = (runs["leak_low_1"], runs["leak_low_3"])
    high = (runs["leak_high_1"], runs["leak_high_3"])
    assert blocks.leak_s(low, high) == pytest.approx(0.06, rel=1e-9)
    assert blocks.leak_s(*(leak_pair(leak_runs(5e-3)))) == pytest.approx(5e-3, rel=1e-9)

    # the runs swapped, a difference that grows, and one far from the charges put on fail
    with pytest.raises(RunError, match="differ"):
        blocks.leak_s(high, low)
    with pytest.raises(RunError, match="grows"):
        blocks.leak_s(low, (high[0], high[0] - low[0] + low[1] + 1e-6))
    with pytest.raises(RunError, match="differ"):
        blocks.leak_s(low, (low[0] + 0.01, high[1]))


def leak_pair(runs):
    return (runs["leak_low_1"], runs["leak_low_3"]), (runs["leak_high_1"], runs["leak_high_3"])


def test_deck_runs_the_leak_with_both_choppers_and_the_strobe():
    env = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    lines = blocks.deck(env, [27.0]).splitlines()
    steps = [line for line in lines if line.startswith(("alter ecmpclk", "alter gcharge", "tran "))]
    leak_tran = f"tran 10n {blocks.leak_stop_time():.7e} 0 {2 * model.TICK:.4e}"
    charges = [f"alter gcharge gain = {level * blocks.NOMINAL_CAPACITANCE / model.TICK:.6e}" for level in blocks.LEAK_LEVELS]
    # the strobe and the charge stay off in the first two transients and on in the two leak runs only
    assert steps[2:] == ["alter ecmpclk gain = 1", charges[0], leak_tran, charges[1], leak_tran,
                         "alter ecmpclk gain = 0", "alter gcharge gain = 0"]
    assert all(line.startswith("tran ") for line in steps[:2])
    assert "ecmpclk cmpclk 0 strobe 0 0" in lines and "gcharge outn outp charge 0 0" in lines
    # a strobe over tick 16 of every period up to the end of window LEAK_TO
    strobes = blocks.strobe_intervals(blocks.leak_stop_time())
    assert strobes[1] == pytest.approx(((model.TICKS + 16) * model.TICK, (model.TICKS + 17) * model.TICK))
    assert strobes[-1][0] < blocks.leak_stop_time() < strobes[-1][0] + model.PERIOD
    assert blocks.leak_stop_time() > blocks.window_start(blocks.LEAK_TO)


def sine_tick_charge(transconductance, lag_deg, temp_c=FAKE_TEMP):
    """gm times the integral of A sin(wt - phase - lag) over tick 18, in closed form."""
    omega = 2 * math.pi / model.PERIOD
    phase = math.radians(etf.phase_deg(temp_c) + lag_deg)
    start, stop = 18 * model.TICK, 19 * model.TICK
    return transconductance * etf.amplitude(temp_c) / omega * (math.cos(omega * start - phase) - math.cos(omega * stop - phase))


def synthetic_samples(dc, chopped_ch1, chopped_ch2, start, capacitance, residue=5e-15):
    ch1, ch2, edges = blocks.chopper_states()
    steps = (dc + chopped_ch1 * ch1 + chopped_ch2 * ch2) * blocks.TICK / capacitance
    changed = np.flatnonzero(np.diff(ch1)) + 1
    steps[changed] += residue / capacitance
    return np.concatenate(([start], start + np.cumsum(steps)))


def test_block_parameters_from_known_values():
    parameters, extras = blocks.parameters(fake_found(), 1.8, FAKE_TEMP)
    assert parameters.transconductance == pytest.approx(abs(complex(-3.3e-4, 2.6e-6)))
    front = math.degrees(math.atan2(2.6e-6, 3.3e-4))
    assert extras["front_lag_deg"] == pytest.approx(front)
    assert extras["input_lag_deg"] == pytest.approx(math.degrees(math.atan(2.9e-3)))
    assert extras["lag_beyond_pole_deg"] == pytest.approx(front - math.degrees(math.atan(2.9e-3)))
    assert extras["ch1_delay_ns"] == pytest.approx(0.4, abs=1e-6)
    assert parameters.lag_deg == pytest.approx(front - 360 * 0.4e-9 / model.PERIOD)
    assert parameters.capacitance == pytest.approx(2.6e-10 / (2 * math.pi))
    assert parameters.leak_s == pytest.approx(FAKE_LEAK_S, rel=1e-9)
    assert extras["static_leak_ms"] == pytest.approx(2.6e-10 / (2 * math.pi) / 5.5e-11 * 1e3)
    assert parameters.comparator_offset == pytest.approx(2e-3)
    assert parameters.chopped_ch1 == pytest.approx(100e-9, rel=1e-3)
    assert parameters.chopped_ch2 == pytest.approx(-20e-9, rel=1e-3)
    assert extras["unchopped_na"] == pytest.approx(2.0, rel=1e-3)
    assert extras["reset_at_rest_mv"] == pytest.approx(1.0, abs=1e-6)

    # two CH1 edges a window, each 5 fC, on top of the DC current
    assert parameters.dc_45 * model.PERIOD == pytest.approx(2e-9 * model.PERIOD + 10e-15, rel=1e-3)


def test_reset_states_take_the_sine_off_the_first_tick_and_mirror_it_about_the_state_at_rest():
    parameters, _ = blocks.parameters(fake_found(), 1.8, FAKE_TEMP)
    assert parameters.reset_voltage == pytest.approx(1.5e-3, abs=1e-9)
    assert parameters.reset_voltage_inverted == pytest.approx(0.5e-3, abs=1e-9)

    # the sine's charge over the tick is about 1.6 uV here, and CH1 is crossed there
    charge = sine_tick_charge(abs(complex(3.3e-4, 2.6e-6)), parameters.lag_deg)
    assert abs(charge) / parameters.capacitance > 1e-6
    assert blocks.signal_charge(parameters.transconductance, parameters.lag_deg, FAKE_TEMP) == pytest.approx(-charge, rel=1e-9)


def test_block_run_of_ss_hot_from_its_printed_values():
    found = blocks.by_temperature(values((CASES / "model_blocks_ss_hot.log").read_text()), [125.0])[125.0]
    parameters, extras = blocks.parameters(found, 1.62, 125.0)
    assert parameters.reset_voltage * 1e3 == pytest.approx(0.2266, abs=2e-4)
    assert parameters.reset_voltage_inverted * 1e3 == pytest.approx(-0.2573, abs=2e-4)
    assert extras["reset_at_rest_mv"] == pytest.approx(-0.0154, abs=2e-4)
    assert extras["lag_beyond_pole_deg"] == pytest.approx(0.0447, abs=1e-4)
    assert extras["common_mode_v"] == pytest.approx(0.7467, abs=1e-4)
    # the leak in operation from the two leak runs, and the held integrator's beside it
    assert parameters.leak_s * 1e3 == pytest.approx(325.04, abs=0.01)
    assert extras["static_leak_ms"] == pytest.approx(364.63, abs=0.01)


def test_block_parameters_see_a_later_ch1_as_less_lag():
    early, _ = blocks.parameters(fake_found(), 1.8, FAKE_TEMP)
    rise, fall = blocks.edges()
    late, _ = blocks.parameters(fake_found(c1_rise=rise + 2.4e-9, c1b_fall=rise + 2.4e-9), 1.8, FAKE_TEMP)
    assert early.lag_deg - late.lag_deg == pytest.approx(360 * 1e-9 / model.PERIOD)


def test_block_run_with_a_value_missing_or_wrong_fails():
    for name in ("x17", "x1_signal", "common_v", "leak_high_3"):
        found = fake_found()
        del found[name]
        with pytest.raises(RunError, match=name):
            blocks.parameters(found, 1.8, FAKE_TEMP)
    with pytest.raises(RunError, match="transadmittance"):
        blocks.parameters(fake_found(signal_real=3.3e-4), 1.8, FAKE_TEMP)
    with pytest.raises(RunError, match="capacitive"):
        blocks.parameters(fake_found(hold_imag=2.6e-10), 1.8, FAKE_TEMP)


def test_block_run_of_a_die_whose_common_mode_collapsed_fails():
    with pytest.raises(RunError, match="common mode"):
        blocks.parameters(fake_found(common_v=0.24), 1.62, FAKE_TEMP)
    with pytest.raises(RunError, match="common mode"):
        blocks.parameters(fake_found(common_v=1.2), 1.8, FAKE_TEMP)


def test_common_mode_window_refuses_either_temperature_in_either_order():
    good, high, low = 0.846 + 0.049, 0.846 + 0.051, 0.846 - 0.051
    blocks.check_common_mode({-40.0: good, 125.0: 0.846 - 0.049}, 1.8)
    for commons, where in (({-40.0: good, 125.0: high}, "125 degC"), ({125.0: high, -40.0: good}, "125 degC"),
                           ({-40.0: low, 125.0: good}, "-40 degC"), ({125.0: good, -40.0: low}, "-40 degC"),
                           ({-40.0: good, 27.0: high, 125.0: good}, "27 degC")):
        with pytest.raises(RunError, match=where):
            blocks.check_common_mode(commons, 1.8)
    assert blocks.common_mode_misses({-40.0: low, 125.0: high}, 1.8) == {-40.0: low, 125.0: high}
    for commons in ({}, {-40.0: good, 125.0: None}, {-40.0: math.nan}):
        with pytest.raises(RunError):
            blocks.check_common_mode(commons, 1.8)


def test_recorded_block_runs_of_one_die_at_three_temperatures():
    runs = blocks.by_temperature(values((CASES / "model_blocks_tt_sample_1.log").read_text()), TEMPERATURES)
    results = {temp_c: blocks.parameters(found, 1.8, temp_c) for temp_c, found in runs.items()}

    # one parse draws one die: the comparator pair's vth falls with temperature and its offset stays
    assert runs[-40.0]["vth_p"] - runs[125.0]["vth_p"] == pytest.approx(0.1046, abs=0.01)
    assert [parameters.comparator_offset * 1e3 for parameters, _ in results.values()] == pytest.approx([3.95] * 3, abs=1e-6)
    assert [extras["lag_beyond_pole_deg"] for _, extras in results.values()] == pytest.approx([0.0196, 0.0253, 0.0358], abs=1e-4)
    assert [parameters.reset_voltage * 1e3 for parameters, _ in results.values()] == pytest.approx([2.1971, 2.4155, 2.8176], abs=1e-4)
    assert [parameters.reset_voltage_inverted * 1e3 for parameters, _ in results.values()] == \
        pytest.approx([2.5306, 2.4449, 2.5836], abs=1e-4)
    assert [parameters.leak_s * 1e3 for parameters, _ in results.values()] == pytest.approx([601.97, 513.76, 284.28], abs=0.01)


def test_values_split_by_temperature_and_a_missing_one_fails():
    found = {"x1_signal_m40": 1.0, "x1_signal_125": 2.0, "x1_signal_27": 3.0, "common_v_m40": 0.8}
    runs = blocks.by_temperature(found, [-40.0, 125.0])
    assert runs == {-40.0: {"x1_signal": 1.0, "common_v": 0.8}, 125.0: {"x1_signal": 2.0}}
    with pytest.raises(RunError, match="common_v"):
        blocks.parameters(runs[125.0], 1.8, 125.0)


def test_deck_sets_each_temperature_and_the_etf_there():
    env = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    lines = blocks.deck(env, [-40.0, 125.0], [125.0]).splitlines()
    assert [line for line in lines if line.startswith("option temp")] == ["option temp=-40", "option temp=125"]
    assert sum(line.startswith("noise ") for line in lines) == 1
    assert "write noise_125.raw all" in lines
    assert any(line.startswith("meas tran x1_signal_m40 ") for line in lines)

    # r sqrt(pi f / D) with D = 0.8 cm2/s (300.15 K / 233.15 K)^1.8, and 200 uV times exp(-(phase - phase at 27 degC))
    words = next(line for line in lines if line.startswith("alter @vetf[sin]")).split()
    diffusivity = 0.8e-4 * (300.15 / 233.15) ** 1.8
    phase = 24e-6 * math.sqrt(math.pi * 85e3 / diffusivity)
    reference = 24e-6 * math.sqrt(math.pi * 85e3 / 0.8e-4)
    assert float(words[5]) == pytest.approx(200e-6 * math.exp(reference - phase), rel=1e-5)
    assert float(words[9]) == pytest.approx(-math.degrees(phase), abs=1e-5)
    assert blocks.suffix(-40.0) == "m40" and blocks.suffix(2.5) == "2p5"


def test_noise_file_needs_two_points(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t85000\n\t1e-9\n")
    with pytest.raises(RunError, match="two points"):
        blocks.read_noise(path)
    with pytest.raises(RunError, match="cannot read"):
        blocks.read_noise(tmp_path / "missing.raw")


# master curve and figures

def test_master_curve_reads_back_its_own_points():
    curve = master.load()
    assert curve.temperature(curve.phases) == pytest.approx(curve.temperatures, abs=1e-9)
    assert curve.temperatures[0] < -40 and curve.temperatures[-1] > 125
    assert curve.temperature([etf.phase_deg(27.0) + curve.parameters_at(27.0).lag_deg])[0] == pytest.approx(27.0, abs=0.05)


def test_master_curve_rejects_phases_off_its_ends():
    curve = master.load()
    with pytest.raises(master.MasterError, match="off the master curve"):
        curve.temperature([curve.phases[-1] + 1])
    with pytest.raises(master.MasterError):
        curve.temperature([math.nan])


def test_master_curve_file_must_be_whole(tmp_path):
    good = master.CURVE.read_text().splitlines()
    cases = {
        "no_generator_line.csv": good[1:],
        "garbled_row.csv": good[:-1] + ["127.5,abc"],
        "garbled_parameters.csv": [good[0], good[1].replace("lag_deg=", "lag=")] + good[2:],
        "falling_phase.csv": good[:-1] + [good[-1].split(",")[0] + ",0.0"],
    }
    for name, lines in cases.items():
        path = tmp_path / name
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(master.MasterError):
            master.load(path)
    with pytest.raises(master.MasterError, match="cannot read"):
        master.load(tmp_path / "missing.csv")


def test_block_runs_at_one_temperature_keep_their_deviation():
    # nominal lag 0.2 and 0.5 deg and gain 300 and 360 uS at -40 and 125 degC
    curve = synthetic_curve()
    corner = dataclasses.replace(IDEAL, lag_deg=0.3, transconductance=270e-6, dc_45=1e-9)
    carried = modelbench.carried(corner, curve, -40.0, [125.0])[0]
    assert carried.lag_deg == pytest.approx(0.6)
    assert carried.transconductance == pytest.approx(324e-6)
    assert carried.dc_45 == pytest.approx(1e-9)


def run_record(corner="tt", sample="", temperatures=TEMPERATURES, parameters=IDEAL):
    return {"corner": corner, "sample": sample, "temp": 27.0,
            "characterised": {f"{temp_c:g}": dataclasses.asdict(parameters) for temp_c in temperatures}}


def test_master_runs_must_be_nominal_tt(tmp_path):
    path = tmp_path / "parameters.json"
    for corner, sample in (("ss_hot", ""), ("tt", "3")):
        path.write_text(json.dumps(run_record(corner, sample)))
        with pytest.raises(master.MasterError, match="not from tt"):
            master.read_run(path)
    path.write_text(json.dumps(run_record()))
    assert sorted(master.read_run(path)) == TEMPERATURES


def test_master_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(master.MasterError, match="cannot read"):
        master.read_run(tmp_path / "missing.json")
    garbled = {"not json": "{", "no block runs": json.dumps({"corner": "tt", "sample": "", "temp": 27}),
               "empty block runs": json.dumps(run_record(temperatures=[])),
               "a field missing": json.dumps(run_record()).replace('"lag_deg"', '"lag"'),
               "a bad value": json.dumps(run_record()).replace('"capacitance": 4.1e-11', '"capacitance": -1')}
    for index, text in enumerate(garbled.values()):
        path = tmp_path / f"run{index}.json"
        path.write_text(text)
        with pytest.raises(master.MasterError):
            master.read_run(path)


def test_master_curve_from_one_run(tmp_path):
    run, out = tmp_path / "parameters.json", tmp_path / "curve.csv"
    run.write_text(json.dumps(run_record()))
    assert master.main([str(run), "--out", str(out)]) == 0
    curve = master.load(out)
    assert sorted(curve.nominal) == TEMPERATURES
    assert curve.phases == pytest.approx(true_phases(curve.temperatures), abs=0.005)

    # two temperatures are too few, a temperature given twice is refused, and a missing run fails
    run.write_text(json.dumps(run_record(temperatures=[-40.0, 125.0])))
    assert master.main([str(run), "--out", str(tmp_path / "two.csv")]) == 1
    other = tmp_path / "other.json"
    other.write_text(json.dumps(run_record(temperatures=[27.0])))
    assert master.main([str(run), str(other), "--out", str(tmp_path / "joined.csv")]) == 0
    assert master.main([str(run), str(run), "--out", str(tmp_path / "twice.csv")]) == 1
    assert master.main([str(tmp_path / "missing.json"), "--out", str(tmp_path / "missing.csv")]) == 1
    assert not (tmp_path / "two.csv").exists() and not (tmp_path / "missing.csv").exists()


def synthetic_curve():
    """Nominal lag 0.2, 0.3 and 0.5 deg and gain 300, 330 and 360 uS at -40, 27 and 125 degC."""
    nominal = {temp_c: dataclasses.replace(IDEAL, lag_deg=lag, transconductance=gain, leak_s=leak)
               for temp_c, lag, gain, leak in ((-40.0, 0.2, 300e-6, 2.0), (27.0, 0.3, 330e-6, 1.0), (125.0, 0.5, 360e-6, 0.5))}
    return master.MasterCurve([-50.0, 150.0], [50.0, 110.0], nominal)


def test_carry_interpolates_the_deviation_from_nominal():
    curve = synthetic_curve()
    temperatures = [-40.0, 27.0, 42.5, 76.0, 125.0]
    nominal = [curve.parameters_at(temp_c) for temp_c in temperatures]

    # a die 0.1 deg behind nominal at -40 degC and 0.3 deg at 125 degC is 0.2 deg behind at 42.5 degC
    for order in ((-40.0, 125.0), (125.0, -40.0)):
        offsets = {-40.0: 0.1, 125.0: 0.3}
        die = {temp_c: dataclasses.replace(curve.parameters_at(temp_c), lag_deg=curve.parameters_at(temp_c).lag_deg
                                           + offsets[temp_c]) for temp_c in order}
        lanes = master.carry(die, curve, temperatures)
        expected = [0.1, 0.1 + 0.2 * 67 / 165, 0.2, 0.1 + 0.2 * 116 / 165, 0.3]
        assert [lane.lag_deg - base.lag_deg for lane, base in zip(lanes, nominal)] == pytest.approx(expected, abs=1e-9)

    # gain goes as a ratio, 0.9 of nominal at -40 degC and 1.1 at 125 degC, so nominal itself at 42.5 degC
    die = {temp_c: dataclasses.replace(curve.parameters_at(temp_c), transconductance=curve.parameters_at(temp_c).transconductance
                                       * ratio) for temp_c, ratio in ((-40.0, 0.9), (125.0, 1.1))}
    lanes = master.carry(die, curve, temperatures)
    assert lanes[2].transconductance == pytest.approx(nominal[2].transconductance, rel=1e-9)
    assert lanes[0].transconductance == pytest.approx(270e-6, rel=1e-9)
    assert lanes[-1].transconductance == pytest.approx(396e-6, rel=1e-9)

    # three runs carry a quadratic deviation: 0.3 deg at 27 degC alone is 0.3 times the middle
    # Lagrange weight (76 + 40)(76 - 125) / ((27 + 40)(27 - 125)) at 76 degC
    die = {temp_c: dataclasses.replace(curve.parameters_at(temp_c), lag_deg=curve.parameters_at(temp_c).lag_deg + shift)
           for temp_c, shift in ((27.0, 0.3), (125.0, 0.0), (-40.0, 0.0))}
    lanes = master.carry(die, curve, temperatures)
    assert lanes[3].lag_deg - nominal[3].lag_deg == pytest.approx(0.3 * 116 * -49 / (67 * -98), abs=1e-9)
    assert lanes[1].lag_deg - nominal[1].lag_deg == pytest.approx(0.3, abs=1e-9)


def test_carry_returns_a_die_at_its_own_temperatures_and_nominal_as_nominal():
    curve = synthetic_curve()
    die = {-40.0: dataclasses.replace(IDEAL, lag_deg=0.25, dc_45=1e-9, leak_s=1.5, reset_voltage=-2e-4),
           125.0: dataclasses.replace(IDEAL, lag_deg=0.45, dc_45=-1e-9, leak_s=0.4, reset_voltage=3e-4)}
    lanes = master.carry(die, curve, [-40.0, 125.0])
    for lane, temp_c in zip(lanes, (-40.0, 125.0)):
        for name in master.FIELDS:
            assert getattr(lane, name) == pytest.approx(getattr(die[temp_c], name), rel=1e-9, abs=1e-18)
    nominal = {temp_c: curve.parameters_at(temp_c) for temp_c in (-40.0, 27.0, 125.0)}
    for lane, temp_c in zip(master.carry(nominal, curve, [0.0, 90.0]), (0.0, 90.0)):
        assert lane.lag_deg == pytest.approx(curve.parameters_at(temp_c).lag_deg, abs=1e-12)
        assert lane.leak_s == pytest.approx(curve.parameters_at(temp_c).leak_s, rel=1e-12)

    # the leak's deviation goes as a ratio of rates: twice nominal's rate at both ends stays twice
    doubled = {temp_c: dataclasses.replace(curve.parameters_at(temp_c), leak_s=curve.parameters_at(temp_c).leak_s / 2)
               for temp_c in (-40.0, 125.0)}
    assert master.carry(doubled, curve, [60.0])[0].leak_s == pytest.approx(curve.parameters_at(60.0).leak_s / 2, rel=1e-9)
    with pytest.raises(master.MasterError):
        master.carry({}, curve, [27.0])


def test_worst_error_keeps_its_sign_in_either_order():
    assert modelbench.worst([0.1, -0.3]) == pytest.approx(-0.3)
    assert modelbench.worst([-0.3, 0.1]) == pytest.approx(-0.3)
    assert modelbench.worst([-0.1, 0.3]) == pytest.approx(0.3)
    assert modelbench.worst([0.3, -0.1]) == pytest.approx(0.3)
    with pytest.raises(RunError):
        modelbench.worst([0.1, math.nan])
    with pytest.raises(RunError):
        modelbench.worst([])


def test_readout_error_of_the_nominal_readout_is_quantization_only():
    curve = master.load()
    nominal = {temp_c: curve.parameters_at(temp_c) for temp_c in (-40.0, 125.0)}
    errors, spread = modelbench.readout_errors(nominal, curve)
    assert np.max(np.abs(errors)) < 0.05

    # a readout lagging 0.1 deg more than nominal reads 0.1 deg of phase high at every temperature
    lagging = {temp_c: dataclasses.replace(parameters, lag_deg=parameters.lag_deg + 0.1)
               for temp_c, parameters in nominal.items()}
    moved, _ = modelbench.readout_errors(lagging, curve)
    slopes = np.gradient(true_phases(modelbench.TEMPERATURES), modelbench.TEMPERATURES)
    assert moved - errors == pytest.approx(0.1 / slopes, abs=0.04)

    # the radius one sigma long reads hot, by about 0.2 degC at 27 degC
    assert np.all(spread > 0)
    assert spread[np.argmin(np.abs(modelbench.TEMPERATURES - 27))] == pytest.approx(0.21, abs=0.03)


def test_readout_error_sees_a_die_that_drifts_at_the_hot_end():
    # a die on nominal at -40 degC and 0.3 deg behind it at 125 degC reads about 1.2 degC high
    # there and nothing at the cold end
    curve = master.load()
    die = {-40.0: curve.parameters_at(-40.0),
           125.0: dataclasses.replace(curve.parameters_at(125.0), lag_deg=curve.parameters_at(125.0).lag_deg + 0.3)}
    errors, _ = modelbench.readout_errors(die, curve)
    slope = np.gradient(true_phases(modelbench.TEMPERATURES), modelbench.TEMPERATURES)[-1]
    assert errors[-1] == pytest.approx(0.3 / slope, abs=0.03)
    assert abs(errors[0]) < 0.03
    assert modelbench.worst(errors) == pytest.approx(errors[-1])


def test_model_bench_temperatures():
    assert modelbench.characterised_temperatures("tt") == (-40.0, 27.0, 125.0)
    assert modelbench.characterised_temperatures("ss") == (-40.0, 125.0)


def fake_runs(commons):
    return {temp_c: (fake_found(common_v=common), None) for temp_c, common in commons.items()}


def test_model_bench_fails_a_die_that_leaves_its_common_mode_at_either_end(monkeypatch, capsys):
    env = {"vdd": 1.8, "corner": "tt"}
    good, off = 0.846 + 0.02, 0.846 + 0.06
    for commons, where in (({-40.0: good, 125.0: off}, "125 degC"), ({-40.0: off, 125.0: good}, "-40 degC"),
                           ({125.0: off, -40.0: good}, "125 degC"), ({125.0: good, -40.0: off}, "-40 degC")):
        monkeypatch.setattr(blocks, "run", lambda *args, commons=commons: fake_runs(commons))
        with pytest.raises(RunError, match=where):
            modelbench.characterise(env, None, tuple(commons), False)
        printed = capsys.readouterr().out
        assert "common_mode_v_m40 = " in printed and "common_mode_v_125 = " in printed
        assert "lag_beyond_pole_deg" not in printed

    monkeypatch.setattr(blocks, "run", lambda *args: fake_runs({-40.0: good, 125.0: good}))
    die, extras = modelbench.characterise(env, None, (-40.0, 125.0), False)
    assert sorted(die) == [-40.0, 125.0]
    assert "lag_beyond_pole_deg_125 = " in capsys.readouterr().out


# model against transistors

def test_agreement_is_the_distance_either_way():
    assert conv.agreement(80.5, 79.9) == pytest.approx(0.6)
    assert conv.agreement(79.3, 79.9) == pytest.approx(0.6)
    with pytest.raises(RunError):
        conv.agreement(math.nan, 79.9)


def halves_found(first, second, supply=1.8, shift=0.0):
    found = {"release_first": readout.expected_starts()[0][0] + 0.5e-9 + shift,
             "release_second": readout.expected_starts()[1][0] + 0.5e-9 + shift}
    for number, ones in enumerate((first, second)):
        for index in range(readout.SHORT_WINDOWS // 2):
            found[f"chp_{number}_{index}"] = supply if index < ones else 0.0
    done = readout.done_time()
    found.update(done_time=done, done_last=done)
    total = first + second
    for bit in range(16):
        found[f"d{bit}"] = supply if total >> bit & 1 else 0.0
    return found


def test_halves_count_chp_in_each_window():
    counts, starts = readout.halves(halves_found(40, 36), 1.8)
    assert counts == [40, 36]
    assert starts[1][0] - starts[0][0] == pytest.approx((64 + 2) * readout.PERIOD)


def test_halves_that_disagree_with_dout_or_start_late_fail():
    found = halves_found(40, 36)
    found["chp_1_0"] = 0.0
    with pytest.raises(RunError, match="DOUT"):
        readout.halves(found, 1.8)
    with pytest.raises(RunError, match="started"):
        readout.halves(halves_found(40, 36, shift=3 / readout.CLOCK), 1.8)
    found = halves_found(40, 36)
    del found["chp_0_5"]
    with pytest.raises(RunError, match="chp_0_5"):
        readout.halves(found, 1.8)


# design review DR3 over two noise seeds

def write_runs(folder, figures):
    for run, (error, spread) in figures.items():
        path = folder / "spec" / "model" / run
        path.mkdir(parents=True)
        (path / "command.log").write_text(f"readout_error_c = {error}\nresolution_c = {spread}\n")


def test_dr3_wants_the_same_error_and_another_resolution(tmp_path):
    write_runs(tmp_path / "same", {"seed_1": (0.3561, 0.06416), "seed_2": (0.3561, 0.06358)})
    assert review.dr3(tmp_path / "same")
    write_runs(tmp_path / "moved", {"seed_1": (0.3561, 0.06416), "seed_2": (0.3570, 0.06358)})
    assert not review.dr3(tmp_path / "moved")
    write_runs(tmp_path / "unseeded", {"seed_1": (0.3561, 0.06416), "seed_2": (0.3561, 0.06416)})
    assert not review.dr3(tmp_path / "unseeded")


def test_dr3_with_a_run_missing_or_garbled_fails(tmp_path):
    write_runs(tmp_path / "one", {"seed_1": (0.3561, 0.06416)})
    with pytest.raises(sweep.SweepError):
        review.dr3(tmp_path / "one")
    write_runs(tmp_path / "garbled", {"seed_1": (0.3561, 0.06416), "seed_2": ("nan", 0.06358)})
    with pytest.raises(sweep.SweepError):
        review.dr3(tmp_path / "garbled")
