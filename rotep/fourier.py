"""Amplitude and phase of one frequency component over whole periods of a sampled waveform."""

import math

import numpy as np

POINTS_PER_PERIOD = 2048


def fundamental(time, value, frequency, start, periods):
    """Peak amplitude and lag in degrees of the component at frequency.

    The waveform is taken as A sin(2 pi f t - lag) over periods whole periods from start, with t
    counted from the time origin of the record. The lag is wrapped into (-180, 180].
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value must be 1-D arrays of one length, got {time.shape} and {value.shape}")
    if time.size < 2:
        raise ValueError(f"a waveform needs at least 2 samples, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError(f"frequency {frequency} must be positive")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods}")

    period = 1.0 / frequency
    stop = start + periods * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError(f"the record ({time[0]:.6g} to {time[-1]:.6g} s) does not cover "
                         f"{periods} periods from {start:.6g} s (to {stop:.6g} s)")

    # midpoint grid, exact for every harmonic below half its rate
    count = int(periods) * POINTS_PER_PERIOD
    grid = start + (np.arange(count) + 0.5) * (period / POINTS_PER_PERIOD)
    sampled = np.interp(grid, time, value)
    angle = 2 * math.pi * frequency * grid
    in_phase = 2 * np.mean(sampled * np.sin(angle))
    quadrature = 2 * np.mean(sampled * np.cos(angle))

    lag = -math.degrees(math.atan2(quadrature, in_phase))
    if lag <= -180:
        lag += 360
    return math.hypot(in_phase, quadrature), lag
