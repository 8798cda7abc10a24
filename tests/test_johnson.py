import math

import numpy as np
import pytest

from rotep import johnson


def test_density_of_15k_at_27c():
    assert johnson.density(15e3, 27) == pytest.approx(15.76e-9, rel=1e-3)
    assert johnson.density(15e3, 125) == pytest.approx(18.15e-9, rel=1e-3)


def test_spectral_density_matches():
    density, bandwidth = 20e-9, 10e6
    time, value = johnson.samples(density, bandwidth, 2**18 / (2 * bandwidth), seed=11)
    segment = 4096
    frames = value[: value.size // segment * segment].reshape(-1, segment)
    rate = 2 * bandwidth
    spectrum = np.mean(np.abs(np.fft.rfft(frames, axis=1)) ** 2, axis=0) * 2 / (rate * segment)
    inband = spectrum[1:-1]
    assert math.sqrt(np.mean(inband)) == pytest.approx(density, rel=0.02)
    assert time[1] - time[0] == pytest.approx(1 / rate)


def test_same_seed_same_file(tmp_path):
    first = johnson.write_pwl(tmp_path / "a.pwl", 15.8e-9, 5e6, 50e-6, seed=7)
    second = johnson.write_pwl(tmp_path / "b.pwl", 15.8e-9, 5e6, 50e-6, seed=7)
    other = johnson.write_pwl(tmp_path / "c.pwl", 15.8e-9, 5e6, 50e-6, seed=8)
    assert first.read_bytes() == second.read_bytes()
    assert first.read_bytes() != other.read_bytes()


@pytest.mark.parametrize("arguments", [(-1e-9, 1e6, 1e-3), (1e-9, 0, 1e-3), (1e-9, 1e6, -1), (math.nan, 1e6, 1e-3)])
def test_bad_arguments_raise(arguments):
    with pytest.raises(ValueError):
        johnson.samples(*arguments, seed=1)
