"""Nominal transfer of the electrothermal filter: diffusivity, phase and amplitude against temperature."""

import math

RADIUS = 24e-6
F_DRIVE = 85e3
DIFFUSIVITY_REF = 0.8e-4
DIFFUSIVITY_EXPONENT = 1.8
TEMP_REF = 27.0
AMPLITUDE_REF = 200e-6
POWER_REF = 1e-3
KELVIN = 273.15


def _kelvin(temp_c):
    kelvin = float(temp_c) + KELVIN
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {temp_c} degC is not a physical temperature")
    return kelvin


def diffusivity(temp_c):
    """Thermal diffusivity of silicon in m2/s."""
    return DIFFUSIVITY_REF * (_kelvin(TEMP_REF) / _kelvin(temp_c)) ** DIFFUSIVITY_EXPONENT


def phase_rad(temp_c, radius=RADIUS, f_drive=F_DRIVE):
    """Lag of the thermopile's fundamental behind the heater drive's."""
    return radius * math.sqrt(math.pi * f_drive / diffusivity(temp_c))


def phase_deg(temp_c, radius=RADIUS, f_drive=F_DRIVE):
    return math.degrees(phase_rad(temp_c, radius, f_drive))


def amplitude(temp_c, power=POWER_REF, radius=RADIUS, f_drive=F_DRIVE):
    """Peak thermopile voltage at the fundamental for a square-wave drive of the given mean power."""
    if not power >= 0:
        raise ValueError(f"heater power {power} W must be zero or positive")
    attenuation = phase_rad(temp_c, radius, f_drive) - phase_rad(TEMP_REF, radius, f_drive)
    return AMPLITUDE_REF * power / POWER_REF * math.exp(-attenuation)
