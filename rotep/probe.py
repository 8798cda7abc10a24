"""Insert loop-breaking probes at MOSFET gates of a cell for a loop-gain run.

Reads the deck that signoff wrote and the cells it includes, renames the gate
of the one device whose gate sits on each named net to NET_probe, adds
vprobe_NET (NET to NET_probe) and iprobe_NET (into NET) inside the cell, and
writes a deck with the same header and circuit that includes the probed copy.
The probe sources start at zero AC magnitude.
"""

import os
import sys

CELLS_INCLUDE = ".include cells.spice"


class ProbeError(Exception):
    pass


def logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def split_deck(deck_text):
    lines = deck_text.splitlines()
    try:
        index = next(i for i, line in enumerate(lines)
                     if line.strip().lower() == CELLS_INCLUDE)
    except StopIteration:
        raise ProbeError(f"the deck has no '{CELLS_INCLUDE}' line") from None
    header = lines[:index]
    body = []
    for line in lines[index + 1:]:
        if line.strip().lower().startswith((".control", ".end")):
            break
        body.append(line)
    return header, body


def gate_of(tokens):
    """Gate node of a MOSFET line (M element or a kit fet subcircuit), else None."""
    name = tokens[0].lower()
    if name.startswith("m") and len(tokens) >= 5:
        return tokens[2]
    if name.startswith("x") and len(tokens) >= 6 and "fet" in tokens[5].lower():
        return tokens[2]
    return None


def probe_cell(cells_text, cell, nets):
    lines = logical_lines(cells_text)
    start = end = None
    for i, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            start = i
        elif start is not None and tokens[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise ProbeError(f"cell {cell} not found")

    for net in nets:
        matches = []
        for i in range(start + 1, end):
            tokens = lines[i].split()
            if tokens and gate_of(tokens) is not None and gate_of(tokens).lower() == net.lower():
                matches.append(i)
        if len(matches) != 1:
            raise ProbeError(f"{len(matches)} gates on net {net} in {cell}, expected exactly one")
        tokens = lines[matches[0]].split()
        tokens[2] = f"{net}_probe"
        lines[matches[0]] = " ".join(tokens)

    added = []
    for net in nets:
        added.append(f"vprobe_{net} {net} {net}_probe dc 0 ac 0")
        added.append(f"iprobe_{net} 0 {net} dc 0 ac 0")
    lines[end:end] = added
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4:
        print("usage: python3 -m rotep.probe RUN_DECK OUT_DECK CELL NET [NET ...]", file=sys.stderr)
        return 2
    deck_path, out_path, cell, nets = argv[0], argv[1], argv[2], argv[3:]
    folder = os.path.dirname(os.path.abspath(deck_path))
    try:
        try:
            with open(deck_path) as handle:
                deck_text = handle.read()
            with open(os.path.join(folder, "cells.spice")) as handle:
                cells_text = handle.read()
        except OSError as error:
            raise ProbeError(str(error)) from None
        header, body = split_deck(deck_text)
        probed = probe_cell(cells_text, cell, nets)
    except ProbeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    probed_name = os.path.splitext(os.path.basename(out_path))[0] + "_cells.spice"
    with open(os.path.join(os.path.dirname(os.path.abspath(out_path)), probed_name), "w") as handle:
        handle.write(probed)
    with open(out_path, "w") as handle:
        handle.write("\n".join(header + [f".include {probed_name}"] + body + [".end"]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
