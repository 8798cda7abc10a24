import shutil
from pathlib import Path

import pytest

from rotep import probe

CASES = Path(__file__).parent / "cases"


def setup_run(tmp_path):
    shutil.copy(CASES / "probe_run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "probe_cells.spice", tmp_path / "cells.spice")
    return tmp_path / "run.sp", tmp_path / "probed.sp"


def test_gate_is_moved_to_the_probe(tmp_path):
    deck, out = setup_run(tmp_path)
    assert probe.main([str(deck), str(out), "amp", "in"]) == 0

    cells = (tmp_path / "probed_cells.spice").read_text().splitlines()
    amp = cells[cells.index(".subckt amp VDDA VSSA IN OUT"):]
    amp = amp[:amp.index(".ends") + 1]
    assert any(line.startswith("xm1 out in_probe VSSA VSSA") and "ad=0.29" in line for line in amp)
    assert "vprobe_in in in_probe dc 0 ac 0" in amp
    assert "iprobe_in 0 in dc 0 ac 0" in amp
    # the other cell keeps its own gate on net in
    assert "xm1 a in b b sky130_fd_pr__nfet_01v8 w=1 l=1" in cells


def test_deck_keeps_header_and_circuit(tmp_path):
    deck, out = setup_run(tmp_path)
    assert probe.main([str(deck), str(out), "amp", "in"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "* probe case deck"
    assert ".include probed_cells.spice" in lines
    assert ".include cells.spice" not in lines
    assert "xcell vdda 0 in out amp" in lines
    assert not any(line.startswith(".control") for line in lines)
    assert lines[-1] == ".end"


def test_net_with_two_gates_fails(tmp_path):
    deck, out = setup_run(tmp_path)
    assert probe.main([str(deck), str(out), "amp", "bias"]) == 1
    with pytest.raises(probe.ProbeError, match="2 gates"):
        probe.probe_cell((CASES / "probe_cells.spice").read_text(), "amp", ["bias"])


def test_net_without_gate_fails():
    with pytest.raises(probe.ProbeError, match="0 gates"):
        probe.probe_cell((CASES / "probe_cells.spice").read_text(), "amp", ["out"])


def test_missing_cell_fails():
    with pytest.raises(probe.ProbeError, match="not found"):
        probe.probe_cell((CASES / "probe_cells.spice").read_text(), "core", ["in"])


def test_deck_without_cells_include_fails(tmp_path):
    deck, out = setup_run(tmp_path)
    deck.write_text("* no cells\nr1 a 0 1k\n.end\n")
    assert probe.main([str(deck), str(out), "amp", "in"]) == 1


def test_missing_cells_file_fails(tmp_path):
    deck, out = setup_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    assert probe.main([str(deck), str(out), "amp", "in"]) == 1
