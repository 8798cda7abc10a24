import shutil
import subprocess

import pytest

from rotep import clock, readout
from rotep.run import ROOT, RunError

TICK = 1 / readout.CLOCK


def test_first_edges_known_answer():
    # EN at 0.5 us is 3.06 ticks, so rising edges fall 0.56 ticks after every whole tick
    found = clock.edges(1e-6)
    assert [count for _, count in found[:3]] == [1, 2, 3]
    assert found[0][0] == pytest.approx(0.56 * TICK, abs=1e-13)
    assert found[1][0] - found[0][0] == pytest.approx(TICK / 2, abs=1e-15)


def test_nominal_times_are_rising_edges():
    # the clock is high, an odd count, from every nominal window start and from DONE's tick
    times = {round(time * 1e15): count for time, count in clock.edges()}
    for nominal in (readout.FIRST_WINDOW, readout.done_time(), readout.ENABLE_AT + TICK / 2):
        count = times[round(nominal * 1e15)]
        assert count % 2 == 1


def test_gray_code_steps_one_bit_through_the_wrap():
    for count in range(40):
        changed = clock.gray(count) ^ clock.gray(count + 1)
        assert bin(changed).count("1") == 1
    assert clock.gray(16) == clock.gray(0) == 0
    assert clock.gray(15) == 0b1000


def test_lines_start_low_and_list_bits_msb_first():
    lines = clock.lines(2e-7)
    assert lines[1] == "0.000000000000000e+00 0s 0s 0s 0s"
    assert lines[2].split()[1:] == ["0s", "0s", "0s", "1s"]
    assert lines[3].split()[1:] == ["0s", "0s", "1s", "1s"]


def test_file_covers_a_whole_conversion():
    assert clock.edges()[-1][0] > readout.stop_time()


@pytest.mark.parametrize("stop", [0, -1e-6, float("nan")])
def test_bad_stop_fails(stop):
    with pytest.raises(RunError, match="not positive"):
        clock.edges(stop)


def test_wrapper_takes_each_count_once(tmp_path):
    # the bench replays counts as a rejected step would; a clock taken without the guard rises
    # 22 times, with it 20 (once per odd count from 1 to 39)
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    sources = ["tests/logic/rotep_cosim_tb.v", "rtl/rotep_cosim.v", "rtl/rotep_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb"), *sources], cwd=ROOT, check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "tb")], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout
    rises = [line for line in output.splitlines() if line.startswith("rises = ")]
    assert rises == ["rises = 20"]
