"""Behavioural model of the readout: the first-order phase-domain loop, tick by tick, in both halves."""

import math
from dataclasses import dataclass

import numpy as np

from . import decode, etf, johnson

CLOCK = 6.12e6
TICKS = 72
TICK = 1 / CLOCK
PERIOD = TICKS * TICK
OMEGA = 2 * math.pi / PERIOD
WINDOW_TICK = 18
STROBE_TICK = 16
SHORT_WINDOWS = 64
LONG_WINDOWS = 16384
REFERENCES = (45, 135)

# CH1 high on ticks [start, stop) of a period, counted modulo 72
CH1_HIGH = {45: (27, 63), 135: (45, 81)}

# window order of the ticks, and the ticks before the strobe
WINDOW = (WINDOW_TICK + np.arange(TICKS)) % TICKS
BEFORE_STROBE = (STROBE_TICK - WINDOW_TICK) % TICKS
CH2 = np.where(WINDOW < 36, 1.0, -1.0)

# test-mode divider, +-250 uV at 1.8 V
TEST_AMPLITUDE_PER_VOLT = 1 / 7200
THERMOPILE_OHMS = 15e3


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """The readout as the model sees it; every value comes from a block run or is a neutral default."""
    transconductance: float = 330e-6
    lag_deg: float = 0.0
    capacitance: float = 41e-12
    leak_s: float = math.inf
    dc_45: float = 0.0
    dc_135: float = 0.0
    chopped_ch1: float = 0.0
    chopped_ch2: float = 0.0
    comparator_offset: float = 0.0
    reset_voltage: float = 0.0
    reset_voltage_inverted: float = 0.0
    noise_density: float = 0.0

    def __post_init__(self):
        if not self.transconductance > 0:
            raise ModelError(f"transconductance {self.transconductance} S must be positive")
        if not self.capacitance > 0:
            raise ModelError(f"integrator capacitance {self.capacitance} F must be positive")
        if not self.leak_s > 0:
            raise ModelError(f"leak time constant {self.leak_s} s must be positive")
        if not self.noise_density >= 0:
            raise ModelError(f"noise density {self.noise_density} V/rtHz must be zero or positive")
        for name in ("lag_deg", "dc_45", "dc_135", "chopped_ch1", "chopped_ch2", "comparator_offset", "reset_voltage",
                     "reset_voltage_inverted"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is {getattr(self, name)}")


def chopper(reference):
    """CH1 as +1 (straight) or -1 on each tick of a window."""
    start, stop = CH1_HIGH[reference]
    ticks = np.where(WINDOW < start, WINDOW + TICKS, WINDOW)
    return np.where((ticks >= start) & (ticks < stop), 1.0, -1.0)


def sine_ticks(amplitude, phase_deg):
    """Integral of amplitude * sin(omega t - phase) over each tick of a window, t from the heater edge."""
    edges = (WINDOW_TICK + np.arange(TICKS + 1)) * TICK
    primitive = -np.cos(OMEGA * edges - math.radians(phase_deg)) / OMEGA
    return amplitude * np.diff(primitive)


def square_ticks(amplitude, delay):
    """Integral of a +-amplitude square wave, high for the first half period after delay, over each tick."""
    def primitive(time):
        phase = np.mod(time - delay, PERIOD)
        return np.where(phase < PERIOD / 2, phase, PERIOD - phase)
    edges = (WINDOW_TICK + np.arange(TICKS + 1)) * TICK
    return amplitude * np.diff(primitive(edges))


def leak_weights(parameters):
    """Weight of each tick's charge at the strobe and at the window end, and the decay of the start value."""
    decay = 1.0 if math.isinf(parameters.leak_s) else math.exp(-TICK / parameters.leak_s)
    spread = 1.0 if decay == 1.0 else (1 - decay) * parameters.leak_s / TICK
    index = np.arange(TICKS)
    strobe = np.where(index < BEFORE_STROBE, spread * decay ** (BEFORE_STROBE - 1 - index), 0.0)
    end = spread * decay ** (TICKS - 1 - index)
    return strobe, end, decay ** BEFORE_STROBE, decay ** TICKS


@dataclass
class Signal:
    """One lane's integrator steps over a window for each polarity and reference, in volts and
    noise excluded, with what its loop needs besides."""
    strobe: np.ndarray
    end: np.ndarray
    hold_strobe: float
    hold_end: float
    threshold: float
    reset: tuple


def signal_steps(parameters, ticks_by_polarity, reset):
    """ticks_by_polarity[polarity] is the input integrated over each tick (V s), and reset[polarity]
    the state that the reset leaves; polarity 0 is the first half."""
    weights_strobe, weights_end, hold_strobe, hold_end = leak_weights(parameters)
    strobe = np.zeros((2, 2))
    end = np.zeros((2, 2))
    for polarity, ticks in enumerate(ticks_by_polarity):
        for index, reference in enumerate(REFERENCES):
            dc = parameters.dc_45 if reference == 45 else parameters.dc_135
            chopped = parameters.chopped_ch1 * chopper(reference) + parameters.chopped_ch2 * CH2
            charge = parameters.transconductance * chopper(reference) * ticks + (dc + chopped) * TICK
            strobe[polarity, index] = weights_strobe @ charge / parameters.capacitance
            end[polarity, index] = weights_end @ charge / parameters.capacitance
    return Signal(strobe, end, hold_strobe, hold_end, parameters.comparator_offset, tuple(reset))


def etf_signal(parameters, temp_c, radius=etf.RADIUS, power=etf.POWER_REF):
    """The thermopile's sine in each half, lagged by the readout's own front end and CH1 timing."""
    phase = etf.phase_deg(temp_c, radius) + parameters.lag_deg
    ticks = sine_ticks(etf.amplitude(temp_c, power, radius), phase)
    return signal_steps(parameters, (ticks, -ticks), (parameters.reset_voltage, parameters.reset_voltage_inverted))


def testmode_signal(parameters, code, supply=1.8, lag_deg=None):
    """Test mode: the divider's square wave, delayed by CODE ticks and by a lag (the readout's own
    unless given; test mode bypasses the thermopile, so the input pole is not part of it)."""
    if not 0 <= code <= 71:
        raise ModelError(f"test code {code} lies outside 0 to 71")
    lag = parameters.lag_deg if lag_deg is None else lag_deg
    delay = code * TICK + lag / 360 * PERIOD
    ticks = square_ticks(supply * TEST_AMPLITUDE_PER_VOLT, delay)

    # the reset states were taken with the thermopile's sine, which test mode does not apply, so
    # both halves start from their mean, the part that the signal does not set
    rest = (parameters.reset_voltage + parameters.reset_voltage_inverted) / 2
    return signal_steps(parameters, (ticks, -ticks), (rest, rest))


def run(signals, windows, noise=None):
    """Both halves of one conversion for every lane; returns the 45 degree count of each half.

    noise, if given, is (strobe, end) in volts, each shaped (windows, 2 references, 2 halves *
    lanes) with the first half's lanes first. The halves run side by side, because each starts
    from its own reset.
    """
    if windows < 1:
        raise ModelError(f"a half needs at least one window, got {windows}")
    lanes = len(signals)

    def lane_array(name):
        return np.tile([getattr(signal, name) for signal in signals], 2)

    strobe = np.concatenate([np.stack([signal.strobe[half] for signal in signals], axis=-1) for half in range(2)], axis=-1)
    end = np.concatenate([np.stack([signal.end[half] for signal in signals], axis=-1) for half in range(2)], axis=-1)
    strobe45, strobe135 = strobe
    end45, end135 = end
    hold_strobe, hold_end, threshold = lane_array("hold_strobe"), lane_array("hold_end"), lane_array("threshold")
    second = np.repeat([False, True], lanes)

    state = np.array([signal.reset[half] for half in range(2) for signal in signals], dtype=float)
    use135 = np.zeros(2 * lanes, dtype=bool)
    ones = np.zeros(2 * lanes, dtype=np.int64)
    for window in range(windows):
        at_strobe = hold_strobe * state + np.where(use135, strobe135, strobe45)
        state = hold_end * state + np.where(use135, end135, end45)
        if noise is not None:
            at_strobe += np.where(use135, noise[0][window, 1], noise[0][window, 0])
            state += np.where(use135, noise[1][window, 1], noise[1][window, 0])

        # a high decision picks 135 degrees in the first half and 45 in the second
        use135 = (at_strobe > threshold) != second
        ones += use135

    # window 0 always uses 45 degrees, and the last decision picks no window
    return (windows - (ones - use135)).reshape(2, lanes)


def white_noise(parameters, density, windows, lanes, generator):
    """Integrator noise steps of every window from white input noise.

    Each tick's input integral is independent with variance density**2 * TICK / 2, so a window
    needs only three draws: the integrals before the strobe under either reference, which are
    correlated through the ticks where both references agree, and the two ticks after the strobe,
    where CH1 is low for both. The leak is left out because it changes no weight by more than a
    part in 10**4 over a window.
    """
    sigma = density * math.sqrt(TICK / 2) * parameters.transconductance / parameters.capacitance
    first, second = (chopper(reference)[:BEFORE_STROBE] for reference in REFERENCES)
    overlap = first @ second / BEFORE_STROBE
    draws = generator.standard_normal((3, windows, 2 * lanes))
    before = sigma * math.sqrt(BEFORE_STROBE)
    at_strobe = np.stack([before * draws[0],
                          before * (overlap * draws[0] + math.sqrt(1 - overlap ** 2) * draws[1])], axis=1)
    tail = sigma * math.sqrt(TICKS - BEFORE_STROBE) * draws[2][:, None, :]
    return at_strobe, at_strobe + tail


def sampled_noise(parameters, times, values, window_starts):
    """Integrator noise steps from a sampled, linearly interpolated noise voltage (a PWL source).

    window_starts[half][window] is the absolute time of each window's tick 18.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2 or np.any(np.diff(times) <= 0):
        raise ModelError("noise samples need increasing times and one value each")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[:-1] + values[1:]) / 2)))

    def primitive(moments):
        if np.any(moments < times[0]) or np.any(moments > times[-1]):
            raise ModelError("a window lies outside the noise record")
        segment = np.clip(np.searchsorted(times, moments, side="right") - 1, 0, times.size - 2)
        offset = moments - times[segment]
        slope = (values[segment + 1] - values[segment]) / (times[segment + 1] - times[segment])
        return cumulative[segment] + values[segment] * offset + slope * offset ** 2 / 2

    starts = np.asarray(window_starts, dtype=float)
    edges = starts[..., None] + np.arange(TICKS + 1) * TICK
    ticks = np.diff(primitive(edges), axis=-1) * parameters.transconductance / parameters.capacitance
    weights_strobe, weights_end, _, _ = leak_weights(parameters)
    chop = np.stack([chopper(reference) for reference in REFERENCES])
    at_strobe = np.einsum("rt,hwt->wrh", chop * weights_strobe, ticks)
    at_end = np.einsum("rt,hwt->wrh", chop * weights_end, ticks)
    return at_strobe, at_end


def phase_deg(counts, windows, test=False):
    """Decoded phase of each lane from the counts of both halves."""
    total = np.asarray(counts).sum(axis=0)
    decoder = decode.square_phase_deg if test else decode.sine_phase_deg
    return np.array([decoder(decode.density(int(count), 2 * windows)) for count in total])


def etf_conversions(lanes, temperatures, radius=etf.RADIUS, windows=LONG_WINDOWS):
    """Noise-free conversions of the ETF, one lane a pair of parameters and temperature."""
    radii = np.broadcast_to(np.asarray(radius, dtype=float), (len(temperatures),))
    if len(lanes) != len(temperatures):
        raise ModelError(f"{len(lanes)} parameter lanes for {len(temperatures)} temperatures")
    signals = [etf_signal(parameters, temp_c, float(lane_radius))
               for parameters, temp_c, lane_radius in zip(lanes, temperatures, radii)]
    return phase_deg(run(signals, windows), windows)


def etf_conversion(parameters, temperatures, windows=LONG_WINDOWS, radius=etf.RADIUS):
    return etf_conversions([parameters] * len(temperatures), temperatures, radius, windows)


def testmode_conversion(parameters, code, windows=LONG_WINDOWS, supply=1.8, lag_deg=None):
    return phase_deg(run([testmode_signal(parameters, code, supply, lag_deg)], windows), windows, test=True)[0]


def noisy_phases(parameters, temp_c, windows, seeds, thermopile=True, batch=25):
    """Decoded phases of conversions with the thermopile's and the readout's white noise, one a seed."""
    density = math.hypot(johnson.density(THERMOPILE_OHMS, temp_c) if thermopile else 0.0,
                         parameters.noise_density)
    signal = etf_signal(parameters, temp_c)
    phases = []
    for first in range(0, len(seeds), batch):
        group = seeds[first:first + batch]
        noise = [white_noise(parameters, density, windows, 1, np.random.default_rng(seed)) for seed in group]
        stacked = tuple(np.concatenate([part[step][..., half:half + 1] for half in range(2) for part in noise], axis=-1)
                        for step in range(2))
        phases.extend(phase_deg(run([signal] * len(group), windows, stacked), windows))
    return np.array(phases)
