"""Command bench cmrange: the integrator common mode after wake-up, the current that each PMOS
source of the core carries there, and the span of that current that the CMFB can set, all on
one die.

The readout wakes from power-down with the thermopile at rest and runs a few windows after the
controller's first reset. Both outputs are then pulled through bench resistors well below and
then well above 0.47 VDDA, which drives the CMFB to either end of its range. Mismatch draws
follow device order in a deck, so the three readings must come from this one deck.
"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from . import readout, sweep
from .run import RunError, need, ngspice, signoff_env, values

REFERENCE_SHARE = 0.47
FREE_WINDOWS = 3

# 0.4 V either side of the reference steers the CMFB's amplifier fully at tt and ss_cold; beyond
# about 0.55 V above it the PMOS sources start to leave saturation at ss_cold.
FORCE_OFFSET = 0.4
FORCE_OHMS = 10e3
SETTLE = 2e-6
RAMP = 0.5e-6
DISTANCE_LIMIT_MV = 50.0
SIGMA_REQUIRED = 4.5
SOURCES = ("a", "b")
PROBE = "@m.xdut.xcore.xmp{side}.msky130_fd_pr__pfet_01v8_lvt[id]"


def windows():
    """(start, stop) of the three averages: free common mode, forced low, forced high."""
    free_end = readout.FIRST_WINDOW + FREE_WINDOWS * readout.PERIOD
    low = (free_end + SETTLE, free_end + SETTLE + readout.PERIOD)
    high = (low[1] + SETTLE, low[1] + SETTLE + readout.PERIOD)
    return {"free": (free_end - readout.PERIOD, free_end), "low": low, "high": high}


def deck(env):
    for built in (readout.COSIM, readout.CLOCK_FILE):
        if not built.is_file():
            raise RunError(f"{built} is missing: run 'make cosim' first")
    harness = (readout.ROOT / "benches" / "harness.spice").read_text().replace("$ROOT", str(readout.ROOT))
    spans = windows()
    free_end, low_end, stop = spans["free"][1], spans["low"][1], spans["high"][1]
    reference = REFERENCE_SHARE * env["vdd"]
    low, high = reference - FORCE_OFFSET, reference + FORCE_OFFSET

    def us(seconds):
        return f"{seconds * 1e6:.4f}u"

    lines = [f"* rotep common-mode range at {env['corner']}",
             f".include {env['header']}", f".include {env['netlist']}",
             f".include {readout.ROOT}/spice/rotep_analog.spice",
             f".include {readout.ROOT}/benches/controller_ports.spice", "",
             harness, f".param en_at={readout.ENABLE_AT} test=0 code=18 long=0", "",
             "* thermopile at rest",
             "rthermopile etfp etfn 15k", "",
             "* common-mode force, both outputs through their own resistor",
             ".model benchswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)",
             f"vforcing forcing 0 pwl(0 0 {us(free_end)} 0 {us(free_end + 1e-9)} 1)",
             f"vforce force 0 pwl(0 {low:.4f} {us(low_end)} {low:.4f} {us(low_end + RAMP)} {high:.4f})",
             "sforcep xdut.outp forcep forcing 0 benchswitch",
             f"rforcep forcep force {FORCE_OHMS:g}",
             "sforcen xdut.outn forcen forcing 0 benchswitch",
             f"rforcen forcen force {FORCE_OHMS:g}", "",
             ".control",
             "save xdut.outp xdut.outn vdda " + " ".join(PROBE.format(side=side) for side in SOURCES),
             # two clock periods as TMAX, because ngspice caps the step at TSTEP without one
             f"tran 10n {us(stop)} 0 {2e9 / readout.CLOCK:.0f}n",
             "let cm = (v(xdut.outp) + v(xdut.outn)) / 2",
             *(f"let id_{side} = {PROBE.format(side=side)}" for side in SOURCES)]
    for name, (start, end) in spans.items():
        lines.append(f"meas tran cm_{name} avg cm from={us(start)} to={us(end)}")
        lines += [f"meas tran id_{side}_{name} avg id_{side} from={us(start)} to={us(end)}" for side in SOURCES]
    lines += [f"meas tran vdda_free avg v(vdda) from={us(spans['free'][0])} to={us(free_end)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def figures(found):
    """Common mode, needed current, span and margins of one die, in V and uA."""
    names = ["cm_free", "cm_low", "cm_high", "vdda_free"] + [f"id_{side}_{end}" for side in SOURCES for end in ("free", "low", "high")]
    need(found, names, "common-mode range")
    reference = REFERENCE_SHARE * found["vdda_free"]
    if not (found["cm_low"] < reference - FORCE_OFFSET / 2 and found["cm_high"] > reference + FORCE_OFFSET / 2):
        raise RunError(f"the force did not take: common mode {found['cm_low']:.3f} and {found['cm_high']:.3f} V "
                       f"against {reference:.3f} V")
    result = {"common_mode_v": found["cm_free"], "common_mode_distance_mv": (found["cm_free"] - reference) * 1e3,
              "forced_low_v": found["cm_low"], "forced_high_v": found["cm_high"]}
    for side in SOURCES:
        currents = [found[f"id_{side}_{end}"] for end in ("free", "low", "high")]
        if not (all(current < 0 for current in currents) or all(current > 0 for current in currents)):
            raise RunError(f"the PMOS source currents of xmp{side} change sign: {currents}")
        needed, most, least = (abs(current) * 1e6 for current in currents)
        if most < least:
            raise RunError(f"xmp{side} carries less with the outputs low ({most:.3f} uA) than high ({least:.3f} uA)")
        result.update({f"needed_{side}_ua": needed, f"span_low_{side}_ua": least, f"span_high_{side}_ua": most})
    result["margin_low_ua"] = min(result[f"needed_{side}_ua"] - result[f"span_low_{side}_ua"] for side in SOURCES)
    result["margin_high_ua"] = min(result[f"span_high_{side}_ua"] - result[f"needed_{side}_ua"] for side in SOURCES)
    return result


def corner_of(run):
    found = re.match(r"(.+?)_(?:sample|seed)_?\d+$", run)
    return found[1] if found else run


def ratio(margin, sigma):
    return margin / sigma if sigma > 0 else math.copysign(math.inf, margin)


def summarise(folder):
    """Per corner: the needed current, the span's ends and the common modes over every die and source.

    Each end is also judged on each die: the needed current less the least that the CMFB can set
    there (low), and the most less the needed current (high). The distance in sigma of an end is
    that margin's mean over its own sigma, because the span moves with the needed current.
    """
    corners = {}
    for run, log in sweep.run_logs(folder, "cmrange").items():
        corners.setdefault(corner_of(run), {})[run] = log
    report = {}
    for corner, runs in sorted(corners.items()):
        pooled = {"needed": [], "low": [], "high": [], "margin_low": [], "margin_high": [], "common_mode": [], "distance": []}
        for run, log in runs.items():
            for side in SOURCES:
                needed = sweep.figure(log, f"needed_{side}_ua", run)
                low = sweep.figure(log, f"span_low_{side}_ua", run)
                high = sweep.figure(log, f"span_high_{side}_ua", run)
                pooled["needed"].append(needed)
                pooled["low"].append(low)
                pooled["high"].append(high)
                pooled["margin_low"].append(needed - low)
                pooled["margin_high"].append(high - needed)
            pooled["common_mode"].append(sweep.figure(log, "common_mode_v", run))
            pooled["distance"].append(sweep.figure(log, "common_mode_distance_mv", run))
        found = {name: sweep.summary(values) for name, values in pooled.items()}
        found["dies"] = len(runs)
        found["outside"] = sum(abs(distance) > DISTANCE_LIMIT_MV for distance in pooled["distance"])
        needed, needed_sigma = found["needed"][1:3]
        found["sigma_needed"] = (ratio(needed - found["low"][1], needed_sigma), ratio(found["high"][1] - needed, needed_sigma))
        found["sigma_margin"] = tuple(ratio(found[end][1], found[end][2]) for end in ("margin_low", "margin_high"))
        report[corner] = found
    return report


def print_summary(report):
    for corner, found in report.items():
        count, needed, needed_sigma, needed_least, needed_greatest = found["needed"]
        print(f"{corner}, {found['dies']} dies:")
        print(f"  needed PMOS source current {needed:.3f} uA, sigma {needed_sigma:.3f} uA, "
              f"{needed_least:.3f} to {needed_greatest:.3f} uA over {count} sources")
        print(f"  span that the CMFB can set {found['low'][1]:.3f} to {found['high'][1]:.3f} uA, "
              f"sigma {found['low'][2]:.3f} and {found['high'][2]:.3f} uA")
        print("  needed current inside the low and high ends, in sigma of the needed current: "
              "{:.2f} and {:.2f}".format(*found["sigma_needed"]))
        print("  needed current inside the low and high ends, in sigma of each die's margin: "
              "{:.2f} and {:.2f} ({} required at each)".format(*found["sigma_margin"], SIGMA_REQUIRED))
        _, mean, sigma, least, greatest = found["common_mode"]
        print(f"  common mode {mean:.4f} V, sigma {sigma * 1e3:.1f} mV, {least:.4f} to {greatest:.4f} V")
        _, mean, sigma, least, greatest = found["distance"]
        print(f"  common mode less 0.47 VDDA {mean:+.1f} mV, sigma {sigma:.1f} mV, {least:+.1f} to {greatest:+.1f} mV")
        print(f"  dies more than {DISTANCE_LIMIT_MV:.0f} mV from 0.47 VDDA: {found['outside']} of {found['dies']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--summary", metavar="FOLDER", help="the --out folder of a signoff sim sweep of this bench")
    args = parser.parse_args(argv)
    if args.summary:
        try:
            print_summary(summarise(args.summary))
        except sweep.SweepError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    started = time.process_time()
    try:
        env = signoff_env()
        found = values(ngspice(deck(env), Path(env["dir"]), "cmrange"))
        result = figures(found)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    usage = os.times()
    print(f"cpu_s = {time.process_time() - started + usage.children_user + usage.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
