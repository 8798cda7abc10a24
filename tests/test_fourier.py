import math

import numpy as np
import pytest

from rotep import fourier

FREQUENCY = 85e3


def record(amplitude, lag_deg, periods=10, points=3000, offset=0.0, harmonic=0.0):
    time = np.linspace(0, periods / FREQUENCY, points)
    angle = 2 * math.pi * FREQUENCY * time
    value = amplitude * np.sin(angle - math.radians(lag_deg)) + offset + harmonic * np.sin(3 * angle + 1)
    return time, value


@pytest.mark.parametrize("lag", [79.45, -30.0, 170.0, -120.0])
def test_known_sine(lag):
    time, value = record(200e-6, lag, offset=0.6, harmonic=50e-6)
    amplitude, found = fourier.fundamental(time, value, FREQUENCY, 2 / FREQUENCY, 6)
    assert amplitude == pytest.approx(200e-6, rel=1e-4)
    assert found == pytest.approx(lag, abs=0.01)


def test_lag_and_lead_differ_in_sign():
    time, value = record(1.0, 20.0)
    assert fourier.fundamental(time, value, FREQUENCY, 0, 5)[1] == pytest.approx(20.0, abs=0.01)
    time, value = record(1.0, -20.0)
    assert fourier.fundamental(time, value, FREQUENCY, 0, 5)[1] == pytest.approx(-20.0, abs=0.01)


def test_too_short_record_raises():
    time, value = record(1.0, 10.0, periods=3)
    with pytest.raises(ValueError, match="does not cover"):
        fourier.fundamental(time, value, FREQUENCY, 1 / FREQUENCY, 4)


@pytest.mark.parametrize("garble", ["nan", "reversed", "length", "empty"])
def test_garbled_record_raises(garble):
    time, value = record(1.0, 10.0)
    if garble == "nan":
        value[100] = math.nan
    elif garble == "reversed":
        time = time[::-1]
    elif garble == "length":
        value = value[:-1]
    else:
        time, value = time[:0], value[:0]
    with pytest.raises(ValueError):
        fourier.fundamental(time, value, FREQUENCY, 0, 2)


def test_fractional_periods_raise():
    time, value = record(1.0, 10.0)
    with pytest.raises(ValueError, match="whole number"):
        fourier.fundamental(time, value, FREQUENCY, 0, 2.5)
