"""Plots of the datasheet, from the spec tables and run folders of signoff runs and from the model."""

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import etf, master, model

TEMPERATURES = np.arange(-40.0, 126.0, 5.0)
CONVERSION_TEMPS = (-40.0, 27.0, 125.0)
# the temperature of the tt corner, at which the phase_error row's run is the conversion
TT_TEMP = 27.0
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
READOUT_LIMIT = 0.2
CM_WINDOW = 0.01
TAIL_WINDOW = 0.01
WAVEFORM = "wakeup_waveform.txt"
WAVEFORM_COLUMNS = ("time", "tail", "tail_ref", "v(cmfiltered)", "v(cmreffiltered)")
PLOTS = {"phase": "datasheet_phase.png", "error": "datasheet_readout_error.png", "wakeup": "datasheet_wakeup.png"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    settings: dict = field(hash=False)
    note: str
    value: float
    unit: str


def parse_where(where):
    """Corner, settings and the rest of a values.csv place, such as 'tt temp=-40.0' or 'tt, 3sigma of 10 samples'."""
    words = where.replace(",", " ").split()
    if not words:
        raise DatasheetError("a values.csv row names no corner")
    settings, rest = {}, []
    for word in words[1:]:
        name, equals, text = word.partition("=")
        if equals:
            try:
                settings[name] = float(text)
            except ValueError:
                settings[name] = text
        else:
            rest.append(word)
    return words[0], settings, " ".join(rest)


def read_values(path):
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(row)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, _ = row
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} of {name} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value of {name} is {text}")
        corner, settings, note = parse_where(where)
        values.append(Value(name, corner, settings, note, value, unit))
    return values


def find(values, row, corner, **settings):
    """The one value of a row at a corner and settings; none or two different ones fail."""
    matches = {item.value for item in values if item.row == row and item.corner == corner
               and all(item.settings.get(name) == wanted for name, wanted in settings.items())}
    place = " ".join([corner, *(f"{name}={wanted:g}" for name, wanted in settings.items())])
    if not matches:
        raise DatasheetError(f"no {row} row at {place} in values.csv")
    if len(matches) > 1:
        raise DatasheetError(f"{row} at {place} is given {len(matches)} times, as {sorted(matches)}")
    return matches.pop()


def conversion_errors(values):
    """The whole readout's phase error at tt for each conversion temperature. The conversion_typ
    row runs at the ends of the range, and at tt's own temperature the phase_error row holds it."""
    return {temp: find(values, "phase_error", "tt") if temp == TT_TEMP else find(values, "conversion_typ", "tt", temp=temp)
            for temp in CONVERSION_TEMPS}


@dataclass(frozen=True)
class Die:
    corner: str
    sample: str
    temp: float
    parameters: model.Parameters
    source: str
    characterised: dict = None

    def block_runs(self):
        """The die's parameters by the temperature of each block run."""
        return self.characterised or {self.temp: self.parameters}


def read_die(path):
    try:
        record = json.loads(Path(path).read_text())
        parameters = model.Parameters(**{name: float(record["parameters"][name]) for name in master.FIELDS})
        characterised = master.read_die(record) if "characterised" in record else None
        return Die(str(record["corner"]), str(record["sample"]), float(record["temp"]), parameters, str(path), characterised)
    except (OSError, ValueError, KeyError, TypeError, AttributeError, model.ModelError) as error:
        raise DatasheetError(f"cannot read model parameters from {path}: {error}") from None


def read_dice(run):
    """Every die that the model bench wrote under a run folder."""
    return [read_die(path) for path in sorted((Path(run) / "spec" / "model").glob("*/parameters.json"))]


def samples_by_corner(dice, corners):
    """The mismatch samples of each corner; a corner with fewer than two fails."""
    found = {}
    for corner in corners:
        chosen = sorted((die for die in dice if die.corner == corner and die.sample), key=lambda die: int(die.sample))
        if len(chosen) < 2:
            raise DatasheetError(f"the model bench left {len(chosen)} mismatch samples at {corner}, and a spread needs two")
        found[corner] = chosen
    return found


def readout_errors(dice, curve, temperatures=TEMPERATURES):
    """Temperature error of every die at every temperature, the noise-free LEN = 1 conversion as in the model bench."""
    lanes = [lane for die in dice for lane in master.carry(die.block_runs(), curve, temperatures)]
    phases = model.etf_conversions(lanes, list(temperatures) * len(dice))
    readings = curve.temperature(phases).reshape(len(dice), len(temperatures))
    return readings - np.asarray(temperatures)


def spread(errors):
    """Mean and 3 sigma over the samples (rows) at each temperature (columns)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[0] < 2:
        raise DatasheetError("a spread needs two samples or more")
    return errors.mean(axis=0), 3 * errors.std(axis=0, ddof=1)


def read_waveform(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not lines:
        raise DatasheetError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in WAVEFORM_COLUMNS if name not in names]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path} does not hold two rows or more of {len(names)} numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: time does not rise")
    return {name: table[:, names.index(name)] for name in WAVEFORM_COLUMNS}


def enable_time(deck):
    """When the wakeup bench raises EN, from its deck."""
    match = re.search(r"(?im)^\s*let\s+wake\s*=\s*(\S+)\s*$", deck)
    if not match:
        raise DatasheetError("the wakeup deck sets no enable time (let wake = ...)")
    try:
        return float(match[1])
    except ValueError:
        raise DatasheetError(f"the wakeup deck's enable time {match[1]!r} is not a number") from None


def one(paths, what):
    if len(paths) != 1:
        raise DatasheetError(f"{len(paths)} runs hold {what}, not one: {', '.join(map(str, paths)) or 'none'}")
    return paths[0]


@dataclass
class Inputs:
    values: list
    dice: list
    waveform: dict
    enable: float


def gather(runs):
    """Everything that the plots need from the run folders; each input must come from exactly one of them."""
    runs = [Path(run) for run in runs]
    for run in runs:
        if not run.is_dir():
            raise DatasheetError(f"run folder {run} does not exist")
    tables = [run / "spec" / "values.csv" for run in runs if (run / "spec" / "values.csv").is_file()]
    if not tables:
        raise DatasheetError(f"no spec/values.csv under {', '.join(map(str, runs))}")
    values = [value for table in tables for value in read_values(table)]
    dice = [die for run in runs for die in read_dice(run)]
    if not dice:
        raise DatasheetError("no run holds the model bench's parameters (spec/model/*/parameters.json)")
    wakeup = one([run / "spec" / "wakeup" / "tt" for run in runs if (run / "spec" / "wakeup" / "tt" / WAVEFORM).is_file()],
                 f"spec/wakeup/tt/{WAVEFORM}")
    try:
        deck = (wakeup / "run.sp").read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the wakeup deck: {error}") from None
    return Inputs(values, dice, read_waveform(wakeup / WAVEFORM), enable_time(deck))


def save(figure, path, runs):
    runs = ", ".join(str(run) for run in runs)
    figure.savefig(path, dpi=90, metadata={"Description": f"generated by rotep/datasheet.py (make datasheet) from {runs}"})


def plot_phase(curve, errors, path, runs, plt):
    measured = np.array(CONVERSION_TEMPS)
    ideal = np.array([etf.phase_deg(temp) for temp in curve.temperatures])
    conversions = np.array([errors[temp] for temp in CONVERSION_TEMPS])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 5.2), sharex=True, gridspec_kw={"height_ratios": [3, 2]})

    upper.plot(curve.temperatures, curve.phases, color="C0", label="master curve (model, tt, 2 x 16384 windows)")
    upper.plot(measured, [etf.phase_deg(temp) + errors[temp] for temp in CONVERSION_TEMPS], "o", color="C3",
               label="conversion at tt (extracted, 2 x 64 windows)")
    upper.set_ylabel("decoded phase (deg)")
    upper.legend(fontsize=8, frameon=False)

    lower.plot(curve.temperatures, curve.phases - ideal, color="C0")
    lower.plot(measured, conversions, "o", color="C3")
    lower.axhline(0, color="0.6", linewidth=0.8)
    lower.set_ylabel("less ETF phase (deg)")
    lower.set_xlabel("temperature (°C)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)

    figure.tight_layout()
    save(figure, path, runs)
    plt.close(figure)


def plot_errors(by_corner, path, runs, plt):
    columns = 2
    rows = math.ceil(len(by_corner) / columns)
    figure, grid = plt.subplots(rows, columns, figsize=(6.0, 2.1 * rows + 0.5), sharex=True, sharey=True, squeeze=False)

    for axes, (corner, errors) in zip(grid.flat, by_corner.items()):
        mean, three_sigma = spread(errors)
        for sample in errors:
            axes.plot(TEMPERATURES, sample, color="0.7", linewidth=0.6)
        axes.plot(TEMPERATURES, mean, color="C0", label="mean")
        axes.fill_between(TEMPERATURES, mean - three_sigma, mean + three_sigma, color="C0", alpha=0.15, linewidth=0,
                          label="mean ± 3 sigma")
        for limit in (-READOUT_LIMIT, READOUT_LIMIT):
            axes.axhline(limit, color="C3", linestyle="--", linewidth=0.8)
        axes.set_title(f"{corner}, {len(errors)} samples", fontsize=9)
        axes.grid(alpha=0.3)
    for axes in grid.flat[len(by_corner):]:
        axes.set_visible(False)

    figure.supxlabel("temperature (°C)", fontsize=10)
    figure.supylabel("readout error (°C)", fontsize=10)
    grid.flat[0].legend(fontsize=7, frameon=False, loc="lower left")

    figure.tight_layout()
    save(figure, path, runs)
    plt.close(figure)


def plot_wakeup(waveform, enable, wakeup_us, path, runs, plt):
    after = (waveform["time"] - enable) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 4.6), sharex=True)

    upper.plot(after, np.abs(waveform["tail"]) * 1e6, color="C0", linewidth=0.8, label="readout")
    upper.plot(after, np.abs(waveform["tail_ref"]) * 1e6, color="0.4", linestyle="--", linewidth=0.8, label="always enabled")
    reference = np.abs(waveform["tail_ref"][-1]) * 1e6
    upper.axhspan(reference * (1 - TAIL_WINDOW), reference * (1 + TAIL_WINDOW), color="C2", alpha=0.15, linewidth=0)
    upper.set_ylabel("tail current (uA)")

    final = waveform["v(cmreffiltered)"][-1]
    lower.plot(after, waveform["v(cmfiltered)"], color="C0", linewidth=0.8)
    lower.plot(after, waveform["v(cmreffiltered)"], color="0.4", linestyle="--", linewidth=0.8)
    lower.axhspan(final - CM_WINDOW, final + CM_WINDOW, color="C2", alpha=0.15, linewidth=0)
    lower.set_ylabel("integrator common mode (V)")
    lower.set_xlabel("time after EN (us)")

    for axes in (upper, lower):
        axes.axvline(wakeup_us, color="C3", linewidth=0.8, label=f"wake-up, {wakeup_us:.1f} us")
        axes.grid(alpha=0.3)
    upper.legend(fontsize=8, frameon=False, loc="center right")
    upper.set_xlim(-5, after[-1])

    figure.tight_layout()
    save(figure, path, runs)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff run folders (build/signoff/rotep, or --out folders of signoff sim)")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    args = parser.parse_args(argv)
    try:
        inputs = gather(args.runs)
        curve = master.load()
        conversions = conversion_errors(inputs.values)
        # a die that lost its common mode wrote no parameters, so the row may have no statistic
        corners = [corner for corner in CORNERS if any(die.corner == corner and die.sample for die in inputs.dice)]
        if not corners:
            raise DatasheetError("the model bench left no mismatch sample with its parameters")
        by_corner = {corner: readout_errors(dice, curve) for corner, dice in samples_by_corner(inputs.dice, corners).items()}
        wakeup_us = find(inputs.values, "wakeup_time", "tt")
    except (DatasheetError, master.MasterError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_phase(curve, conversions, out / PLOTS["phase"], args.runs, plt)
    plot_errors(by_corner, out / PLOTS["error"], args.runs, plt)
    plot_wakeup(inputs.waveform, inputs.enable, wakeup_us, out / PLOTS["wakeup"], args.runs, plt)

    for temp, error in conversions.items():
        print(f"conversion at tt, {temp:g} degC: phase error {error:+.4f} deg")
    for corner, table in by_corner.items():
        mean, three_sigma = spread(table)
        print(f"{corner}: {len(table)} samples, mean +- 3 sigma from {np.min(mean - three_sigma):+.3f} "
              f"to {np.max(mean + three_sigma):+.3f} degC over {TEMPERATURES[0]:g} to {TEMPERATURES[-1]:g} degC")
    print(f"wake-up at tt: {wakeup_us:g} us")
    for name in PLOTS.values():
        print(f"wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
