"""Decimated-count decoding of the phase-domain modulator."""

import math


class DecodeError(ValueError):
    pass


def density(count, windows):
    """Share of windows that used the 45 degree reference."""
    if isinstance(count, bool) or isinstance(windows, bool):
        raise DecodeError("count and windows are integers, not booleans")
    if not isinstance(count, int) or not isinstance(windows, int):
        raise DecodeError(f"count and windows must be integers, got {count!r} and {windows!r}")
    if windows <= 0:
        raise DecodeError(f"windows must be positive, got {windows}")
    if not 0 <= count <= windows:
        raise DecodeError(f"count {count} lies outside 0 to {windows}")
    return count / windows


def sine_phase_deg(mu):
    """ETF input: the loop balances where (2/pi) gm A [mu sin(phi - 45) + (1 - mu) sin(phi - 135)] = 0."""
    _check_mu(mu)
    return 90.0 + math.degrees(math.atan(1.0 - 2.0 * mu))


def square_phase_deg(mu):
    """Test-mode square wave: the triangular correlation of two squares is linear in the delay."""
    _check_mu(mu)
    return 135.0 - 90.0 * mu


def _check_mu(mu):
    if not isinstance(mu, (int, float)) or math.isnan(mu) or not 0.0 <= mu <= 1.0:
        raise DecodeError(f"density must lie in 0 to 1, got {mu!r}")


def word(bits):
    """DOUT from its bits, most significant first, each 0 or 1."""
    if not bits:
        raise DecodeError("no DOUT bits")
    value = 0
    for bit in bits:
        if bit not in (0, 1):
            raise DecodeError(f"a DOUT bit is {bit!r}, not 0 or 1")
        value = value * 2 + bit
    return value


def level(volts, supply):
    """A bridged logic level read back from the analog side; a level near mid-rail is garbled."""
    if volts is None or math.isnan(volts):
        raise DecodeError("a logic level is missing")
    if volts > 0.8 * supply:
        return 1
    if volts < 0.2 * supply:
        return 0
    raise DecodeError(f"a logic level of {volts:.3f} V is neither low nor high at {supply:.2f} V")
