"""Seeded Gaussian noise as a PWL file, to stand in for a resistor's Johnson noise in transient runs."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def density(resistance, temp_c):
    """Open-circuit Johnson noise of a resistor in V/rtHz."""
    kelvin = temp_c + KELVIN
    if not (resistance >= 0 and kelvin > 0):
        raise ValueError(f"no Johnson noise for {resistance} ohm at {temp_c} degC")
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def samples(noise_density, bandwidth, duration, seed):
    """Times and values of white noise with the given one-sided density up to bandwidth.

    Samples are spaced 1/(2 bandwidth) apart. Linear interpolation between them rolls the density
    off towards bandwidth, so bandwidth should sit well above the band of interest.
    """
    if not (noise_density >= 0 and math.isfinite(noise_density)):
        raise ValueError(f"noise density {noise_density} V/rtHz must be zero or positive")
    if not (bandwidth > 0 and duration > 0 and math.isfinite(bandwidth * duration)):
        raise ValueError(f"bandwidth {bandwidth} Hz and duration {duration} s must be positive")
    step = 0.5 / bandwidth
    count = int(math.ceil(duration / step)) + 1
    generator = np.random.default_rng(int(seed))
    value = generator.normal(0.0, noise_density * math.sqrt(bandwidth), count)
    return np.arange(count) * step, value


def write_pwl(path, noise_density, bandwidth, duration, seed):
    """Write two columns (time, volts) for an ngspice filesource and return the path."""
    time, value = samples(noise_density, bandwidth, duration, seed)
    with open(path, "w") as stream:
        for moment, volts in zip(time, value):
            stream.write(f"{moment:.9e} {volts:.9e}\n")
    return path
