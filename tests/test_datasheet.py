import dataclasses
import json

import numpy as np
import pytest

from rotep import datasheet, etf, master

VALUES = """row,where,value,unit,netlist
readout_error,"tt, 3sigma of 10 samples",-0.5,degC,schematic
readout_error,"tt, 3sigma of 10 samples",0.7,degC,schematic
phase_error,tt,-0.0659,deg,schematic
phase_error,ss_hot,-0.9677,deg,schematic
conversion_typ,tt temp=-40,0.8600,deg,schematic
conversion_typ,tt temp=125,-0.1100,deg,schematic
wakeup_time,tt,5.82656,us,schematic
"""

WAVEFORM = """ time  tail  tail_ref  v(cmfiltered)  v(cmreffiltered)
 0.0e+00  0.0e+00  7.5e-05  0.0e+00  0.877
 2.0e-04  1.0e-06  7.5e-05  0.1  0.877
 2.1e-04  7.5e-05  7.5e-05  0.876  0.877
"""


def write_run(folder, values=VALUES, waveform=WAVEFORM, deck="let wake = 200e-6\n", dice=None):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    wakeup = folder / "spec" / "wakeup" / "tt"
    wakeup.mkdir(parents=True)
    (wakeup / datasheet.WAVEFORM).write_text(waveform)
    (wakeup / "run.sp").write_text(deck)
    for name, record in (dice or {}).items():
        (folder / "spec" / "model" / name).mkdir(parents=True)
        (folder / "spec" / "model" / name / "parameters.json").write_text(json.dumps(record))
    return folder


def record(parameters, corner="tt", sample="1", temp=27.0):
    return {"corner": corner, "sample": sample, "temp": temp, "parameters": dataclasses.asdict(parameters)}


def nominal():
    return master.load().parameters_at(27.0)


# values.csv

def test_places_of_values_csv():
    assert datasheet.parse_where("tt temp=-40.0") == ("tt", {"temp": -40.0}, "")
    assert datasheet.parse_where("tt, 3sigma of 10 samples") == ("tt", {}, "3sigma of 10 samples")
    assert datasheet.parse_where("ss_hot code=12 sample 3") == ("ss_hot", {"code": 12.0}, "sample 3")


def test_conversion_errors_by_temperature(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    values = datasheet.read_values(tmp_path / "values.csv")
    assert datasheet.conversion_errors(values) == {-40.0: 0.86, 27.0: -0.0659, 125.0: -0.11}
    assert datasheet.find(values, "wakeup_time", "tt") == pytest.approx(5.82656)


def test_values_without_a_needed_row_fail(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.replace("conversion_typ,tt temp=125,", "conversion_typ,ss_hot temp=125,"))
    values = datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="no conversion_typ row at tt temp=125"):
        datasheet.conversion_errors(values)
    with pytest.raises(datasheet.DatasheetError, match="no wakeup_time"):
        datasheet.find(values, "wakeup_time", "ff_hot")
    # the conversion at 27 degC is the phase_error row's at tt, and another corner's does not stand in
    (tmp_path / "values.csv").write_text(VALUES.replace("phase_error,tt,", "phase_error,ff_hot,"))
    with pytest.raises(datasheet.DatasheetError, match="no phase_error row at tt"):
        datasheet.conversion_errors(datasheet.read_values(tmp_path / "values.csv"))


def test_a_row_given_twice_with_other_values_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES + "wakeup_time,tt,9.1,us,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="2 times"):
        datasheet.find(datasheet.read_values(tmp_path / "values.csv"), "wakeup_time", "tt")


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")
    for text in ("row,where,value\nx,tt,1\n", VALUES.replace("5.82656", "5.8.2"), VALUES.replace("5.82656", "nan"),
                 VALUES.replace(",us,schematic", ",us"), ""):
        (tmp_path / "values.csv").write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_values(tmp_path / "values.csv")


# model dice

def test_readout_error_of_a_known_lag_and_its_sign():
    temperatures = [-40.0, 27.0, 125.0]
    curve = master.load()
    dice = [datasheet.Die("tt", "1", 27.0, dataclasses.replace(nominal(), lag_deg=nominal().lag_deg + lag), "case")
            for lag in (0.0, 0.1, -0.1)]
    errors = datasheet.readout_errors(dice, curve, temperatures)
    slope = np.array([(etf.phase_deg(temp + 0.5) - etf.phase_deg(temp - 0.5)) for temp in temperatures])
    assert np.max(np.abs(errors[0])) < 0.03
    assert errors[1] == pytest.approx(0.1 / slope, abs=0.03)
    assert errors[2] == pytest.approx(-0.1 / slope, abs=0.03)


def test_die_characterised_at_both_ends_reads_its_own_lag_between_them():
    temperatures = [-40.0, 27.0, 125.0]
    curve = master.load()
    ends = {temp: dataclasses.replace(curve.parameters_at(temp), lag_deg=curve.parameters_at(temp).lag_deg + 0.1)
            for temp in (-40.0, 125.0)}
    die = datasheet.Die("ss_hot", "1", 125.0, ends[125.0], "case", ends)
    errors = datasheet.readout_errors([die], curve, temperatures)[0]
    slope = np.array([(etf.phase_deg(temp + 0.5) - etf.phase_deg(temp - 0.5)) for temp in temperatures])
    assert errors == pytest.approx(0.1 / slope, abs=0.03)


def test_spread_is_mean_and_three_sample_sigmas_in_either_order():
    for rows in ([[1.0, 0.0], [3.0, 0.0]], [[3.0, 0.0], [1.0, 0.0]]):
        mean, three_sigma = datasheet.spread(rows)
        assert mean == pytest.approx([2.0, 0.0])
        assert three_sigma == pytest.approx([3 * np.sqrt(2), 0.0])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread([[1.0, 2.0]])


def test_dice_are_read_and_sorted_by_sample(tmp_path):
    dice = {f"tt_sample_{index}": record(nominal(), sample=str(index)) for index in (10, 2)}
    dice["tt_temp_125"] = record(nominal(), sample="", temp=125.0)
    write_run(tmp_path, dice=dice)
    found = datasheet.samples_by_corner(datasheet.read_dice(tmp_path), ["tt"])
    assert [die.sample for die in found["tt"]] == ["2", "10"]
    assert found["tt"][0].parameters == nominal()
    with pytest.raises(datasheet.DatasheetError, match="0 mismatch samples at ss_hot"):
        datasheet.samples_by_corner(datasheet.read_dice(tmp_path), ["ss_hot"])


def test_garbled_dice_fail(tmp_path):
    broken = record(nominal())
    del broken["parameters"]["lag_deg"]
    negative = record(nominal())
    negative["parameters"]["capacitance"] = -1.0
    for text in ("{", json.dumps(broken), json.dumps(negative)):
        (tmp_path / "parameters.json").write_text(text)
        with pytest.raises(datasheet.DatasheetError, match="cannot read model parameters"):
            datasheet.read_die(tmp_path / "parameters.json")


# wake-up waveform

def test_waveform_and_enable_time(tmp_path):
    (tmp_path / "wave.txt").write_text(WAVEFORM)
    waveform = datasheet.read_waveform(tmp_path / "wave.txt")
    assert waveform["time"] == pytest.approx([0.0, 2e-4, 2.1e-4])
    assert waveform["v(cmfiltered)"][1] == pytest.approx(0.1)
    assert datasheet.enable_time("tran 10n 230u\nlet wake = 200e-6\n") == pytest.approx(200e-6)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_waveform(tmp_path / "wave.txt")
    for text in ("", WAVEFORM.replace("tail_ref", "other"), WAVEFORM.replace("0.876", "0.8x6"),
                 WAVEFORM.splitlines()[0] + "\n" + WAVEFORM.splitlines()[1] + "\n",
                 WAVEFORM.replace("2.1e-04", "1.0e-04")):
        (tmp_path / "wave.txt").write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_waveform(tmp_path / "wave.txt")
    with pytest.raises(datasheet.DatasheetError, match="no enable time"):
        datasheet.enable_time("tran 10n 230u\n")


# whole script

def test_plots_of_a_complete_run(tmp_path):
    dice = {f"tt_sample_{index}": record(dataclasses.replace(nominal(), lag_deg=nominal().lag_deg + 0.02 * index),
                                         sample=str(index)) for index in (1, 2)}
    run = write_run(tmp_path / "run", dice=dice)
    assert datasheet.main([str(run), "--out", str(tmp_path / "doc")]) == 0
    from PIL import Image
    for name in datasheet.PLOTS.values():
        with Image.open(tmp_path / "doc" / name) as picture:
            assert picture.info["Description"] == f"generated by rotep/datasheet.py (make datasheet) from {run}"


def test_missing_inputs_fail_and_write_nothing(tmp_path, capsys):
    dice = {f"tt_sample_{index}": record(nominal(), sample=str(index)) for index in (1, 2)}
    out = tmp_path / "doc"
    assert datasheet.main([str(tmp_path / "absent"), "--out", str(out)]) == 1
    assert "does not exist" in capsys.readouterr().err
    run = write_run(tmp_path / "short", values=VALUES.replace("conversion_typ,tt temp=-40,0.8600,deg,schematic\n", ""), dice=dice)
    assert datasheet.main([str(run), "--out", str(out)]) == 1
    assert "no conversion_typ row at tt temp=-40" in capsys.readouterr().err
    run = write_run(tmp_path / "no_model", dice={})
    assert datasheet.main([str(run), "--out", str(out)]) == 1
    assert "parameters" in capsys.readouterr().err
    run = write_run(tmp_path / "no_wave", dice=dice)
    (run / "spec" / "wakeup" / "tt" / datasheet.WAVEFORM).unlink()
    assert datasheet.main([str(run), "--out", str(out)]) == 1
    assert "0 runs hold" in capsys.readouterr().err
    assert not out.exists()
