"""The core's extraction as the readout simulates it.

Magic writes every finger as a device and about 1,300 capacitors, which made a conversion 40%
slower than the schematic. Fingers that share their nets, width, length and model become one
device of m copies, named as the schematic's device on the same nets so that benches can probe it
(ngspice reports its current and gm as the total of the copies), and a coupling
under COUPLING_MIN becomes the same capacitance to VSSA at both of its nets. The output is
written only when every net keeps its junction area, perimeter and total capacitance.
"""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

COUPLING_MIN = 1e-15
GROUND = "VSSA"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("ad", "as", "pd", "ps")
SUMMED = ("w", *JUNCTION)
COPIES = {"m", "mult"}
ROUNDING = 1e-6
FLIPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ReduceError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ReduceError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def body(text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise ReduceError(f"no subcircuit {cell}")
    return found


def transistor(fields, line):
    """(kind key, sizes) of a kit transistor's line, or None for any other element."""
    model = next((k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__") and "fet" in field), None)
    if model is None:
        return None
    if model != 5:
        raise ReduceError(f"a transistor without four terminals: {line!r}")
    drain, gate, source, bulk = fields[1:5]
    sizes = dict(field.split("=", 1) for field in fields[6:])
    if "l" not in sizes:
        raise ReduceError(f"a transistor without its length: {line!r}")
    return (fields[5], frozenset((drain, source)), gate, bulk, number(sizes["l"])), sizes


def schematic_names(text, cell="rotep_core"):
    names = {}
    for line in body(text, cell)[1].splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xXmM" and (found := transistor(fields, line)):
            names.setdefault(found[0], fields[0])
    return names


def capacitor(fields, line):
    if len(fields) != 4:
        raise ReduceError(f"cannot read {line!r}")
    return fields[1], fields[2], number(fields[3])


def elements(text, cell):
    for line in body(text, cell)[1].splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise ReduceError(f"a continued line: {line!r}")
        yield line, fields


def reduce(text, names=None, cell="rotep_core"):
    found = body(text, cell)
    names = names or {}
    transistors, capacitors, others = {}, defaultdict(float), []
    for line, fields in elements(text, cell):
        if fields[0][0] in "Cc":
            a, b, farads = capacitor(fields, line)
            if farads < COUPLING_MIN and GROUND not in (a, b):
                capacitors[GROUND, a] += farads
                capacitors[GROUND, b] += farads
            else:
                capacitors[tuple(sorted((a, b)))] += farads
            continue
        found_transistor = transistor(fields, line)
        if found_transistor is None:
            others.append(line)
            continue
        key, sizes = found_transistor
        if not all(size in sizes for size in SUMMED):
            raise ReduceError(f"a transistor without its sizes: {line!r}")
        if COPIES & set(sizes):
            raise ReduceError(f"a transistor that is already copied: {line!r}")
        sizes = {name: number(value) if name in JUNCTION else value for name, value in sizes.items()}

        # The models take a perimeter under the width as none at all, so such a finger (a dummy
        # whose shared diffusion Magic gave to its neighbour) is kept apart to keep that clamp.
        width = number(sizes["w"])
        group = (key, width, min(sizes["pd"], sizes["ps"]) < width)
        if group not in transistors:
            transistors[group] = [key, fields[:6], sizes, 1]
            continue

        # a finger drawn the other way round has its drain on the kept device's source
        kept = transistors[group]
        flipped = fields[1] != kept[1][1]
        for size in JUNCTION:
            kept[2][FLIPPED.get(size, size) if flipped else size] += sizes[size]
        kept[3] += 1

    # Every finger stays its drawn width and the merged device is m copies of it, because the
    # kit's models depend on width: one 480 um device had 4% more drain capacitance than eight
    # 60 um fingers. mult scales the copies' one mismatch draw to that of m fingers.
    lines, named = [], set()
    for key, head, sizes, copies in transistors.values():
        if key in names and key not in named:
            head = [names[key], *head[1:]]
            named.add(key)
        written = {name: f"{size / copies:.9g}" if name in JUNCTION else size for name, size in sizes.items()}
        if copies > 1:
            written.update(m=str(copies), mult=str(copies))
        lines.append(" ".join(head + [f"{name}={value}" for name, value in written.items()]))
    lines += others
    lines += [f"Cw{n} {a} {b} {farads:.9g}" for n, ((a, b), farads) in enumerate(sorted(capacitors.items())) if a != b]
    reduced = text[:found.start(1)] + "\n".join(lines) + "\n" + text[found.end(1):]
    check(text, reduced, cell)
    return reduced


def net_figures(text, cell="rotep_core"):
    """Every net's junction area and perimeter and its total capacitance, ground's left out."""
    nets = set()
    figures = {"area": defaultdict(float), "perimeter": defaultdict(float), "capacitance": defaultdict(float)}
    for line, fields in elements(text, cell):
        if fields[0][0] in "Cc":
            a, b, farads = capacitor(fields, line)
            nets.update((a, b))
            if a != b:
                for net in (a, b):
                    if net != GROUND:
                        figures["capacitance"][net] += farads
            continue
        found_transistor = transistor(fields, line)
        if found_transistor is None:
            ends = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
            nets.update(fields[1:ends - 1])
            continue
        sizes = found_transistor[1]
        drain, source = fields[1], fields[3]
        nets.update(fields[1:5])
        try:
            copies = number(sizes.get("m", "1"))
            figures["area"][drain] += number(sizes["ad"]) * copies
            figures["area"][source] += number(sizes["as"]) * copies
            figures["perimeter"][drain] += number(sizes["pd"]) * copies
            figures["perimeter"][source] += number(sizes["ps"]) * copies
        except KeyError as missing:
            raise ReduceError(f"a transistor without {missing}: {line!r}") from None
    return nets, figures


def check(source, reduced, cell="rotep_core"):
    """Refuses a reduction that lost or moved a net, junction area or capacitance."""
    nets, figures = net_figures(source, cell)
    nets_reduced, figures_reduced = net_figures(reduced, cell)
    differences = [f"net {net} lost" for net in sorted(nets - nets_reduced)]
    differences += [f"net {net} added" for net in sorted(nets_reduced - nets)]
    for name, per_net in figures.items():
        for net in sorted(set(per_net) | set(figures_reduced[name])):
            before, after = per_net.get(net, 0.0), figures_reduced[name].get(net, 0.0)
            if not math.isclose(before, after, rel_tol=ROUNDING):
                differences.append(f"{name} of {net}: {before:.6g} in Magic's netlist, {after:.6g} reduced")
    if differences:
        raise ReduceError("the reduction differs from Magic's netlist: " + "; ".join(differences))


def main(argv):
    if len(argv) != 3:
        print("usage: reduce.py MAGIC_NETLIST SCHEMATIC OUTPUT", file=sys.stderr)
        return 2
    source, schematic, target = map(Path, argv)
    try:
        reduced = reduce(source.read_text(), schematic_names(schematic.read_text()))
    except (OSError, ReduceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* generated by layout/reduce.py from {source}\n{reduced}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
