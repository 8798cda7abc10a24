import numpy as np
import pytest

from rotep import clock, readout
from rotep.conv import noise_seed, parse_code
from rotep.run import RunError, values

DONE = readout.done_time()


def found_for(count, done=DONE, last=None, supply=1.8):
    found = {"done_time": done, "done_last": done if last is None else last}
    for bit in range(16):
        found[f"d{bit}"] = supply if count >> bit & 1 else 0.0
    return found


def test_count_reads_dout_msb_first():
    assert readout.count(found_for(76), 1.8) == 76
    assert readout.count(found_for(0x4001), 1.8) == 0x4001


def test_sine_phase_from_count():
    phase, mu = readout.phase(found_for(76), 1.8)
    assert mu == pytest.approx(76 / 128)
    assert phase == pytest.approx(79.38, abs=0.01)


def test_square_phase_from_count():
    phase, _ = readout.phase(found_for(107), 1.8, test=True)
    assert phase == pytest.approx(135 - 90 * 107 / 128)


def test_done_out_of_time_fails():
    with pytest.raises(RunError, match="DONE came"):
        readout.count(found_for(76, done=DONE - 2 * readout.PERIOD), 1.8)


def test_second_done_fails():
    with pytest.raises(RunError, match="twice"):
        readout.count(found_for(76, last=DONE + 137 * readout.PERIOD), 1.8)


def test_missing_or_garbled_bits_fail():
    found = found_for(76)
    del found["d3"]
    with pytest.raises(RunError, match="d3"):
        readout.count(found, 1.8)
    found = found_for(76)
    found["d5"] = 0.9
    with pytest.raises(ValueError, match="neither low nor high"):
        readout.count(found, 1.8)
    with pytest.raises(RunError, match="done_time"):
        readout.count({}, 1.8)


def test_count_beyond_windows_fails():
    with pytest.raises(ValueError):
        readout.phase(found_for(129), 1.8)


def test_values_skip_failed_measures():
    log = "done_time           =   1.612e-03\nd3 = 1.8\nmeas tran d4 find failed!\nd4 = failed\n"
    found = values(log)
    assert found["done_time"] == pytest.approx(1.612e-3)
    assert found["d3"] == 1.8
    assert "d4" not in found


def test_code_from_signoff():
    assert parse_code("18") == 18
    assert parse_code("24.0") == 24
    for garbled in (None, "", "x", "18.5"):
        with pytest.raises(RunError):
            parse_code(garbled)


def test_done_follows_both_halves_and_the_gap():
    assert readout.periods(128) == readout.RESET_PERIODS + 64 + 2 + 64
    assert readout.periods(32768) == readout.RESET_PERIODS + 16384 + 2 + 16384
    with pytest.raises(RunError, match="two halves"):
        readout.periods(127)


def test_done_one_half_early_fails():
    with pytest.raises(RunError, match="DONE came"):
        readout.count(found_for(76, done=DONE - 66 * readout.PERIOD), 1.8)


def test_reset_periods_read_once_from_the_controller(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("module m #(\n  parameter int RESET_PERIODS = 5\n) ();\nendmodule\n")
    assert readout.reset_periods(source) == 5
    source.write_text("module m ();\nendmodule\n")
    with pytest.raises(RunError, match="0 times"):
        readout.reset_periods(source)
    source.write_text("parameter int RESET_PERIODS = 5\nparameter int RESET_PERIODS = 7\n")
    with pytest.raises(RunError, match="2 times"):
        readout.reset_periods(source)


def test_noise_seed_from_signoff():
    assert noise_seed({}) == 0
    assert noise_seed({"noise_seed": "7"}) == 7
    for garbled in ("x", "1.5", "-1"):
        with pytest.raises(RunError):
            noise_seed({"noise_seed": garbled})


def options_in(text):
    """Each option's last setting, as ngspice takes it."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".options"):
            found.update(item.split("=") for item in line.split()[1:])
    return found


def test_reference_tolerance_overrides_the_harness(tmp_path, monkeypatch):
    for name, file in (("COSIM", "rotep_cosim.so"), ("CLOCK_FILE", "controller_clock.txt")):
        (tmp_path / file).write_text("")
        monkeypatch.setattr(readout, name, tmp_path / file)
    env = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice"}
    harness = options_in(readout.deck(env, tmp_path))
    reference = options_in(readout.deck(env, tmp_path, reference=True))
    assert reference == {"reltol": "1e-5", "chgtol": "1e-14"}
    assert float(harness["reltol"]) > 1e-5
    assert options_in(readout.deck(env, tmp_path, test=True, code=12, reference=True)) == reference


def test_mode_prints_each_half_and_passes_the_reference_on(tmp_path, monkeypatch, capsys):
    from rotep import conv

    found = found_for(53 + 52)
    for number, starts in enumerate(readout.expected_starts()):
        found[f"release_{('first', 'second')[number]}"] = starts[0] + 0.5e-9
        for index in range(64):
            found[f"chp_{number}_{index}"] = 1.8 if index < (53, 52)[number] else 0.0
    found.update(outp_peak=0.9, outn_peak=0.9)
    calls = []
    monkeypatch.setattr(readout, "simulate", lambda *args, **options: calls.append(options) or found)
    for name in ("header", "netlist"):
        (tmp_path / name).write_text("")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / name))
    for name, value in {"DIR": str(tmp_path), "TEMP": "27", "VDD": "1.8", "CORNER": "tt", "CODE": "12"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    conv.main(["--test", "--reference-tolerance"])
    out = capsys.readouterr().out
    assert "count_first_half = 53\ncount_second_half = 52\n" in out
    assert calls == [{"test": True, "code": 12, "reference": True}]
    conv.main(["--test"])
    assert calls[-1]["reference"] is False


def test_strobe_grid_sits_on_tick_16_of_every_period():
    strobes = readout.strobe_times()
    assert strobes[readout.RESET_PERIODS] == pytest.approx(readout.FIRST_WINDOW - 2 / readout.CLOCK, abs=1e-12)
    assert np.diff(strobes) == pytest.approx(readout.PERIOD, abs=1e-12)
    assert strobes[-1] >= readout.ENABLE_AT + readout.periods() * readout.PERIOD - readout.PERIOD

    line = next(item for item in readout.strobe_grid() if item.startswith("vstrobes"))
    numbers = [float(field) for field in line[line.index("(") + 1:line.rindex(")")].split()]
    times = numbers[0::2]
    assert np.all(np.diff(times) > 0)
    assert len(times) == 1 + len(strobes) * len(readout.STROBE_STEPS_NS)
    assert times[1] == pytest.approx(strobes[0] + 1.3e-9, abs=1e-15)


def test_strobe_grid_keeps_clear_of_other_breakpoints():
    # a corner within femtoseconds of another breakpoint made the solver crawl: keep 10 ps from
    # every clock edge, from CMPCLK's bridge corners 1 and 2 ns after its tick, and from the noise
    # sources' samples, one a tick from time zero
    line = next(item for item in readout.strobe_grid() if item.startswith("vstrobes"))
    corners = np.array([float(field) for field in line[line.index("(") + 1:line.rindex(")")].split()][2::2])
    strobes = np.array(readout.strobe_times())
    samples = np.arange(int(readout.stop_time() * readout.CLOCK) + 2) / readout.CLOCK
    others = np.sort(np.concatenate([[time for time, _ in clock.edges()], strobes + 1e-9, strobes + 2e-9, samples]))
    after = np.searchsorted(others, corners)
    assert np.all(np.abs(corners - others[after]) > 10e-12)
    assert np.all(np.abs(corners - others[after - 1]) > 10e-12)


def test_done_one_tick_off_fails_either_way():
    # a tick gained or lost anywhere in the run moves DONE by a whole tick
    for shift in (-1, 1):
        with pytest.raises(RunError, match="half a tick"):
            readout.count(found_for(76, done=DONE + shift / readout.CLOCK), 1.8)


def test_done_a_few_ns_off_its_tick_passes():
    # the cosimulation delay and the bridge put DONE about 1.5 ns after its tick
    for shift in (-9e-9, 4e-9):
        assert readout.count(found_for(76, done=DONE + shift), 1.8) == 76



def test_done_time_known_answer():
    # EN at 0.5 us, 133 drive periods of 72 ticks and 2.5 ticks at 6.12 MHz (controller manual)
    assert readout.done_time() == pytest.approx(1565.6144e-6, abs=1e-10)
