"""Design review runs of the model: DR3 over the runs of make dr3, and DR7 and DR10 on the
nominal readout of the master curve."""

import argparse
import sys

from . import master, model, modelbench, sweep

DR7_CODE = 18
DR7_PHASE = 90.0
DR7_TOLERANCE = 0.01
DR10_SEEDS = 50
DR10_RESOLUTION = 0.0512
DR10_TOLERANCE = 0.10
DR10_SEED = 20261221


def dr3(folder):
    """The noise-free readout error must not move with the noise seed, while the resolution does."""
    logs = sweep.run_logs(folder, "model")
    if len(logs) != 2:
        raise sweep.SweepError(f"DR3 compares two noise seeds, found {len(logs)} runs")
    errors = [sweep.figure(log, "readout_error_c", run) for run, log in logs.items()]
    spreads = [sweep.figure(log, "resolution_c", run) for run, log in logs.items()]
    for run, error, spread in zip(logs, errors, spreads):
        print(f"{run}: readout_error_c = {error:.4f}, resolution_c = {spread:.5f}")
    return errors[0] == errors[1] and spreads[0] != spreads[1]


def dr7(curve):
    """Test mode over 2 x 16384 windows at CODE 18; the lag is left out, so only the inversion of
    the square wave with the decision can move the reading."""
    phase = model.testmode_conversion(curve.parameters_at(27.0), DR7_CODE, lag_deg=0.0)
    print(f"dr7_phase_deg = {phase:.5f}")
    return abs(phase - DR7_PHASE) <= DR7_TOLERANCE


def dr10(curve):
    """Resolution at 125 degC from the thermopile's noise alone, over 50 seeds."""
    nominal = curve.parameters_at(modelbench.RESOLUTION_TEMP)
    figure = modelbench.resolution(nominal, curve, DR10_SEED, seeds=DR10_SEEDS, readout_noise=False)
    print(f"dr10_resolution_c = {figure:.5f}")
    return abs(figure / DR10_RESOLUTION - 1) <= DR10_TOLERANCE


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["dr3", "dr7", "dr10"])
    parser.add_argument("folder", nargs="?", help="the --out folder of make dr3")
    args = parser.parse_args(argv)
    try:
        if args.run == "dr3":
            if not args.folder:
                raise sweep.SweepError("dr3 needs the folder of its runs")
            passed = dr3(args.folder)
        else:
            passed = {"dr7": dr7, "dr10": dr10}[args.run](master.load())
    except (master.MasterError, model.ModelError, sweep.SweepError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.run}: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
