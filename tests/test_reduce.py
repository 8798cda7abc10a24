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


def sizes(fields):
    return {name: reduce.number(value) for name, value in (field.split("=") for field in fields[6:])}


def totals(fields):
    found = sizes(fields)
    copies = found.get("m", 1)
    assert found.get("mult", 1) == copies
    return {name: value * copies for name, value in found.items() if name in ("w", "ad", "as", "pd", "ps")}


def test_fingers_merge_as_copies_with_summed_sizes():
    found = devices(reduce.reduce((CASES / "reduce_core.spice").read_text()))
    assert "X1" not in found
    assert sizes(found["X0"])["w"] == pytest.approx(60)
    assert sizes(found["X0"])["m"] == 2
    merged = totals(found["X0"])
    assert merged["w"] == pytest.approx(120)
    assert merged["ad"] == pytest.approx(1517.4)
    assert merged["as"] == pytest.approx(17.4)
    assert totals(found["X2"])["w"] == pytest.approx(60)
    assert "m" not in sizes(found["X2"])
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


def test_flipped_finger_adds_its_drain_to_the_kept_source():
    found = devices(reduce.reduce((CASES / "reduce_opposite.spice").read_text()))
    assert "X1" not in found
    assert found["X0"][1:4] == ["OUTN", "ga", "sa"]
    merged = totals(found["X0"])
    assert merged["ad"] == pytest.approx(14.6)
    assert merged["as"] == pytest.approx(23.2)
    assert merged["pd"] == pytest.approx(121.58)
    assert merged["ps"] == pytest.approx(161.16)
    assert merged["w"] == pytest.approx(80)


def test_net_figures_known_answer():
    nets, figures = reduce.net_figures((CASES / "reduce_flipped.spice").read_text())
    assert nets == {"OUTN", "OUTP", "ga", "gb", "sa", "sb", "VSSA"}
    assert figures["area"]["OUTN"] == pytest.approx(14.6)
    assert figures["area"]["sa"] == pytest.approx(23.2)
    assert figures["perimeter"]["sb"] == pytest.approx(40.29)
    assert figures["capacitance"]["sa"] == pytest.approx(23e-15)
    assert figures["capacitance"]["OUTN"] == pytest.approx(3.4e-15)
    assert "VSSA" not in figures["capacitance"]


def test_reduction_keeps_every_net():
    for case in ("reduce_core.spice", "reduce_flipped.spice", "reduce_opposite.spice", "reduce_widths.spice"):
        text = (CASES / case).read_text()
        nets, figures = reduce.net_figures(text)
        nets_reduced, figures_reduced = reduce.net_figures(reduce.reduce(text))
        assert nets_reduced == nets
        for name in figures:
            assert figures_reduced[name] == pytest.approx(figures[name], rel=1e-9)


def test_other_widths_and_clamped_perimeters_stay_apart():
    found = devices(reduce.reduce((CASES / "reduce_widths.spice").read_text()))
    assert set(found) == {"X0", "X2", "X3", "X4", "Cw0"}
    assert sizes(found["X0"])["w"] == pytest.approx(44)
    assert totals(found["X0"])["as"] == pytest.approx(19.14)
    assert totals(found["X0"])["ad"] == pytest.approx(12.76)
    assert "m" not in sizes(found["X2"])
    assert "m" not in sizes(found["X3"]) and "m" not in sizes(found["X4"])
    assert "X1" in devices(reduce.reduce((CASES / "reduce_flipped.spice").read_text()))


def test_copied_input_is_refused():
    with pytest.raises(reduce.ReduceError, match="already copied"):
        reduce.reduce(".subckt rotep_core a b\nX0 a b a b sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=1 m=2\n.ends\n")


def test_merge_by_field_name_is_refused():
    text = (CASES / "reduce_opposite.spice").read_text()
    by_name = text.replace("ad=11.6 pd=80.58 as=5.8 ps=40.29 w=40", "ad=29 pd=201.45 as=8.8 ps=81.29 w=80", 1)
    by_name = "\n".join(line for line in by_name.splitlines() if not line.startswith("X1 "))
    with pytest.raises(reduce.ReduceError, match="area of OUTN"):
        reduce.check(text, by_name)


def test_doctored_output_is_refused():
    text = (CASES / "reduce_opposite.spice").read_text()
    reduced = reduce.reduce(text)
    assert reduced.count("ad=11.6") == 1
    lost_area = reduced.replace("ad=11.6", "ad=11.5")
    assert lost_area != reduced
    with pytest.raises(reduce.ReduceError, match="area of OUTP"):
        reduce.check(text, lost_area)
    lost_coupling = "\n".join(line for line in reduced.splitlines() if not line.endswith(" 3e-15"))
    assert lost_coupling != reduced
    with pytest.raises(reduce.ReduceError, match="capacitance of OUTN"):
        reduce.check(text, lost_coupling)
    lost_net = reduced.replace("X2 OUTP gb sb", "X2 OUTP gb OUTP")
    with pytest.raises(reduce.ReduceError, match="net sb lost"):
        reduce.check(text, lost_net)


def test_refused_output_is_not_written(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text((CASES / "reduce_flipped.spice").read_text().replace("ad=17.4 ", ""))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt rotep_core VSSA\n.ends\n")
    target = tmp_path / "reduced.spice"
    assert reduce.main([str(source), str(schematic), str(target)]) == 1
    assert not target.exists()
    assert reduce.main([str(CASES / "reduce_flipped.spice"), str(schematic), str(target)]) == 0
    assert target.read_text().startswith("* generated by layout/reduce.py")
