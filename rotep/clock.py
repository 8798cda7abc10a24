"""The controller's bench clock for XSPICE's d_source: a Gray-coded count of half ticks.

Rising edges fall half a tick after ENABLE_AT plus whole ticks, so EN rises half a tick ahead of
an edge and every nominal time in rotep.readout lies on an edge. The count starts low at time
zero and steps at every edge, so it is odd while the clock is high.
"""

import argparse
import sys
from pathlib import Path

from .readout import CLOCK, CLOCK_COVERS, ENABLE_AT
from .run import RunError

BITS = 4


def gray(count):
    count %= 1 << BITS
    return count ^ (count >> 1)


def edges(stop=CLOCK_COVERS):
    """(time, count) of every edge from the first rising one to stop."""
    if not stop > 0:
        raise RunError(f"clock file stop time {stop} is not positive")
    half = 0.5 / CLOCK
    offset = (ENABLE_AT + half) % (2 * half)
    found, count = [], 0
    while offset + count * half <= stop:
        found.append((offset + count * half, count + 1))
        count += 1
    return found


def lines(stop=CLOCK_COVERS):
    states = [(0.0, 0)] + edges(stop)
    return ["* half-tick count of the controller clock, Gray coded, most significant bit first (rotep.clock)",
            *(f"{time:.15e} " + " ".join(f"{(gray(count) >> bit) & 1}s" for bit in reversed(range(BITS)))
              for time, count in states)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", type=Path)
    args = parser.parse_args(argv)
    args.path.parent.mkdir(parents=True, exist_ok=True)
    args.path.write_text("\n".join(lines()) + "\n")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
