"""Lag beyond the input pole from the model bench, on the reduced extraction of the core and on
Magic's full netlist."""

import argparse
import sys

from . import sweep

TOLERANCE_DEG = 0.003


def lag_beyond_pole(log, run="run"):
    return sweep.figure(log, "front_lag_deg", run) - sweep.figure(log, "input_lag_deg", run)


def compare(reduced, full):
    """{run: (reduced lag, full lag)} over the model runs of two signoff sim folders, matched by name."""
    reduced_logs, full_logs = sweep.run_logs(reduced, "model"), sweep.run_logs(full, "model")
    if set(reduced_logs) != set(full_logs):
        raise sweep.SweepError(f"runs differ: {sorted(reduced_logs)} in {reduced}, {sorted(full_logs)} in {full}")
    return {run: (lag_beyond_pole(reduced_logs[run], run), lag_beyond_pole(full_logs[run], run)) for run in sorted(reduced_logs)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="pairs of --out folders: reduced, then full")
    args = parser.parse_args(argv)
    if len(args.folders) % 2:
        parser.error("folders come in pairs, reduced then full")
    try:
        lags = {}
        for reduced, full in zip(args.folders[::2], args.folders[1::2]):
            lags.update(compare(reduced, full))
    except sweep.SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    agree = True
    for run, (reduced, full) in lags.items():
        difference = reduced - full
        agree &= abs(difference) <= TOLERANCE_DEG
        print(f"{run}: lag beyond the pole {reduced:.4f} deg reduced, {full:.4f} deg full, difference {difference:+.4f} deg")
    print(f"reduced and full netlists {'agree' if agree else 'DIFFER'} within {TOLERANCE_DEG} deg")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
