"""Input-referred noise of the ROTEP front end from two ngspice .noise runs.

Chopped devices count at f_drive and unchopped ones at f_drive/32768. Each
device's output noise is divided by the input-to-output gain at the same
frequency, and the figure is the root sum of squares of both groups. The
source resistor stays out of the figure and is listed on its own.
"""

import fnmatch
import math
import os
import re
import sys

F_DRIVE = 85e3
F_LOW = F_DRIVE / 32768

# The bias and the CMFB reach the integrator only through the pair, the sinks and the PMOS
# sources, all ahead of CH1 or CH2. The boosters' first stages (xbu, xbt, xbi, xbr, xbd, xbm)
# sit ahead of the choppers too; their second stages, Miller networks and load switches behind. Their noise is common mode on a nominal die, and under
# mismatch it turns differential in those chopped devices, so it counts at f_drive.
CHOPPED = (
    "xin", "xin.*", "xbias.*", "xcmfb.*",
    "xcore.xm1?", "xcore.xm2?", "xcore.xmt", "xcore.xswt", "xcore.xrtail*",
    "xcore.xms?", "xcore.xrs*", "xcore.xws?",
    "xcore.xmp?", "xcore.xrp*", "xcore.xwp?",
    "xcore.xbu*", "xcore.xbt*", "xcore.xbi*", "xcore.xbr*", "xcore.xbd*", "xcore.xbm*", "xcore.xi*", "xcore.xv*",
)
SOURCE = ("rs",)

# In the core, a device that touches a node behind CH1 or CH2 is not chopped. The extracted
# core has numbered devices, so it is sorted by these nets rather than by name. The boosters'
# second stages stay with their cascodes behind the choppers: their gates (eg, eh), Miller
# zeros (zn, zp) and load switches (wln, wlp) count with them. The middle segments of the zero
# resistors touch only numbered nets and count as chopped; in series with the Miller caps, they
# add no noise at the low frequency.
BEHIND_CHOPPERS = {"sa", "sb", "ta", "tb", "ga", "gb", "ha", "hb", "outp", "outn",
                   "ega", "egb", "eha", "ehb", "zna", "znb", "zpa", "zpb", "wlna", "wlnb", "wlpa", "wlpb"}


class NoiseError(Exception):
    pass


def read_raw(path):
    """Return {name: value} of the first point of an ASCII ngspice raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None

    names = []
    values = []
    section = None
    for line in lines:
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        if line.startswith("Binary:"):
            raise NoiseError(f"{path} is binary; write it with filetype=ascii")
        fields = line.split()
        if section == "variables" and len(fields) >= 2:
            names.append(fields[1])
        elif section == "values" and fields:
            try:
                values.append(float(fields[-1]))
            except ValueError:
                raise NoiseError(f"{path}: bad value line {line!r}") from None
            if len(values) == len(names):
                break

    if not names or len(values) != len(names):
        raise NoiseError(f"{path}: found {len(names)} variables and {len(values)} values")
    return dict(zip(names, values))


def device_of(element):
    """Map a flattened ngspice element name to the instance drawn in its block.

    A kit device that is itself a subcircuit (a resistor of fixed width) adds a level.
    """
    parts = element.split(".")
    if len(parts) == 1:
        return element
    return ".".join(parts[1:3] if len(parts) > 3 else parts[1:-1])


def device_noise(vectors):
    """Sum every element's total output noise (V/rtHz) into its device."""
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in vectors:
            raise NoiseError(f"missing {key}")

    sources = [name for name in vectors
               if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    source_set = set(sources)
    totals = {}
    for name in sources:
        parent_dot, _, _ = name.rpartition(".")
        parent_bar, _, _ = name.rpartition("_")
        if parent_dot in source_set or parent_bar in source_set:
            continue
        device = device_of(name[len("onoise") + 1:])
        totals[device] = totals.get(device, 0.0) + vectors[name] ** 2

    if not totals:
        raise NoiseError("no per-device noise; run .noise with a points-per-summary of 1")
    check = math.sqrt(sum(totals.values()))
    total = vectors["onoise_spectrum"]
    if total <= 0 or abs(check / total - 1) > 0.01:
        raise NoiseError(f"device sum {check:.4g} does not match onoise_spectrum {total:.4g}")
    return {device: math.sqrt(power) for device, power in totals.items()}


def core_nets(path):
    """{device: terminals} of the rotep_core subcircuit in a netlist, or None where it has none."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    body = re.search(r"^\.subckt\s+rotep_core\b.*?$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not body:
        return None
    devices = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "xXmM":
            continue
        model = next((k for k, field in enumerate(fields) if "sky130_fd_pr__" in field), None)
        if model is None or model < 3:
            raise NoiseError(f"{path}: cannot read the terminals of {line!r}")
        devices[fields[0].lower()] = [net.lower() for net in fields[1:min(model, 4)]]
    return devices


def classify(device, core=None):
    if device in SOURCE:
        return "source"
    if device.startswith("xcore."):
        name = device[len("xcore."):]
        if core is None:
            if re.fullmatch(r"x\d+", name):
                raise NoiseError(f"{device} is an extracted device; its class needs the netlist")
        else:
            if name not in core:
                raise NoiseError(f"{device} is not in the core's netlist")
            return "unchopped" if BEHIND_CHOPPERS & set(core[name]) else "chopped"
    if any(fnmatch.fnmatchcase(device, pattern) for pattern in CHOPPED):
        return "chopped"
    return "unchopped"


def gain(vectors):
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in vectors:
            raise NoiseError(f"missing {key}")
    inoise = vectors["inoise_spectrum"]
    if inoise <= 0:
        raise NoiseError("inoise_spectrum is not positive")
    return vectors["onoise_spectrum"] / inoise


def refer(high, low, core=None):
    """Input-referred noise of every device at both frequencies, and the figure.

    high and low are the raw vectors at f_drive and at f_drive/32768.
    Returns (rows, figure) with rows as (device, class, nv_high, nv_low) and
    the figure in nV/rtHz.
    """
    gain_high = gain(high)
    gain_low = gain(low)
    noise_high = device_noise(high)
    noise_low = device_noise(low)
    if set(noise_high) != set(noise_low):
        raise NoiseError("the two runs list different devices")

    rows = []
    power = 0.0
    for device in sorted(noise_high):
        kind = classify(device, core)
        nv_high = noise_high[device] / gain_high * 1e9
        nv_low = noise_low[device] / gain_low * 1e9
        rows.append((device, kind, nv_high, nv_low))
        if kind == "chopped":
            power += nv_high ** 2
        elif kind == "unchopped":
            power += nv_low ** 2
    return rows, math.sqrt(power)


def report(rows, figure, out=None):
    out = out or sys.stdout
    print(f"{'device':<16} {'class':<10} {'nV/rtHz at fdrive':>18} {'nV/rtHz at fdrive/32768':>24}", file=out)
    for device, kind, nv_high, nv_low in sorted(rows, key=lambda row: -max(row[2], row[3])):
        print(f"{device:<16} {kind:<10} {nv_high:>18.3f} {nv_low:>24.3f}", file=out)
    for kind, column in (("chopped", 2), ("unchopped", 3)):
        group = math.sqrt(sum(row[column] ** 2 for row in rows if row[1] == kind))
        print(f"group {kind}: {group:.3f} nV/rtHz", file=out)
    for row in rows:
        if row[1] == "source":
            print(f"source resistor {row[0]} (left out): {row[2]:.3f} nV/rtHz", file=out)
    print(f"input_noise_nv = {figure:.4f}", file=out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        high = read_raw(os.path.join(folder, "noise_fdrive.raw"))
        low = read_raw(os.path.join(folder, "noise_flow.raw"))
        cells = os.path.join(folder, "cells.spice")
        rows, figure = refer(high, low, core_nets(cells) if os.path.exists(cells) else None)
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(rows, figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
