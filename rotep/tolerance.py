"""Each half's count of the whole readout at the harness's tolerances against the reference tolerances.

Reads a signoff sim folder of benches/sweeps/tolerance.toml, prints one table and fails when a count
differs or a run is missing.
"""

import argparse
import re
import sys

from .sweep import SweepError, figure, run_logs

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES = (12, 24)
REFERENCE = "_reference"
RUN_NAME = re.compile(r"^(?P<corner>.+?)(?:_code_(?P<code>[^_]+))?$")


def whole(log, name, run):
    value = figure(log, name, run)
    if value != int(value):
        raise SweepError(f"{run} printed {name} = {value}, not a whole number")
    return int(value)


def result(log, run):
    """First-half count, second-half count and CPU seconds of one run."""
    return whole(log, "count_first_half", run), whole(log, "count_second_half", run), figure(log, "cpu_s", run)


def code_of(text):
    try:
        code = float(text)
    except ValueError:
        raise SweepError(f"run code {text!r} is not a number") from None
    if code != int(code):
        raise SweepError(f"run code {text} is not a whole number")
    return int(code)


def runs(folder, bench):
    """Every run of one bench by (corner, code), code None for a conversion; a bad log is kept as its error."""
    try:
        logs = run_logs(folder, bench)
    except SweepError:
        return {}
    found = {}
    for name, log in logs.items():
        match = RUN_NAME.match(name)
        key = (match["corner"], code_of(match["code"]) if match["code"] else None)
        try:
            found[key] = result(log, f"{bench} {name}")
        except SweepError as error:
            found[key] = error
    return found


def expected(corners, codes):
    return [key for corner in corners for key in [("conv", corner, None)] + [("testmode", corner, code) for code in codes]]


def compare(folder, corners=CORNERS, codes=CODES):
    """One row a run: corner, run, harness result, reference result, and whether the counts agree.

    A result is a (first, second, cpu_s) tuple, or the reason why there is none. Runs beyond the
    expected ones get rows of their own.
    """
    found = {}
    for bench in ("conv", "testmode"):
        for side, source in enumerate((bench, bench + REFERENCE)):
            for (corner, code), value in runs(folder, source).items():
                found[side, bench, corner, code] = value
    keys = expected(corners, codes)
    keys += sorted({key[1:] for key in found} - set(keys), key=str)
    rows = []
    for bench, corner, code in keys:
        run = bench if code is None else f"{bench} {code}"
        pair = [found.get((side, bench, corner, code), SweepError(f"no run of {source} at {corner}" + ("" if code is None else f" code {code}")))
                for side, source in enumerate((bench, bench + REFERENCE))]
        equal = all(isinstance(value, tuple) for value in pair) and pair[0][:2] == pair[1][:2]
        rows.append((corner, run, pair[0], pair[1], equal))
    return rows


def cells(value):
    if isinstance(value, tuple):
        return f"{value[0]} + {value[1]}", f"{value[2]:.0f}"
    return "missing", "-"


def table(rows):
    header = ("corner", "run", "harness", "reference", "equal", "harness cpu_s", "reference cpu_s")
    lines = [header]
    for corner, run, harness, reference, equal in rows:
        (harness_counts, harness_cpu), (reference_counts, reference_cpu) = cells(harness), cells(reference)
        lines.append((corner, run, harness_counts, reference_counts, "yes" if equal else "no", harness_cpu, reference_cpu))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    text = ["  ".join(entry.ljust(width) for entry, width in zip(line, widths)).rstrip() for line in lines]
    for _, _, harness, reference, _ in rows:
        text += [f"  {value}" for value in (harness, reference) if not isinstance(value, tuple)]
    return "\n".join(text)


def words(text, what, convert=str):
    items = [item.strip() for item in text.split(",") if item.strip()]
    if not items:
        raise SweepError(f"no {what} given")
    try:
        return [convert(item) for item in items]
    except ValueError:
        raise SweepError(f"{what} {text!r} are not all whole numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim on benches/sweeps/tolerance.toml")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    args = parser.parse_args(argv)
    try:
        rows = compare(args.folder, words(args.corners, "corners"), words(args.codes, "codes", int))
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    failed = [row for row in rows if not row[4]]
    if failed:
        print(f"{len(failed)} of {len(rows)} runs differ or are missing")
        return 1
    print(f"all {len(rows)} runs count the same at both tolerances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
