import pytest

from rotep import reduction, sweep


def model_runs(folder, logs):
    for run, text in logs.items():
        (folder / "spec" / "model" / run).mkdir(parents=True)
        (folder / "spec" / "model" / run / "command.log").write_text(text)
    return str(folder)


def log(front, pole):
    return f"input_lag_deg = {pole}\nfront_lag_deg = {front}\n"


def test_lag_beyond_pole_known_answer():
    assert reduction.lag_beyond_pole(log(0.3223, 0.1868)) == pytest.approx(0.1355)
    assert reduction.lag_beyond_pole(log(0.1, 0.3)) == pytest.approx(-0.2)


def test_agreement_and_difference_in_both_orders(tmp_path, capsys):
    reduced = model_runs(tmp_path / "reduced", {"tt_temp_27.0": log(0.3250, 0.1868)})
    full = model_runs(tmp_path / "full", {"tt_temp_27.0": log(0.3223, 0.1868)})
    assert reduction.main([reduced, full]) == 0
    assert "difference +0.0027 deg" in capsys.readouterr().out
    assert reduction.main([full, reduced]) == 0
    assert "difference -0.0027 deg" in capsys.readouterr().out


def test_lag_beyond_tolerance_fails_either_way(tmp_path, capsys):
    reduced = model_runs(tmp_path / "reduced", {"ss_hot_temp_125.0": log(0.4340, 0.2044)})
    full = model_runs(tmp_path / "full", {"ss_hot_temp_125.0": log(0.4299, 0.2044)})
    assert reduction.main([reduced, full]) == 1
    assert reduction.main([full, reduced]) == 1
    assert "DIFFER" in capsys.readouterr().out


def test_missing_figure_or_run_fails(tmp_path):
    reduced = model_runs(tmp_path / "reduced", {"tt_temp_27.0": "front_lag_deg = 0.32\n"})
    full = model_runs(tmp_path / "full", {"tt_temp_27.0": log(0.3223, 0.1868)})
    with pytest.raises(sweep.SweepError, match="input_lag_deg"):
        reduction.compare(reduced, full)
    assert reduction.main([reduced, full]) == 1
    other = model_runs(tmp_path / "other", {"ss_hot_temp_125.0": log(0.4299, 0.2044)})
    assert reduction.main([full, other]) == 1
    assert reduction.main([full, str(tmp_path / "empty")]) == 1
    with pytest.raises(SystemExit):
        reduction.main([full])
