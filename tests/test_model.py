import dataclasses
import math

import numpy as np
import pytest

from rotep import blocks, conv, etf, master, model, modelbench, readout, review, sweep
from rotep.run import RunError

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
    stuck = model.signal_steps(nominal, (ticks, ticks))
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


def test_bad_parameters_fail():
    for field, value in (("transconductance", -1e-4), ("capacitance", 0.0), ("leak_s", -1.0),
                         ("noise_density", -1e-9), ("lag_deg", math.nan)):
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

def fake_found(**changes):
    found = {"signal_real": -3.3e-4, "signal_imag": 2.6e-6, "input_real": 1.0, "input_imag": -2.9e-3,
             "hold_real": -5.5e-11, "hold_imag": -2.6e-10, "vth_p": 0.402, "vth_n": 0.400}
    rise, fall = blocks.edges()
    found.update(c1_rise=rise + 0.4e-9, c1b_fall=rise + 0.4e-9, c1_fall=fall + 0.4e-9, c1b_rise=fall + 0.4e-9)
    found["common_v"] = 0.47 * 1.8 + 0.02
    samples = synthetic_samples(2e-9, 100e-9, -20e-9, 1e-3, 41.38e-12)
    found.update({f"x{tick}": value for tick, value in enumerate(samples)})
    found.update(changes)
    return found


def synthetic_samples(dc, chopped_ch1, chopped_ch2, start, capacitance, residue=5e-15):
    ch1, ch2, edges = blocks.chopper_states()
    steps = (dc + chopped_ch1 * ch1 + chopped_ch2 * ch2) * blocks.TICK / capacitance
    changed = np.flatnonzero(np.diff(ch1)) + 1
    steps[changed] += residue / capacitance
    return np.concatenate(([start], start + np.cumsum(steps)))


def test_block_parameters_from_known_values():
    parameters, extras = blocks.parameters(fake_found(), 1.8)
    assert parameters.transconductance == pytest.approx(abs(complex(-3.3e-4, 2.6e-6)))
    front = math.degrees(math.atan2(2.6e-6, 3.3e-4))
    assert extras["front_lag_deg"] == pytest.approx(front)
    assert extras["ch1_delay_ns"] == pytest.approx(0.4, abs=1e-6)
    assert parameters.lag_deg == pytest.approx(front - 360 * 0.4e-9 / model.PERIOD)
    assert parameters.capacitance == pytest.approx(2.6e-10 / (2 * math.pi))
    assert parameters.leak_s == pytest.approx(2.6e-10 / (2 * math.pi) / 5.5e-11)
    assert parameters.comparator_offset == pytest.approx(2e-3)
    assert parameters.chopped_ch1 == pytest.approx(100e-9, rel=1e-3)
    assert parameters.chopped_ch2 == pytest.approx(-20e-9, rel=1e-3)
    assert extras["unchopped_na"] == pytest.approx(2.0, rel=1e-3)
    assert parameters.reset_voltage == pytest.approx(1e-3, abs=1e-9)

    # two CH1 edges a window, each 5 fC, on top of the DC current
    assert parameters.dc_45 * model.PERIOD == pytest.approx(2e-9 * model.PERIOD + 10e-15, rel=1e-3)


def test_block_parameters_see_a_later_ch1_as_less_lag():
    early, _ = blocks.parameters(fake_found(), 1.8)
    rise, fall = blocks.edges()
    late, _ = blocks.parameters(fake_found(c1_rise=rise + 2.4e-9, c1b_fall=rise + 2.4e-9), 1.8)
    assert early.lag_deg - late.lag_deg == pytest.approx(360 * 1e-9 / model.PERIOD)


def test_block_run_with_a_value_missing_or_wrong_fails():
    found = fake_found()
    del found["x17"]
    with pytest.raises(RunError, match="x17"):
        blocks.parameters(found, 1.8)
    with pytest.raises(RunError, match="transadmittance"):
        blocks.parameters(fake_found(signal_real=3.3e-4), 1.8)
    with pytest.raises(RunError, match="capacitive"):
        blocks.parameters(fake_found(hold_imag=2.6e-10), 1.8)


def test_block_run_of_a_die_whose_common_mode_collapsed_fails():
    with pytest.raises(RunError, match="common mode"):
        blocks.parameters(fake_found(common_v=0.24), 1.62)
    with pytest.raises(RunError, match="common mode"):
        blocks.parameters(fake_found(common_v=1.2), 1.8)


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


def test_tracking_keeps_the_corner_deviation():
    nominal_here = dataclasses.replace(IDEAL, lag_deg=0.4, transconductance=300e-6)
    nominal_there = dataclasses.replace(IDEAL, lag_deg=0.6, transconductance=350e-6)
    corner = dataclasses.replace(IDEAL, lag_deg=0.5, transconductance=270e-6, dc_45=1e-9)
    carried = master.track(corner, nominal_here, nominal_there)
    assert carried.lag_deg == pytest.approx(0.7)
    assert carried.transconductance == pytest.approx(315e-6)
    assert carried.dc_45 == pytest.approx(1e-9)


def test_master_runs_must_be_nominal_tt(tmp_path):
    record = {"corner": "ss_hot", "sample": "", "temp": 125, "parameters": dataclasses.asdict(IDEAL)}
    path = tmp_path / "parameters.json"
    path.write_text(__import__("json").dumps(record))
    with pytest.raises(master.MasterError, match="not from tt"):
        master.read_run(path)
    record.update(corner="tt", sample="3")
    path.write_text(__import__("json").dumps(record))
    with pytest.raises(master.MasterError, match="not from tt"):
        master.read_run(path)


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
    nominal = curve.parameters_at(27.0)
    errors, spread = modelbench.readout_errors(nominal, curve, 27.0)
    assert np.max(np.abs(errors)) < 0.05

    # a readout lagging 0.1 deg more than nominal reads 0.1 deg of phase high at every temperature
    lagging = dataclasses.replace(nominal, lag_deg=nominal.lag_deg + 0.1)
    moved, _ = modelbench.readout_errors(lagging, curve, 27.0)
    slopes = np.gradient(true_phases(modelbench.TEMPERATURES), modelbench.TEMPERATURES)
    assert moved - errors == pytest.approx(0.1 / slopes, abs=0.04)

    # the radius one sigma long reads hot, by about 0.2 degC at 27 degC
    assert np.all(spread > 0)
    assert spread[np.argmin(np.abs(modelbench.TEMPERATURES - 27))] == pytest.approx(0.21, abs=0.03)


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
    done = readout.ENABLE_AT + readout.periods() * readout.PERIOD + 2.5 / readout.CLOCK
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
