"""Command bench model: block runs of the sample's die at both ends of the temperature range, then
the model's figures, every one of them a model estimate."""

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
ENDS = (-40.0, 125.0)
TYPICAL = 27.0
RADIUS_SIGMA = 15e-9
RESOLUTION_TEMP = 125.0
RESOLUTION_WINDOWS = 42500
RESOLUTION_SEEDS = 20
NOISE_SEED = 20261220
LAGS = ("front_lag_deg", "input_lag_deg", "lag_beyond_pole_deg")


def characterised_temperatures(process):
    return tuple(sorted(ENDS + (TYPICAL,))) if process == "tt" else ENDS


def carried(parameters, curve, temp_c, temperatures=TEMPERATURES):
    """Parameters from block runs at one temperature, carried along the nominal readout."""
    return master.carry({temp_c: parameters}, curve, temperatures)


def worst(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise RunError("no finite temperature errors to judge")
    return float(errors[np.argmax(np.abs(errors))])


def readout_errors(die, curve, temperatures=TEMPERATURES):
    """Temperature error at each temperature, and the same with the ETF's radius one sigma long.

    die holds the parameters of the block runs by temperature.
    """
    lanes = master.carry(die, curve, temperatures)
    both = model.etf_conversions(lanes * 2, list(temperatures) * 2,
                                 radius=np.repeat([etf.RADIUS, etf.RADIUS + RADIUS_SIGMA], len(temperatures)))
    readings = curve.temperature(both)
    nominal, spread = readings[:len(temperatures)], readings[len(temperatures):]
    return nominal - temperatures, spread - nominal


def resolution(parameters, curve, seed, seeds=RESOLUTION_SEEDS, readout_noise=True):
    """Spread of 1 s conversions at 125 degC with the thermopile's noise and, unless left out, the
    readout's; parameters are the die's at 125 degC."""
    if not readout_noise:
        parameters = dataclasses.replace(parameters, noise_density=0.0)
    phases = model.noisy_phases(parameters, RESOLUTION_TEMP, RESOLUTION_WINDOWS, [seed + index for index in range(seeds)])
    return float(np.std(curve.temperature(phases), ddof=1))


def extras_at(extras, temp_c):
    """The block runs' extra figures at temp_c, linear between the characterised temperatures."""
    points = sorted(extras)
    if temp_c in extras:
        return extras[temp_c]
    return {name: float(np.interp(temp_c, points, [extras[point][name] for point in points]))
            for name in extras[points[0]]}


def record(env, die, extras, parameters=None):
    entry = {"corner": env["corner"], "sample": env.get("seed", ""), "temp": env["temp"],
             "characterised": {f"{temp_c:g}": dataclasses.asdict(die[temp_c]) for temp_c in sorted(die)},
             "extras": {f"{temp_c:g}": extras[temp_c] for temp_c in sorted(extras)}}
    if parameters is not None:
        entry["parameters"] = dataclasses.asdict(parameters)
    return entry


def characterise(env, folder, temperatures, nominal):
    """The die's parameters and extra figures at each temperature, from its block runs.

    A die whose common mode leaves its window at any temperature fails here, so that signoff
    counts the sample as failed.
    """
    runs = blocks.run(env, folder, temperatures, (RESOLUTION_TEMP,) if nominal else ())
    commons = {temp_c: found.get("common_v") for temp_c, (found, _) in runs.items()}
    for temp_c, common in commons.items():
        if common is not None:
            print(f"common_mode_v_{blocks.suffix(temp_c)} = {common:.4f}")
    blocks.check_common_mode(commons, env["vdd"])

    core = blocks.core_of(env, nominal)
    die, extras = {}, {}
    for temp_c, (found, points) in runs.items():
        die[temp_c], extras[temp_c] = blocks.parameters(found, env["vdd"], temp_c, points, core)
    for temp_c in temperatures:
        for name in LAGS:
            print(f"{name}_{blocks.suffix(temp_c)} = {extras[temp_c][name]:.4f}")
    return die, extras


def cpu_seconds(started):
    usage = os.times()
    return time.process_time() - started + usage.children_user + usage.children_system


def main():
    started = time.process_time()
    try:
        figures(signoff_env())
    finally:
        # printed for a refused die too, whose block runs cost the same
        print(f"cpu_s = {cpu_seconds(started):.1f}")


def figures(env):
    folder = Path(env["dir"])
    nominal = not env.get("seed", "")
    die, extras = characterise(env, folder, characterised_temperatures(env.get("process", env["corner"])), nominal)

    # the die's block runs are written ahead of the figures, because make master reads them
    here = die.get(env["temp"])
    (folder / "parameters.json").write_text(json.dumps(record(env, die, extras, here), indent=1))
    curve = master.load()
    if here is None:
        here = master.carry(die, curve, [env["temp"]])[0]
        (folder / "parameters.json").write_text(json.dumps(record(env, die, extras, here), indent=1))

    print(f"transconductance_us = {here.transconductance * 1e6:.3f}")
    print(f"lag_deg = {here.lag_deg:.4f}")
    for name, value in extras_at(extras, env["temp"]).items():
        print(f"{name} = {value:.4f}")
    print(f"capacitance_pf = {here.capacitance * 1e12:.3f}")
    print(f"leak_ms = {here.leak_s * 1e3:.1f}")
    print(f"dc_45_na = {here.dc_45 * 1e9:.4f}")
    print(f"dc_135_na = {here.dc_135 * 1e9:.4f}")
    print(f"chopped_ch1_na = {here.chopped_ch1 * 1e9:.3f}")
    print(f"chopped_ch2_na = {here.chopped_ch2 * 1e9:.3f}")
    print(f"comparator_offset_mv = {here.comparator_offset * 1e3:.4f}")
    print(f"reset_mv = {here.reset_voltage * 1e3:.4f}")
    print(f"reset_inverted_mv = {here.reset_voltage_inverted * 1e3:.4f}")

    errors, spread = readout_errors(die, curve)
    for temp_c, error in zip(TEMPERATURES, errors):
        print(f"error at {temp_c:g} degC: {error:+.4f} degC")
    print(f"readout_error_c = {worst(errors):.4f}")
    print(f"etf_spread_c = {np.max(np.abs(spread)):.4f}")

    if nominal:
        at_resolution = die[RESOLUTION_TEMP]
        print(f"readout_noise_nv = {at_resolution.noise_density * 1e9:.3f}")
        seed = NOISE_SEED + 1000 * noise_seed(env)
        print(f"resolution_c = {resolution(at_resolution, curve, seed):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, model.ModelError, master.MasterError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
