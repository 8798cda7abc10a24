import shutil
from pathlib import Path

import pytest

from rotep import tolerance
from rotep.sweep import SweepError

CASE = Path(__file__).parent / "cases" / "tolerance"


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "tolerance"
    shutil.copytree(CASE, folder)
    return folder


def set_count(folder, bench, run, half, value):
    log = folder / "spec" / bench / run / "command.log"
    lines = [f"count_{half}_half = {value}" if line.startswith(f"count_{half}_half ") else line
             for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def test_conversion_one_count_apart_fails(runs, capsys):
    assert tolerance.main([str(runs), "--corners", "tt"]) == 1
    out = capsys.readouterr().out
    assert "tt      conv         37 + 38  38 + 38    no     276            922" in out
    assert "tt      testmode 12  53 + 53  53 + 53    yes    251            967" in out
    assert "tt      testmode 24  11 + 11  11 + 11    yes    252            1090" in out
    assert "1 of 3 runs differ or are missing" in out


def test_equal_counts_pass(runs, capsys):
    set_count(runs, "conv", "tt", "first", 38)
    assert tolerance.main([str(runs), "--corners", "tt"]) == 0
    assert "all 3 runs count the same at both tolerances" in capsys.readouterr().out


def test_rows_hold_counts_and_cpu_seconds(runs):
    rows = tolerance.compare(runs, ["tt"], [12, 24])
    assert [row[:2] for row in rows] == [("tt", "conv"), ("tt", "testmode 12"), ("tt", "testmode 24")]
    assert rows[0][2] == (37, 38, pytest.approx(276.1))
    assert rows[0][3] == (38, 38, pytest.approx(922.3))
    assert [row[4] for row in rows] == [False, True, True]


@pytest.mark.parametrize("bench", ["testmode", "testmode_reference"])
@pytest.mark.parametrize("half", ["first", "second"])
@pytest.mark.parametrize("step", [1, -1])
def test_one_count_apart_in_either_half_or_order_fails(runs, bench, half, step):
    set_count(runs, bench, "tt_code_24", half, 11 + step)
    rows = tolerance.compare(runs, ["tt"], [12, 24])
    assert [row[4] for row in rows] == [False, True, False]


def test_halves_swapped_between_tolerances_fail(runs):
    set_count(runs, "testmode", "tt_code_12", "first", 52)
    set_count(runs, "testmode", "tt_code_12", "second", 54)
    assert [row[4] for row in tolerance.compare(runs, ["tt"], [12, 24])] == [False, False, True]


def test_missing_reference_run_fails(runs, capsys):
    shutil.rmtree(runs / "spec" / "testmode_reference" / "tt_code_24")
    assert tolerance.main([str(runs), "--corners", "tt"]) == 1
    out = capsys.readouterr().out
    assert "missing" in out
    assert "no run of testmode_reference at tt code 24" in out


def test_corner_never_run_fails(runs, capsys):
    assert tolerance.main([str(runs), "--corners", "tt,ss_hot"]) == 1
    out = capsys.readouterr().out
    assert "4 of 6 runs differ or are missing" in out
    assert "no run of conv at ss_hot" in out


def test_whole_bench_missing_fails(runs):
    shutil.rmtree(runs / "spec" / "conv_reference")
    rows = tolerance.compare(runs, ["tt"], [12, 24])
    assert isinstance(rows[0][3], SweepError)
    assert not rows[0][4]


def test_empty_folder_fails(tmp_path, capsys):
    assert tolerance.main([str(tmp_path)]) == 1
    assert "0 of 12" not in capsys.readouterr().out


@pytest.mark.parametrize("garbled", ["count_first_half = 37.5", "count_first_half = x", "error: ngspice conv failed"])
def test_garbled_or_cut_log_fails(runs, capsys, garbled):
    log = runs / "spec" / "conv" / "tt" / "command.log"
    log.write_text(log.read_text().replace("count_first_half = 37", garbled))
    assert tolerance.main([str(runs), "--corners", "tt"]) == 1
    assert "conv tt" in capsys.readouterr().out


def test_log_without_cpu_time_fails(runs):
    log = runs / "spec" / "testmode" / "tt_code_12" / "command.log"
    log.write_text(log.read_text().replace("cpu_s = 250.7\n", ""))
    rows = tolerance.compare(runs, ["tt"], [12, 24])
    assert "no cpu_s" in str(rows[1][2])
    assert not rows[1][4]


def test_unexpected_run_gets_a_row(runs):
    shutil.copytree(runs / "spec" / "testmode" / "tt_code_12", runs / "spec" / "testmode" / "tt_code_18")
    rows = tolerance.compare(runs, ["tt"], [12, 24])
    assert rows[-1][:2] == ("tt", "testmode 18")
    assert not rows[-1][4]


def test_run_names_split_corner_and_code():
    assert tolerance.RUN_NAME.match("ss_hot_code_12").group("corner", "code") == ("ss_hot", "12")
    assert tolerance.RUN_NAME.match("ss_hot").group("corner", "code") == ("ss_hot", None)
    assert tolerance.code_of("24.0") == 24
    with pytest.raises(SweepError):
        tolerance.code_of("12.5")


def test_bad_arguments_fail(runs):
    assert tolerance.main([str(runs), "--codes", "x"]) == 1
    assert tolerance.main([str(runs), "--corners", ","]) == 1
