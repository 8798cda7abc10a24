"""Command benches conv and testmode: one conversion of the whole readout at the signoff corner.

A conversion runs two halves of 64 windows, the second with the heater and the decision inverted.
Every mismatch sample sees the same noise sequence as the nominal run, so only a noise_seed
parameter (the DR4 sweep) draws another. The model then runs the same conversion on the same
noise sequence, with parameters from block runs of this corner and sample.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks, etf, johnson, model, noise, readout
from .run import ROOT, RunError, need, ngspice, signoff_env

NOISE_SEED = 20261219
THERMOPILE_OHMS = 15e3


def noise_estimate(env, folder):
    """The readout's input noise from the noise bench's .noise runs at this corner (an estimate)."""
    body = [line for line in (ROOT / "benches" / "noise.sp").read_text().splitlines()[1:]
            if not line.lower().startswith(".include")]
    deck = "\n".join([f"* noise estimate at {env['corner']}", f".include {env['header']}", f".include {env['netlist']}", *body])
    ngspice(deck, folder, "noise")
    try:
        _, figure = noise.refer(noise.read_raw(Path(folder) / "noise_fdrive.raw"), noise.read_raw(Path(folder) / "noise_flow.raw"),
                                noise.core_nets(env["netlist"]))
    except noise.NoiseError as error:
        raise RunError(f"noise estimate: {error}") from None
    return figure * 1e-9


def noise_draws(env, readout_density, seed):
    """Seeded sequences at one sample a tick: the thermopile's Johnson noise, then the readout's own."""
    return {"thermopile": (johnson.density(THERMOPILE_OHMS, env["temp"]), seed), "readout": (readout_density, seed + 1)}


def noise_sources(env, folder, readout_density, seed):
    """The noise sequences as PWL sources in series with the ETF."""
    bandwidth, stop = readout.CLOCK / 2, readout.stop_time()
    files = noise_draws(env, readout_density, seed)
    lines = []
    for name, (density, draw) in files.items():
        path = johnson.write_pwl(Path(folder) / f"{name}_noise.pwl", density, bandwidth, stop, draw).resolve()
        lines.append(f'.model {name}noise filesource(file="{path}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 '
                     'timerelative=false amplstep=false)')
    return lines + ["athermopilenoise %vd([etf_mid etf_out]) thermopilenoise", "areadoutnoise %vd([etfp etf_mid]) readoutnoise"]


def model_counts(parameters, env, readout_density, seed, starts, windows=readout.SHORT_WINDOWS):
    """Each half's count from the model, on the conversion's own noise sequence and window times."""
    bandwidth, stop = readout.CLOCK / 2, readout.stop_time(windows)
    total = None
    for density, draw in noise_draws(env, readout_density, seed).values():
        times, values = johnson.samples(density, bandwidth, stop, draw)
        total = values if total is None else total + values
    steps = model.sampled_noise(parameters, times, total, starts)
    return model.run([model.etf_signal(parameters, env["temp"])], windows // 2, steps)[:, 0]


def agreement(model_phase, transistor_phase):
    """model_delta_deg: how far the model's decoded phase lies from the transistors', either way."""
    for value in (model_phase, transistor_phase):
        if not np.isfinite(value):
            raise RunError(f"a decoded phase is {value}")
    return abs(model_phase - transistor_phase)


def noise_seed(env):
    text = env.get("noise_seed", "0")
    try:
        seed = float(text)
    except ValueError:
        raise RunError(f"SIGNOFF_NOISE_SEED is {text!r}, not a seed") from None
    if seed != int(seed) or seed < 0:
        raise RunError(f"noise seed {text} is not a whole number of zero or more")
    return int(seed)


def parse_code(text):
    try:
        code = float(text)
    except (TypeError, ValueError):
        raise RunError(f"SIGNOFF_CODE is {text!r}, not a test code") from None
    if code != int(code):
        raise RunError(f"test code {code} is not a whole number")
    return int(code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--test", action="store_true", help="test mode at the code that signoff sets")
    parser.add_argument("--reference-tolerance", action="store_true",
                        help="the whole readout at reltol 1e-5 and the default chgtol, without the model")
    args = parser.parse_args(argv)
    started = time.process_time()
    env = signoff_env()
    folder = Path(env["dir"])
    if args.test:
        code = parse_code(os.environ.get("SIGNOFF_CODE"))
        found = timed(readout.simulate, env, folder, "testmode", test=True, code=code, reference=args.reference_tolerance)
        measured, mu = readout.phase(found, env["vdd"], test=True)
        print(f"phase_deg = {measured:.4f}")
        print(f"phase_error_deg = {measured - 5 * code:.4f}")
        counts, _ = readout.halves(found, env["vdd"])
        print(f"count_first_half = {counts[0]}")
        print(f"count_second_half = {counts[1]}")
    else:
        readout_noise = noise_estimate(env, folder)
        seed = NOISE_SEED + 2 * noise_seed(env)
        sources = noise_sources(env, folder, readout_noise, seed)
        found = timed(readout.simulate, env, folder, "conv", noise=sources, reference=args.reference_tolerance)
        measured, mu = readout.phase(found, env["vdd"])
        print(f"input_noise_estimate_nv = {readout_noise * 1e9:.3f}")
        print(f"phase_deg = {measured:.4f}")
        print(f"phase_error_deg = {measured - etf.phase_deg(env['temp']):.4f}")

        counts, starts = readout.halves(found, env["vdd"])
        print(f"count_first_half = {counts[0]}")
        print(f"count_second_half = {counts[1]}")

        # the model on the same conversion, with parameters from this corner's block runs
        # A mismatch sample is left out: the block deck draws mismatch in its own device order,
        # so its die is not the one that this conversion ran. A reference run compares counts only.
        if not env.get("seed") and not args.reference_tolerance:
            parameters, _ = blocks.measure(env, folder, with_noise=False)
            predicted = model_counts(parameters, env, readout_noise, seed, starts)
            model_phase = model.phase_deg(predicted[:, None], readout.SHORT_WINDOWS // 2)[0]
            print(f"model_count_first_half = {predicted[0]}")
            print(f"model_count_second_half = {predicted[1]}")
            print(f"model_phase_deg = {model_phase:.4f}")
            print(f"model_delta_deg = {agreement(model_phase, measured):.4f}")
    print(f"density_45 = {mu:.5f}")
    outp, outn = need(found, ["outp_peak", "outn_peak"], "integrator peaks")
    print(f"outp_peak_v = {outp:.4f}")
    print(f"outn_peak_v = {outn:.4f}")
    print(f"cpu_s = {time.process_time() - started + children_cpu():.1f}")


def timed(simulate, *args, **options):
    """Run the whole-readout simulation and print its own CPU time, apart from the bench's other runs."""
    before = children_cpu()
    found = simulate(*args, **options)
    print(f"readout_cpu_s = {children_cpu() - before:.1f}")
    return found


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (RunError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
