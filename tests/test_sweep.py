import pytest

from rotep import sweep


def make_runs(tmp_path, logs, bench="conv", name="command.log"):
    for run, text in logs.items():
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        (folder / name).write_text(text)
    return tmp_path


def test_mean_and_sigma_of_known_runs(tmp_path, capsys):
    folder = make_runs(tmp_path, {"ss_hot_noise_seed_1": "phase_error_deg = 1.0\n",
                                  "ss_hot_noise_seed_2": "phase_deg = 90\nphase_error_deg = 3.0\n",
                                  "ss_hot_noise_seed_3": "phase_error_deg = -1.0\n"})
    assert sweep.main([str(folder), "conv", "phase_error_deg"]) == 0
    out = capsys.readouterr().out
    assert "phase_error_deg over 3 runs: mean 1.0000, sigma 2.0000, least -1.0000, greatest 3.0000" in out


def test_summary_sign_and_order():
    assert sweep.summary([4.0, -2.0]) == pytest.approx((2, 1.0, 4.242640687, -2.0, 4.0))
    assert sweep.summary([-2.0, 4.0]) == pytest.approx((2, 1.0, 4.242640687, -2.0, 4.0))


def test_last_printed_value_counts():
    assert sweep.figure("x = 1\nx = -2.5\n", "x") == -2.5
    assert sweep.figure("  x =  7e-1 \n", "x") == pytest.approx(0.7)


def test_run_without_figure_fails(tmp_path):
    folder = make_runs(tmp_path, {"a": "phase_error_deg = 1.0\n", "b": "error: ngspice conv failed\n"})
    assert sweep.main([str(folder), "conv", "phase_error_deg"]) == 1


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="printed x"):
        sweep.figure("x = 1.2.3\n", "x")
    with pytest.raises(sweep.SweepError):
        sweep.figure("x = nan\n", "x")
    with pytest.raises(sweep.SweepError, match="no runs"):
        sweep.run_logs(tmp_path, "conv")
    (tmp_path / "spec" / "conv" / "tt").mkdir(parents=True)
    with pytest.raises(sweep.SweepError, match="left no log"):
        sweep.run_logs(tmp_path, "conv")
    with pytest.raises(sweep.SweepError, match="two runs"):
        sweep.summary([1.0])


def test_deck_runs_read_run_log(tmp_path):
    folder = make_runs(tmp_path, {"ss_hot_1": "offset_na = 1\n", "ss_hot_2": "offset_na = 2\n"}, "offset", "run.log")
    logs = sweep.run_logs(folder, "offset")
    assert [sweep.figure(log, "offset_na") for log in logs.values()] == [1.0, 2.0]


def test_one_run_prints_its_figures(tmp_path, capsys):
    folder = make_runs(tmp_path, {"tt_temp_70": "phase_deg = 89.9982\nphase_error_deg = 0.3800\n"})
    assert sweep.main([str(folder), "conv", "phase_deg", "phase_error_deg"]) == 0
    out = capsys.readouterr().out
    assert "tt_temp_70: phase_deg = 89.9982, phase_error_deg = 0.3800" in out
    assert "over" not in out
    folder = make_runs(tmp_path / "b", {"tt": "phase_deg = 89.9982\n"})
    assert sweep.main([str(folder), "conv", "phase_deg", "phase_error_deg"]) == 1
