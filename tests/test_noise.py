import math
import shutil
from pathlib import Path

import pytest

from rotep import noise

CASES = Path(__file__).parent / "cases"
JOHNSON_15K_27C = math.sqrt(4 * 1.380649e-23 * 300.15 * 15e3) * 1e9


def load():
    return (noise.read_raw(CASES / "noise_fdrive_case.txt"),
            noise.read_raw(CASES / "noise_flow_case.txt"))


def rows_by_device(rows):
    return {row[0]: row for row in rows}


def test_source_resistor_reads_its_johnson_noise():
    rows, _ = noise.refer(*load())
    source = rows_by_device(rows)["rs"]
    assert source[1] == "source"
    assert source[2] == pytest.approx(15.77, abs=0.02)
    assert source[3] == pytest.approx(JOHNSON_15K_27C, rel=1e-6)


def test_unchopped_current_noise_refers_through_gm():
    rows, _ = noise.refer(*load())
    cascode = rows_by_device(rows)["xcore.xmna"]
    assert cascode[1] == "unchopped"
    assert cascode[3] == pytest.approx(15.8, rel=1e-6)


def test_figure_takes_chopped_at_fdrive_and_unchopped_at_low_frequency():
    high, low = load()
    _, figure = noise.refer(high, low)
    assert figure == pytest.approx(math.hypot(6.0, 15.8), rel=1e-6)

    # swapped runs put the large values in the other column
    _, swapped = noise.refer(low, high)
    assert swapped == pytest.approx(math.hypot(200.0, 100.0), rel=1e-6)


def test_kit_resistor_elements_sum_into_one_device():
    vectors = {
        "inoise_spectrum": 1.0,
        "onoise_r.xcore.xrsa.rbody": 3.0,
        "onoise_r.xcore.xrsa.rbody_thermal": 3.0,
        "onoise_r.xcore.xrsa.rhead": 4.0,
        "onoise_r.xcore.xrsa.rhead_thermal": 4.0,
        "onoise_spectrum": 5.0,
    }
    assert noise.device_noise(vectors) == {"xcore.xrsa": pytest.approx(5.0)}


def test_classification():
    assert noise.classify("xcore.xm2b") == "chopped"
    assert noise.classify("xcore.xmsb") == "chopped"
    # a booster's first stage is ahead of its chopper, and its second stage behind it
    assert noise.classify("xcore.xbina") == "chopped"
    assert noise.classify("xcore.xbmpb") == "chopped"
    assert noise.classify("xcore.xbona") == "unchopped"
    assert noise.classify("xcore.xwlpa") == "unchopped"
    assert noise.classify("xcore.xmqb") == "unchopped"
    assert noise.classify("xcore.xk1c") == "unchopped"
    assert noise.classify("xcmfb.xfp") == "chopped"
    assert noise.classify("xbias.xmn1") == "chopped"
    assert noise.classify("xint.xrn") == "unchopped"
    assert noise.classify("rs") == "source"


def test_missing_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.read_raw(tmp_path / "noise_fdrive.raw")
    assert noise.main([str(tmp_path)]) == 1


def test_truncated_file_fails(tmp_path):
    text = (CASES / "noise_flow_case.txt").read_text().splitlines()
    (tmp_path / "noise_flow.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(noise.NoiseError, match="variables"):
        noise.read_raw(tmp_path / "noise_flow.raw")


def test_device_sum_must_match_total():
    high, low = load()
    high["onoise_spectrum"] *= 2
    with pytest.raises(noise.NoiseError, match="does not match"):
        noise.refer(high, low)


def test_missing_input_spectrum_fails():
    high, low = load()
    del low["inoise_spectrum"]
    with pytest.raises(noise.NoiseError, match="inoise_spectrum"):
        noise.refer(high, low)


def test_main_prints_the_figure(tmp_path, capsys):
    for name in ("noise_fdrive", "noise_flow"):
        shutil.copy(CASES / f"{name}_case.txt", tmp_path / f"{name}.raw")
    assert noise.main([str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines()
             if line.startswith("input_noise_nv = ")]
    assert len(lines) == 1
    assert float(lines[0].split("=")[1]) == pytest.approx(math.hypot(6.0, 15.8), abs=1e-4)


def test_extracted_core_is_sorted_by_its_nets():
    core = noise.core_nets(CASES / "noise_core_cells.spice")
    assert noise.classify("xcore.x0", core) == "unchopped"
    assert noise.classify("xcore.x1", core) == "chopped"
    assert noise.classify("xcore.x2", core) == "chopped"
    assert noise.classify("xcore.x4", core) == "unchopped"
    assert noise.classify("xcore.x5", core) == "unchopped"
    assert noise.classify("xcore.x6", core) == "chopped"
    assert noise.classify("xbias.xmn1", core) == "chopped"


def test_extracted_core_device_missing_or_unmapped_fails():
    core = noise.core_nets(CASES / "noise_core_cells.spice")
    with pytest.raises(noise.NoiseError):
        noise.classify("xcore.x9", core)
    with pytest.raises(noise.NoiseError):
        noise.classify("xcore.x1")


def test_fixed_width_resistor_maps_to_its_instance():
    assert noise.device_of("r.xcore.x104.x0.rbody") == "xcore.x104"
    assert noise.device_of("r.xcore.xrsa.rbody") == "xcore.xrsa"
    assert noise.device_of("m.xin.ms1") == "xin"
