"""Command bench model: block runs at the corner and sample, then the model's figures.

Every figure is a model estimate. The readout error is the worst deviation over the
temperatures below of a noise-free LEN = 1 conversion, decoded through the master curve, with
the corner's parameters carried along the nominal readout to each temperature. Mismatch runs
skip the noise analysis and the resolution, which only the nominal runs of the resolution row
read.
"""

import dataclasses
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks, etf, master, model
from .conv import noise_seed
from .run import RunError, signoff_env

TEMPERATURES = np.linspace(-40, 125, 12)
RADIUS_SIGMA = 15e-9
RESOLUTION_TEMP = 125.0
RESOLUTION_WINDOWS = 42500
RESOLUTION_SEEDS = 20
NOISE_SEED = 20261220


def carried(parameters, curve, temp_c, temperatures=TEMPERATURES):
    at_corner = curve.parameters_at(temp_c)
    return [master.track(parameters, at_corner, curve.parameters_at(temp)) for temp in temperatures]


def worst(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise RunError("no finite temperature errors to judge")
    return float(errors[np.argmax(np.abs(errors))])


def readout_errors(parameters, curve, temp_c, temperatures=TEMPERATURES):
    """Temperature error at each temperature, and the same with the ETF's radius one sigma long."""
    lanes = carried(parameters, curve, temp_c, temperatures)
    both = model.etf_conversions(lanes * 2, list(temperatures) * 2,
                                 radius=np.repeat([etf.RADIUS, etf.RADIUS + RADIUS_SIGMA], len(temperatures)))
    readings = curve.temperature(both)
    nominal, spread = readings[:len(temperatures)], readings[len(temperatures):]
    return nominal - temperatures, spread - nominal


def resolution(parameters, curve, temp_c, seed, seeds=RESOLUTION_SEEDS, readout_noise=True):
    """Spread of 1 s conversions at 125 degC with the thermopile's noise and, unless left out, the readout's."""
    lane = carried(parameters, curve, temp_c, [RESOLUTION_TEMP])[0]
    if not readout_noise:
        lane = dataclasses.replace(lane, noise_density=0.0)
    phases = model.noisy_phases(lane, RESOLUTION_TEMP, RESOLUTION_WINDOWS, [seed + index for index in range(seeds)])
    return float(np.std(curve.temperature(phases), ddof=1))


def main():
    started = time.process_time()
    env = signoff_env()
    folder = Path(env["dir"])
    sample = env.get("seed", "")
    nominal = not sample

    # the parameters are written ahead of the figures, because make master reads them
    parameters, extras = blocks.measure(env, folder, with_noise=nominal)
    record = {"corner": env["corner"], "sample": sample, "temp": env["temp"],
              "parameters": dataclasses.asdict(parameters), "extras": extras}
    (folder / "parameters.json").write_text(json.dumps(record, indent=1))
    curve = master.load()

    print(f"transconductance_us = {parameters.transconductance * 1e6:.3f}")
    print(f"lag_deg = {parameters.lag_deg:.4f}")
    for name, value in extras.items():
        print(f"{name} = {value:.4f}")
    print(f"capacitance_pf = {parameters.capacitance * 1e12:.3f}")
    print(f"leak_ms = {parameters.leak_s * 1e3:.1f}")
    print(f"dc_45_na = {parameters.dc_45 * 1e9:.4f}")
    print(f"dc_135_na = {parameters.dc_135 * 1e9:.4f}")
    print(f"chopped_ch1_na = {parameters.chopped_ch1 * 1e9:.3f}")
    print(f"chopped_ch2_na = {parameters.chopped_ch2 * 1e9:.3f}")
    print(f"comparator_offset_mv = {parameters.comparator_offset * 1e3:.4f}")
    print(f"reset_mv = {parameters.reset_voltage * 1e3:.4f}")

    errors, spread = readout_errors(parameters, curve, env["temp"])
    for temp_c, error in zip(TEMPERATURES, errors):
        print(f"error at {temp_c:g} degC: {error:+.4f} degC")
    print(f"readout_error_c = {worst(errors):.4f}")
    print(f"etf_spread_c = {np.max(np.abs(spread)):.4f}")

    if nominal:
        print(f"readout_noise_nv = {parameters.noise_density * 1e9:.3f}")
        seed = NOISE_SEED + 1000 * noise_seed(env)
        print(f"resolution_c = {resolution(parameters, curve, env['temp'], seed):.5f}")

    usage = os.times()
    print(f"cpu_s = {time.process_time() - started + usage.children_user + usage.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, model.ModelError, master.MasterError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
