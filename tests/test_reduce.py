import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)


def devices(text):
    return {fields[0]: fields for fields in (line.split() for line in text.splitlines()) if fields and fields[0][0] in "XxC"}


def test_fingers_merge_with_summed_sizes():
    found = devices(reduce.reduce((CASES / "reduce_core.spice").read_text()))
    assert "X1" not in found
    merged = dict(field.split("=") for field in found["X0"][6:])
    assert reduce.number(merged["w"]) == pytest.approx(120)
    assert reduce.number(merged["as"]) == pytest.approx(1508.7)
    assert reduce.number(dict(field.split("=") for field in found["X2"][6:])["w"]) == pytest.approx(60)
    assert "X3" in found


def test_small_coupling_goes_to_ground_at_both_ends():
    found = devices(reduce.reduce((CASES / "reduce_core.spice").read_text()))
    capacitors = {tuple(sorted(fields[1:3])): reduce.number(fields[3]) for fields in found.values() if fields[0].startswith("Cw")}
    assert capacitors[("fa", "fb")] == pytest.approx(2e-15)
    assert ("OUTN", "fa") not in capacitors
    assert capacitors[("VSSA", "fa")] == pytest.approx(3.5e-15)
    assert capacitors[("OUTN", "VSSA")] == pytest.approx(0.5e-15)


def test_numbers_with_suffixes():
    assert reduce.number("1.5k") == pytest.approx(1500)
    assert reduce.number("2meg") == pytest.approx(2e6)
    assert reduce.number("0.5f") == pytest.approx(5e-16)
    with pytest.raises(reduce.ReduceError):
        reduce.number("1.5x")


def test_missing_cell_or_garbled_line_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce("* nothing here\n")
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(".subckt rotep_core a b\nCw0 a b\n.ends\n")
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(".subckt rotep_core a b\nX0 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


def test_merged_device_takes_the_schematic_name():
    schematic = (".subckt rotep_core VDDA VSSA INP INN OUTP OUTN\n"
                 "xm1a fa INP cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5\n"
                 "xm1b fa INP cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5\n"
                 "xm2a fb INN cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=2\n.ends\n")
    names = reduce.schematic_names(schematic)
    found = devices(reduce.reduce((CASES / "reduce_core.spice").read_text(), names))
    assert "xm1a" in found and "X0" not in found
    assert "X2" in found
