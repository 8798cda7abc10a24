"""Mean and spread of one figure over the runs of a signoff sim sweep (noise seeds or mismatch samples)."""

import argparse
import math
import re
import sys
from pathlib import Path


class SweepError(ValueError):
    pass


def run_logs(folder, bench):
    """Each run's log: command.log for a command bench, run.log for a deck."""
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise SweepError(f"no runs of {bench} under {folder}")
    logs = {}
    for run in runs:
        for name in ("command.log", "run.log"):
            if (run / name).is_file():
                logs[run.name] = (run / name).read_text()
                break
        else:
            raise SweepError(f"run {run.name} left no log")
    return logs


def figure(log, name, run="run"):
    """The last value printed as 'name = number'; a run that printed none, or a garbled one, fails."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    printed = pattern.findall(log)
    if not printed:
        raise SweepError(f"{run} printed no {name}")
    try:
        value = float(printed[-1])
    except ValueError:
        raise SweepError(f"{run} printed {name} = {printed[-1]!r}") from None
    if not math.isfinite(value):
        raise SweepError(f"{run} printed {name} = {printed[-1]}")
    return value


def summary(values):
    """Count, mean, sample standard deviation, least and greatest."""
    if len(values) < 2:
        raise SweepError(f"a spread needs two runs or more, got {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return len(values), mean, sigma, min(values), max(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("bench")
    parser.add_argument("names", nargs="+", help="figures printed by each run; the spread is of the first")
    args = parser.parse_args(argv)
    try:
        logs = run_logs(args.folder, args.bench)
        table = {run: [figure(log, name, run) for name in args.names] for run, log in logs.items()}
        spread = summary([row[0] for row in table.values()]) if len(table) > 1 else None
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for run, row in table.items():
        print(f"{run}: " + ", ".join(f"{name} = {value:.4f}" for name, value in zip(args.names, row)))
    if spread:
        count, mean, sigma, least, greatest = spread
        print(f"{args.names[0]} over {count} runs: mean {mean:.4f}, sigma {sigma:.4f}, "
              f"least {least:.4f}, greatest {greatest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
