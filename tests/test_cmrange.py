import math

import pytest

from rotep import cmrange, readout, sweep
from rotep.run import RunError


def measured(cm=0.89, vdda=1.8, low=0.478, high=1.229, a=(7e-6, 10.2e-6, 5.3e-6), b=(7e-6, 10.2e-6, 5.3e-6)):
    found = {"cm_free": cm, "cm_low": low, "cm_high": high, "vdda_free": vdda}
    for side, currents in (("a", a), ("b", b)):
        found.update({f"id_{side}_{end}": current for end, current in zip(("free", "low", "high"), currents)})
    return found


def test_figures_known_answer():
    result = cmrange.figures(measured(cm=0.9, a=(-7e-6, -10.2e-6, -5.3e-6)))
    assert result["common_mode_distance_mv"] == pytest.approx(54.0)
    assert result["needed_a_ua"] == pytest.approx(7.0)
    assert result["span_high_a_ua"] == pytest.approx(10.2)
    assert result["span_low_a_ua"] == pytest.approx(5.3)
    assert result["margin_low_ua"] == pytest.approx(1.7)
    assert result["margin_high_ua"] == pytest.approx(3.2)
    assert cmrange.figures(measured(cm=0.8))["common_mode_distance_mv"] == pytest.approx(-46.0)


def test_margins_take_the_worse_source_in_both_orders():
    tight_low, tight_high = (6e-6, 10.2e-6, 5.3e-6), (9e-6, 10.2e-6, 5.3e-6)
    for a, b in ((tight_low, tight_high), (tight_high, tight_low)):
        result = cmrange.figures(measured(a=a, b=b))
        assert result["margin_low_ua"] == pytest.approx(0.7)
        assert result["margin_high_ua"] == pytest.approx(1.2)


def test_broken_readings_fail():
    with pytest.raises(RunError, match="no value for id_b_high"):
        cmrange.figures({key: value for key, value in measured().items() if key != "id_b_high"})
    with pytest.raises(RunError, match="did not take"):
        cmrange.figures(measured(low=0.7))
    with pytest.raises(RunError, match="did not take"):
        cmrange.figures(measured(high=1.0))
    with pytest.raises(RunError, match="change sign"):
        cmrange.figures(measured(a=(7e-6, -10.2e-6, 5.3e-6)))
    with pytest.raises(RunError, match="less with the outputs low"):
        cmrange.figures(measured(a=(7e-6, 5.3e-6, 10.2e-6)))


def test_windows_follow_the_first_reset_and_each_other():
    spans = cmrange.windows()
    free_end = readout.FIRST_WINDOW + cmrange.FREE_WINDOWS * readout.PERIOD
    assert spans["free"] == pytest.approx((free_end - readout.PERIOD, free_end))
    assert spans["low"][0] == pytest.approx(free_end + cmrange.SETTLE)
    assert spans["high"][0] == pytest.approx(spans["low"][1] + cmrange.SETTLE)
    assert all(stop - start == pytest.approx(readout.PERIOD) for start, stop in spans.values())


def test_corner_of_run_names():
    assert cmrange.corner_of("ss_cold_sample_12") == "ss_cold"
    assert cmrange.corner_of("tt_sample_3") == "tt"
    assert cmrange.corner_of("tt") == "tt"


def die(needed, low, high, cm, distance):
    text = "".join(f"needed_{side}_ua = {needed[k]}\nspan_low_{side}_ua = {low[k]}\nspan_high_{side}_ua = {high[k]}\n"
                   for k, side in enumerate("ab"))
    return text + f"common_mode_v = {cm}\ncommon_mode_distance_mv = {distance}\n"


def sweep_folder(tmp_path, runs):
    for run, text in runs.items():
        (tmp_path / "spec" / "cmrange" / run).mkdir(parents=True)
        (tmp_path / "spec" / "cmrange" / run / "command.log").write_text(text)
    return str(tmp_path)


def test_summary_known_answer(tmp_path):
    folder = sweep_folder(tmp_path, {
        "tt_sample_1": die((6, 8), (5, 5), (10, 10), 0.90, 54),
        "tt_sample_2": die((7, 7), (5, 5), (10, 10), 0.80, -46),
        "ss_cold_sample_1": die((5, 5), (3, 4), (7, 7), 0.70, -61),
        "ss_cold_sample_2": die((5, 5), (4, 3), (7, 7), 0.78, 19),
    })
    report = cmrange.summarise(folder)
    assert set(report) == {"tt", "ss_cold"}
    tt = report["tt"]
    assert tt["needed"] == pytest.approx((4, 7.0, math.sqrt(2 / 3), 6, 8))
    assert tt["sigma_needed"] == pytest.approx((2 / math.sqrt(2 / 3), 3 / math.sqrt(2 / 3)))
    assert tt["sigma_margin"] == pytest.approx((2 / math.sqrt(2 / 3), 3 / math.sqrt(2 / 3)))
    assert tt["outside"] == 1
    assert report["ss_cold"]["outside"] == 1
    assert report["ss_cold"]["sigma_margin"][0] == pytest.approx(1.5 / math.sqrt(1 / 3))
    assert report["ss_cold"]["sigma_margin"][1] == math.inf


def test_summary_fails_on_a_missing_figure(tmp_path, capsys):
    folder = sweep_folder(tmp_path, {"tt_sample_1": die((6, 8), (5, 5), (10, 10), 0.9, 54),
                                     "tt_sample_2": "error: ngspice cmrange failed\n"})
    with pytest.raises(sweep.SweepError, match="tt_sample_2 printed no"):
        cmrange.summarise(folder)
    assert cmrange.main(["--summary", folder]) == 1
    assert cmrange.main(["--summary", str(tmp_path / "nothing")]) == 1


def test_summary_prints_each_corner(tmp_path, capsys):
    folder = sweep_folder(tmp_path, {"tt_sample_1": die((6, 8), (5, 5), (10, 10), 0.9, 54),
                                     "tt_sample_2": die((7, 7), (5, 5), (10, 10), 0.8, -46)})
    assert cmrange.main(["--summary", folder]) == 0
    out = capsys.readouterr().out
    assert "needed PMOS source current 7.000 uA, sigma 0.816 uA" in out
    assert "dies more than 50 mV from 0.47 VDDA: 1 of 2" in out
