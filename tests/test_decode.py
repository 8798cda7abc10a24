import math

import pytest

from rotep.decode import DecodeError, density, level, sine_phase_deg, square_phase_deg, word


def test_sine_transfer_known_points():
    assert sine_phase_deg(0.593) == pytest.approx(79.46, abs=0.01)
    assert sine_phase_deg(0.390) == pytest.approx(102.41, abs=0.01)
    assert sine_phase_deg(0.5) == pytest.approx(90.0, abs=1e-12)


def test_sine_transfer_is_falling():
    assert sine_phase_deg(0.752) < sine_phase_deg(0.390)


def test_square_transfer_codes():
    assert square_phase_deg(0.5) == pytest.approx(90.0)
    assert square_phase_deg(75 / 90) == pytest.approx(60.0)
    assert square_phase_deg(15 / 90) == pytest.approx(120.0)


def test_density():
    assert density(76, 128) == pytest.approx(0.59375)
    assert density(0, 128) == 0.0
    assert density(128, 128) == 1.0


@pytest.mark.parametrize("count, windows", [(129, 128), (-1, 128), (5, 0), (5.0, 128), (True, 128), ("64", 128)])
def test_density_refuses_garbled(count, windows):
    with pytest.raises(DecodeError):
        density(count, windows)


@pytest.mark.parametrize("mu", [-0.1, 1.1, math.nan, None])
def test_transfers_refuse_bad_density(mu):
    with pytest.raises(DecodeError):
        sine_phase_deg(mu)
    with pytest.raises(DecodeError):
        square_phase_deg(mu)


def test_word_is_msb_first():
    assert word([1, 0, 0, 0, 0, 0, 0, 0, 0]) == 256
    assert word([0, 0, 0, 0, 0, 0, 0, 0, 1]) == 1
    with pytest.raises(DecodeError):
        word([])
    with pytest.raises(DecodeError):
        word([1, 2])


def test_level():
    assert level(1.79, 1.8) == 1
    assert level(0.01, 1.8) == 0
    for garbled in (0.9, math.nan, None):
        with pytest.raises(DecodeError):
            level(garbled, 1.8)
