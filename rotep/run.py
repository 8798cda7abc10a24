"""ngspice runs for the command benches: the signoff environment, a batch run and its printed values."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|unable to open|"
                   r"could not find|undefined (parameter|subcircuit|model)|unknown (subckt|model)", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")


class RunError(RuntimeError):
    pass


def signoff_env():
    """The corner and files that signoff hands a command bench."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    env = {name[8:].lower(): os.environ[name] for name in os.environ if name.startswith("SIGNOFF_")}
    for name in ("header", "netlist"):
        if not Path(env[name]).is_file():
            raise RunError(f"{name} file {env[name]} is missing")
    env["temp"], env["vdd"] = float(env["temp"]), float(env["vdd"])
    return env


def ngspice(deck, folder, name):
    """Run one deck in batch mode; any error line or a non-zero exit raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line) and "failed" not in line.lower()]
    if done.returncode != 0 or errors:
        raise RunError(f"ngspice {name} failed (exit {done.returncode}): {'; '.join(errors[:3]) or 'see log'}")
    return log


def values(log):
    """The last number printed under each name; a failed measure is absent."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    failed = re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", log) + re.findall(r"(?im)^(\w+)\s*=\s*failed", log)
    for name in failed:
        found.pop(name.lower(), None)
    return found


def need(found, names, what):
    missing = [name for name in names if name not in found or math.isnan(found[name])]
    if missing:
        raise RunError(f"{what}: no value for {', '.join(missing)}")
    return [found[name] for name in names]
