"""Layout of rotep_core: the gm stage, CH1, CH2 and the four boosters, drawn with gdstk.

Devices stand in rows. Every terminal rises on metal 2 (metal 4 for a MIM top plate) into the
channel above its row, where each net has one metal-3 track; nets that reach more than one
channel, and every port, also get a metal-4 spine on the right.
"""

import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
PORT_TEXT = (71, 5)
PORTS = "VDDA VSSA INP INN OUTP OUTN C1 C1B C2 C2B PDX PDB VBP VBN VBNS VCMFB".split()

GRID = 0.005
CONTACT = 0.17
STRIP = 0.29          # diffusion between gates: licon with 0.06 to each gate
ITEM_GAP = 1.6        # keeps unrelated wells 1.27 apart
TRACK = 0.34
TRACK_PITCH = 0.84
SPINE_PITCH = 0.8
CHANNEL_MARGIN = 0.9


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Shapes:
    def __init__(self):
        self.boxes = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def moved(self, dx, dy):
        other = Shapes()
        other.boxes = [(layer, snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)) for layer, x0, y0, x1, y1 in self.boxes]
        return other


def column(start, stop, size, pitch):
    """Centres of cuts of one size along a span, spread evenly."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    used = (count - 1) * pitch
    first = (start + stop) / 2 - used / 2
    return [first + k * pitch for k in range(count)]


def via1_stack(shapes, x, y, mcon=False):
    """Metal 1, via 1 and a metal-2 pad, with an mcon below where it stands on bare li."""
    if mcon:
        shapes.square("mcon", x, y, CONTACT)
    shapes.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    shapes.square("via1", x, y, 0.15)
    shapes.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def contacted_strip(shapes, x, y0, y1, tap=False):
    """licons, li and mcons up a diffusion strip from y0 to y1, with metal 1 over them."""
    inset = 0.12 if tap else 0.06
    for y in column(y0 + inset, y1 - inset, CONTACT, 0.34):
        shapes.square("licon", x, y, CONTACT)
    shapes.box("li", x - CONTACT / 2, y0 + inset - 0.08 if y1 - y0 > 0.5 else y0, x + CONTACT / 2, y1 - inset + 0.08 if y1 - y0 > 0.5 else y1)
    cuts = column(y0 + inset, y1 - inset, CONTACT, 0.36)
    for y in cuts:
        shapes.square("mcon", x, y, CONTACT)
    shapes.box("met1", x - 0.115, cuts[0] - 0.145, x + 0.115, cuts[-1] + 0.145)


def poly_contact(shapes, x, y):
    """A licon on poly, its npc, and the stack up to a metal-2 pad."""
    shapes.square("licon", x, y, CONTACT)
    shapes.square("npc", x, y, CONTACT + 0.2)
    shapes.square("li", x, y, 0.33)
    via1_stack(shapes, x, y, mcon=True)


class Item:
    """A placed group of devices: its shapes, its width and height, and its pins (net, x, y, metal)."""

    def __init__(self, shapes, pins, width, bottom, top):
        self.shapes, self.pins, self.width, self.bottom, self.top = shapes, pins, width, bottom, top


def mos(kind, length, width, strips, gates, bulk, lvt=True):
    """One diffusion of fingers. gates[k] sits between strips[k] and strips[k + 1]; "~" is a dummy tied to its outer strip.

    The first gate net runs on a poly strap above the diffusion and the second on one below.
    """
    shapes, pins = Shapes(), []
    nets = [net for net in dict.fromkeys(gates) if net != "~"]
    if len(nets) > 2:
        raise ValueError(f"fingers {gates} need more than two gate straps")
    tall = max(width, 0.42)
    pitch = length + STRIP

    # tap on the left, then the top strap's contact, then the diffusion
    tap_x, gate_x = 0.205, 0.86
    left = 1.36
    right = left + len(gates) * pitch + STRIP
    shapes.box("tap", tap_x - 0.205, 0, tap_x + 0.205, tall)
    contacted_strip(shapes, tap_x, 0, tall, tap=True)
    tap_via = tall - 0.16 if tall > 0.6 else tall / 2
    via1_stack(shapes, tap_x, tap_via)
    pins.append((bulk, tap_x, tap_via, "met2"))
    shapes.box("diff", left, 0, right, width)
    implant, other = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    shapes.box(implant, left - 0.125, -0.125, right + 0.125, width + 0.125)
    shapes.box(other, tap_x - 0.33, -0.125, tap_x + 0.33, tall + 0.125)

    # source and drain strips
    for k, net in enumerate(strips):
        x = left + STRIP / 2 + k * pitch
        contacted_strip(shapes, x, 0, width)
        via = width - 0.16 if width > 0.6 else width / 2
        via1_stack(shapes, x, via)
        pins.append((net, x, via, "met2"))

    # gates, straps and dummies
    strap_low, strap_high = width + 0.85, -0.75
    finger_x = [left + STRIP + k * pitch + length / 2 for k in range(len(gates))]
    for k, net in enumerate(gates):
        x = finger_x[k]
        if net == "~":
            shapes.box("poly", x - length / 2, -0.13, x + length / 2, width + 0.57)
            pad = width + 0.4
            shapes.box("poly", x - max(length, 0.27) / 2, width + 0.25, x + max(length, 0.27) / 2, width + 0.57)
            shapes.square("licon", x, pad, CONTACT)
            shapes.square("npc", x, pad, CONTACT + 0.2)
            shapes.square("li", x, pad, 0.33)
            outer = left + STRIP / 2 + (k if k == 0 else k + 1) * pitch
            shapes.box("li", min(x, outer) - 0.165, pad - 0.165, max(x, outer) + 0.165, pad + 0.165)
            shapes.box("li", outer - 0.085, width - 0.2, outer + 0.085, pad)
        elif net == nets[0]:
            shapes.box("poly", x - length / 2, -0.13, x + length / 2, strap_low + 0.27)
        else:
            shapes.box("poly", x - length / 2, strap_high - 0.27, x + length / 2, width + 0.13)
    top_fingers = [x for x, net in zip(finger_x, gates) if net == nets[0]]
    shapes.box("poly", gate_x - 0.165, strap_low, max(top_fingers) + length / 2, strap_low + 0.27)
    poly_contact(shapes, gate_x, strap_low + 0.135)
    pins.append((nets[0], gate_x, strap_low + 0.135, "met2"))
    bottom = -0.13
    end = right + 0.2
    if len(nets) == 2:
        low_fingers = [x for x, net in zip(finger_x, gates) if net == nets[1]]
        bottom_x = right + 0.5
        shapes.box("poly", min(low_fingers) - length / 2, strap_high - 0.27, bottom_x + 0.165, strap_high)
        poly_contact(shapes, bottom_x, strap_high - 0.135)
        pins.append((nets[1], bottom_x, strap_high - 0.135, "met2"))
        bottom, end = strap_high - 0.5, bottom_x + 0.4

    if lvt:
        shapes.box("lvtn", left - 0.18, -0.18, right + 0.18, width + 0.18)
    if kind == "p":
        shapes.box("nwell", -0.18, min(bottom, -0.13) - 0.3, end + 0.18, strap_low + 0.6)
    return Item(shapes, pins, end + 0.2, min(bottom, -0.3) - 0.3, strap_low + 0.6)


def resistors(columns, joints=()):
    """High-resistance poly columns (width, length, top net, bottom net) side by side.

    joints join two heads ((column, "top" or "bottom"), ...) locally: adjacent ones on metal 1,
    others on metal 2 below. Every other head rises as a pin; a bottom head rises beside its column.
    """
    shapes, pins = Shapes(), []
    head = 2.08
    pitch = max(w for w, *_ in columns) + 1.5
    tallest = max(l for _, l, *_ in columns)
    joined = {end for joint in joints for end in joint}
    centres = []
    for k, (w, l, top_net, bottom_net) in enumerate(columns):
        x = 0.8 + k * pitch + w / 2
        centres.append(x)
        low = tallest - l
        shapes.box("poly", x - w / 2, low - head, x + w / 2, tallest + head)
        shapes.box("polyres", x - w / 2, low, x + w / 2, tallest)
        shapes.box("npc", x - w / 2 - 0.095, low - head - 0.095, x + w / 2 + 0.095, tallest + head + 0.095)
        slots = column(x - w / 2 + 0.08, x + w / 2 - 0.08, 0.19, 0.55)
        for end, edge, sign in (("top", tallest, 1), ("bottom", low, -1)):
            for sx in slots:
                shapes.box("licon", sx - 0.095, edge, sx + 0.095, edge + sign * 2.0)
            shapes.box("li", x - w / 2, edge - sign * 0.08, x + w / 2, edge + sign * head)
            cuts = column(min(edge, edge + sign * 2.0), max(edge, edge + sign * 2.0), CONTACT, 0.36)
            for y in cuts:
                shapes.square("mcon", x, y, CONTACT)
            shapes.box("met1", x - 0.115, cuts[0] - 0.145, x + 0.115, cuts[-1] + 0.145)
            net = top_net if end == "top" else bottom_net
            if (k, end) in joined:
                continue
            side = -0.35 * sign
            y = edge + sign * (head - 0.3)
            shapes.box("met1", min(x, x + side) - 0.13, y - 0.16, max(x, x + side) + 0.13, y + 0.16)
            via1_stack(shapes, x + side, y)
            pins.append((net, x + side, y, "met2"))
    bottom_of = {k: tallest - l - head for k, (_, l, *_) in enumerate(columns)}
    for (a, end), (b, _) in joints:
        y = tallest + 1.0 if end == "top" else bottom_of[a] + head - 1.0
        if abs(a - b) == 1:
            shapes.box("met1", centres[a], y - 0.3, centres[b], y + 0.3)
        else:
            low = min(bottom_of[a], bottom_of[b]) - 0.6
            for k in (a, b):
                via1_stack(shapes, centres[k], bottom_of[k] + head - 1.0)
                shapes.box("met2", centres[k] - 0.13, low, centres[k] + 0.13, bottom_of[k] + head - 1.0)
            shapes.box("met2", centres[a] - 0.13, low, centres[b] + 0.13, low + 0.3)
    lowest = min(bottom_of.values()) - 1.0
    widest = max(w for w, *_ in columns)
    shapes.box("rpm", 0.8 - 0.46, lowest + 0.8, centres[-1] + widest / 2 + 0.46, tallest + head + 0.2)
    shapes.box("psdm", 0.8 - 0.775, lowest + 0.225, centres[-1] + widest / 2 + 0.775, tallest + head + 0.775)
    return Item(shapes, pins, centres[-1] + 1.2 + max(w for w, *_ in columns) / 2, lowest, tallest + head + 0.6)


def mim(side, top_net, bottom_net):
    """A square MIM capacitor. The top plate rises on metal 4, the bottom plate's tab on metal 2."""
    shapes = Shapes()
    x0, y0 = 0.5, 0.5
    shapes.box("capm", x0, y0, x0 + side, y0 + side)
    shapes.box("met3", x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 2.1)
    for y in column(y0 + 0.4, y0 + side - 0.4, 0.2, 0.4):
        for x in column(x0 + 0.4, x0 + side - 0.4, 0.2, 0.4):
            shapes.square("via3", x, y, 0.2)
    shapes.box("met4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    riser_x = x0 + side - 1.0
    shapes.box("met4", riser_x - 0.2, y0 + side - 1.0, riser_x + 0.2, y0 + side + 2.2)
    tab_x, tab_y = x0 + 0.5, y0 + side + 1.6
    shapes.square("via2", tab_x, tab_y, 0.2)
    shapes.box("met2", tab_x - 0.14, tab_y - 0.185, tab_x + 0.14, tab_y + 0.185)
    pins = [(top_net, riser_x, y0 + side + 2.0, "met4"), (bottom_net, tab_x, tab_y, "met2")]
    return Item(shapes, pins, side + 1.0, 0, y0 + side + 2.3)


def core_rows():
    """Rows from the bottom up. Each row is a list of items; the matched groups are written out."""
    n, p = "n", "p"

    # folding sinks ABBA in four four-finger diffusions, dummies at the ends, with their switches and the NMOS cascodes
    sinks = [
        mos(n, 2, 66, ["rsa", "rsa", "fa", "rsa", "fa", "rsa"], ["~", "VBNS", "VBNS", "VBNS", "VBNS"], "VSSA", lvt=False),
        mos(n, 2, 66, ["rsb", "fb", "rsb", "fb", "rsb"], ["VBNS"] * 4, "VSSA", lvt=False),
        mos(n, 2, 66, ["rsb", "fb", "rsb", "fb", "rsb"], ["VBNS"] * 4, "VSSA", lvt=False),
        mos(n, 2, 66, ["rsa", "fa", "rsa", "fa", "rsa", "rsa"], ["VBNS", "VBNS", "VBNS", "VBNS", "~"], "VSSA", lvt=False),
        mos(n, 0.15, 44, ["wsa", "VSSA"], ["PDB"], "VSSA", lvt=False),
        mos(n, 0.15, 44, ["wsb", "VSSA"], ["PDB"], "VSSA", lvt=False),
        mos(n, 0.25, 65, ["sa", "OUTN", "sa"], ["ga", "ga"], "VSSA", lvt=False),
        mos(n, 0.25, 65, ["sb", "OUTP", "sb"], ["gb", "gb"], "VSSA", lvt=False),
    ]

    # input pair, 2 x 8 fingers: AABBBBAA over BBAAAABB, dummies at both ends
    def pair_row(first, second):
        order = [first, first, second, second, second, second, first, first]
        drains = {"INP": "fa", "INN": "fb"}
        strips = ["cs", "cs"]
        for k in range(0, 8, 2):
            strips += [drains[order[k]], "cs"]
        strips += ["cs"]
        return mos(p, 0.5, 60, strips, ["~", *order, "~"], "cs")

    upper_pair = [pair_row("INP", "INN"),
                  mos(p, 0.25, 60, ["nt", "VDDA"], ["PDX"], "VDDA", lvt=False),
                  mos(p, 2, 48, ["nt", "cs", "nt", "cs"], ["vbpt", "vbpt", "vbpt"], "VDDA")]
    lower_pair = [pair_row("INN", "INP"),
                  mos(p, 0.5, 60, ["ta", "OUTN", "ta", "OUTN", "ta"], ["ha"] * 4, "ta"),
                  mos(p, 0.5, 60, ["tb", "OUTP", "tb", "OUTP", "tb"], ["hb"] * 4, "tb")]

    # PMOS sources, CH2, CH1, the booster switches of both choppers, clamps
    switches = [
        mos(p, 0.15, 20, ["wpa", "VDDA"], ["PDX"], "VDDA", lvt=False),
        mos(p, 1, 60, ["pa", "rpa", "pa"], ["VCMFB", "VCMFB"], "VDDA"),
        mos(p, 1, 60, ["pb", "rpb", "pb"], ["VCMFB", "VCMFB"], "VDDA"),
        mos(p, 0.15, 20, ["VDDA", "wpb"], ["PDX"], "VDDA", lvt=False),
        mos(p, 0.35, 8, ["ta", "pa", "tb", "pb", "ta"], ["C2B", "C2", "C2B", "C2"], "VDDA"),
        mos(n, 0.15, 4, ["fa", "sa", "fb", "sb", "fa"], ["C1", "C1B", "C1", "C1B"], "VSSA", lvt=False),
        mos(n, 0.15, 1, ["ega", "ena", "egb", "enb", "ega"], ["C1", "C1B", "C1", "C1B"], "VSSA", lvt=False),
        mos(p, 0.35, 1, ["eha", "epa", "ehb", "epb", "eha"], ["C2B", "C2", "C2B", "C2"], "VDDA"),
        mos(n, 0.15, 0.42, ["fa", "VSSA", "fb"], ["PDX", "PDX"], "VSSA", lvt=False),
        mos(n, 0.15, 0.42, ["ga", "VSSA", "gb"], ["PDX", "PDX"], "VSSA", lvt=False),
        mos(n, 0.15, 0.42, ["ega", "VSSA", "egb"], ["PDX", "PDX"], "VSSA", lvt=False),
        mos(n, 0.15, 0.42, ["vrn", "VSSA", "cs"], ["PDX", "PDX"], "VSSA", lvt=False),
        mos(n, 0.15, 0.42, ["vrp", "VSSA"], ["PDX"], "VSSA", lvt=False),
        mos(p, 0.5, 0.42, ["pa", "VDDA", "pb"], ["PDB", "PDB"], "VDDA", lvt=False),
        mos(p, 0.5, 0.42, ["eha", "VDDA", "ehb"], ["PDB", "PDB"], "VDDA", lvt=False),
        mos(p, 0.5, 0.42, ["ha", "VDDA", "hb"], ["PDB", "PDB"], "VDDA", lvt=False),
    ]

    # references, fold bleed and the four boosters
    def nmos_booster(side, fold):
        return [
            mos(p, 0.15, 2, [f"un{side}", "VDDA"], ["PDX"], "VDDA", lvt=False),
            mos(p, 2, 18.0, [f"un{side}", f"tn{side}", f"un{side}"], ["VBP", "VBP"], "VDDA"),
            mos(p, 1, 18, [f"dn{side}", f"tn{side}", f"en{side}"], [fold, "vrn"], "VDDA"),
            mos(n, 6, 27, [f"dn{side}", "VSSA", f"en{side}"], [f"dn{side}", f"dn{side}"], "VSSA"),
            mos(n, 2, 24, [f"g{side}", "VSSA"], [f"eg{side}"], "VSSA"),
            mos(p, 2, 16, [f"g{side}", f"wln{side}"], ["VBP"], "VDDA"),
            mos(p, 0.15, 1, [f"wln{side}", "VDDA"], ["PDX"], "VDDA", lvt=False),
        ]

    def pmos_booster(side, source):
        return [
            mos(n, 0.15, 1, [f"up{side}", "VSSA"], ["PDB"], "VSSA", lvt=False),
            mos(n, 2, 2.5, [f"tp{side}", f"up{side}"], ["VBN"], "VSSA", lvt=False),
            mos(n, 1, 4, [f"dp{side}", f"tp{side}", f"ep{side}"], [source, "vrp"], "VSSA", lvt=False),
            mos(p, 2, 4, [f"dp{side}", "VDDA", f"ep{side}"], [f"dp{side}", f"dp{side}"], "VDDA"),
            mos(p, 2, 12, [f"h{side}", "VDDA"], [f"eh{side}"], "VDDA"),
            mos(n, 2, 5, [f"h{side}", f"wlp{side}"], ["VBN"], "VSSA", lvt=False),
            mos(n, 0.15, 1, [f"wlp{side}", "VSSA"], ["PDB"], "VSSA", lvt=False),
        ]

    references = [
        mos(n, 1, 2.7, ["VDDA", "vrn"], ["VBNS"], "VSSA"),
        mos(n, 2, 1, ["vrn", "vwn"], ["VBN"], "VSSA", lvt=False),
        mos(n, 0.15, 1, ["vwn", "VSSA"], ["PDB"], "VSSA", lvt=False),
        mos(p, 0.15, 1, ["vwp", "VDDA"], ["PDX"], "VDDA", lvt=False),
        mos(p, 2, 1, ["vrp", "vwp"], ["VBP"], "VDDA"),
        mos(p, 0.5, 5, ["VSSA", "vrp"], ["VBP"], "vrp"),
        mos(p, 0.15, 1, ["iwa", "VDDA"], ["PDX"], "VDDA", lvt=False),
        mos(p, 2, 0.53, ["fa", "iwa"], ["VBP"], "VDDA"),
        mos(p, 2, 0.53, ["iwb", "fb"], ["VBP"], "VDDA"),
        mos(p, 0.15, 1, ["VDDA", "iwb"], ["PDX"], "VDDA", lvt=False),
    ]

    # sink resistors ABBA with dummies, PMOS source resistors ABBA, the tail RC and the zero resistors
    sink_res = resistors([(4, 9.93, "VSSA", "VSSA"), (4, 9.93, "rsa", "x"), (4, 9.93, "rsb", "x"),
                          (4, 9.93, "wsb", "x"), (4, 9.93, "wsa", "x"), (4, 9.93, "VSSA", "VSSA")],
                         joints=[((1, "bottom"), (4, "bottom")), ((2, "bottom"), (3, "bottom"))])
    source_res = resistors([(2, 9.04, "wpa", "x"), (2, 9.04, "wpb", "x"), (2, 9.04, "rpb", "x"), (2, 9.04, "rpa", "x")],
                           joints=[((0, "bottom"), (3, "bottom")), ((1, "bottom"), (2, "bottom"))])
    tail_res = resistors([(0.35, 19.655, "VBP" if k == 0 else "vbpt" if k == 7 else "x", "x") for k in range(8)],
                         joints=[((k, "bottom" if k % 2 == 0 else "top"), (k + 1, "bottom" if k % 2 == 0 else "top")) for k in range(7)])
    zero_res = [resistors([(0.35, 11.58, "zna", "x"), (0.35, 11.58, "ega", "x")], joints=[((0, "bottom"), (1, "bottom"))]),
                resistors([(0.35, 11.58, "znb", "x"), (0.35, 11.58, "egb", "x")], joints=[((0, "bottom"), (1, "bottom"))])]
    zero_res += [resistors([(0.35, 14.275, first if k == 0 else last if k == 3 else "x", "x") for k in range(4)],
                           joints=[((0, "bottom"), (1, "bottom")), ((1, "top"), (2, "top")), ((2, "bottom"), (3, "bottom"))])
                 for first, last in (("zpa", "eha"), ("zpb", "ehb"))]

    tail_cap, *booster_caps = [mim(31.6, "vbpt", "VDDA"), mim(21, "ga", "zna"), mim(21, "gb", "znb"),
                               mim(17, "ha", "zpa"), mim(17, "hb", "zpb")]
    return [
        sinks + [sink_res, source_res],
        lower_pair + [tail_res, *zero_res],
        upper_pair + [tail_cap, booster_caps[0]],
        switches,
        nmos_booster("a", "fa") + nmos_booster("b", "fb"),
        references + booster_caps[1:3],
        pmos_booster("a", "pa") + pmos_booster("b", "pb") + booster_caps[3:],
    ]


def side(net):
    if net in ("INP", "OUTN") or net.islower() and net.endswith("a"):
        return "a"
    if net in ("INN", "OUTP") or net.islower() and net.endswith("b"):
        return "b"
    return ""


def track_order(nets):
    """Side a's nets, the common ones between two ground shields, then side b's mirrored.

    Each net of side a then sees the same neighbours as its twin on side b, and the two sides
    never lie next to each other.
    """
    twin = {"INP": "INN", "OUTN": "OUTP"}
    base = lambda net: twin.get(net, net[:-1])
    own = sorted((net for net in nets if side(net) == "a"), key=base)
    other = sorted((net for net in nets if side(net) == "b"), key=lambda net: {v: k for k, v in twin.items()}.get(net, net[:-1]), reverse=True)
    common = sorted(net for net in nets if not side(net))
    if own and other:
        common = ["VSSA", *[net for net in common if net != "VSSA"], "VSSA "]
    return own + common + other


def draw(rows):
    """Place the rows, route each channel and the spines, and return the shapes and labels."""
    shapes, labels = Shapes(), []
    channels = []
    y = 0.0
    right = 0.0
    for row in rows:
        x = 0.0
        base = y - min(item.bottom for item in row)
        row_top = base + max(item.top for item in row)
        placed = []
        for item in row:
            shapes.boxes += item.shapes.moved(x, base).boxes
            placed += [(net, snap(px + x), snap(py + base), metal) for net, px, py, metal in item.pins]
            x += item.width + ITEM_GAP
        right = max(right, x)
        nets = track_order({net for net, *_ in placed})
        channel_bottom = row_top + CHANNEL_MARGIN
        tracks = {net: channel_bottom + k * TRACK_PITCH + TRACK / 2 for k, net in enumerate(nets)}
        channels.append((placed, tracks))
        y = channel_bottom + len(nets) * TRACK_PITCH + CHANNEL_MARGIN

    # which nets need a spine
    seen = {}
    for number, (placed, tracks) in enumerate(channels):
        for track in tracks:
            seen.setdefault(track.strip(), []).append(number)
    spined = [net for net in sorted(seen) if len(seen[net]) > 1 or net in PORTS]
    spine_x = {net: right + 2.0 + k * SPINE_PITCH for k, net in enumerate(spined)}

    for placed, tracks in channels:
        for net, x, y0, metal in placed:
            ty = tracks[net]
            if metal == "met2":
                shapes.box("met2", x - 0.07, y0, x + 0.07, ty)
                shapes.square("via2", x, ty, 0.2)
                shapes.box("met2", x - 0.14, ty - 0.185, x + 0.14, ty + 0.185)
            else:
                shapes.box("met4", x - 0.2, y0, x + 0.2, ty + 0.165)
                shapes.square("via3", x, ty, 0.2)
        for track, ty in tracks.items():
            net = track.strip()
            xs = [x for name, x, *_ in placed if name == track] or [min(x for _, x, *_ in placed)]
            if net in spine_x:
                xs.append(spine_x[net])
                shapes.square("via3", spine_x[net], ty, 0.2)
            shapes.box("met3", min(xs) - 0.25, ty - TRACK / 2, max(xs) + 0.25, ty + TRACK / 2)

    for net, x in spine_x.items():
        levels = [y for k in seen[net] for track, y in channels[k][1].items() if track.strip() == net]
        top = max(levels) + (1.0 if net in PORTS else 0.165)
        shapes.box("met4", x - 0.165, min(levels) - 0.165, x + 0.165, top)
        if net in PORTS:
            labels.append((net, x, top - 0.3))
    return shapes, labels


COLOURS = {"nwell": "#d8d8a0", "diff": "#60b060", "tap": "#309030", "poly": "#d04040", "li": "#9060c0",
           "met1": "#4060d0", "met2": "#40a0d0", "met3": "#c08040", "met4": "#808080", "capm": "#e0a0e0", "rpm": "#f0c0c0"}


def plot(shapes, path):
    """A small picture of the drawn layers, for the documents."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    figure, axes = plt.subplots(figsize=(4.6, 6.5), dpi=110)
    for layer, colour in COLOURS.items():
        boxes = [[(x0, y0), (x1, y0), (x1, y1), (x0, y1)] for name, x0, y0, x1, y1 in shapes.boxes if name == layer]
        axes.add_collection(PolyCollection(boxes, facecolors=colour, edgecolors="none", alpha=0.55, label=layer))
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("rotep_core")
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "generated by layout/rotep_core.py (make layout)"})
    plt.close(figure)


def write(path, picture=None):
    shapes, labels = draw(core_rows())
    if picture:
        plot(shapes, picture)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("rotep_core")
    for layer, x0, y0, x1, y1 in shapes.boxes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for net, x, y in labels:
        cell.add(gdstk.Label(net, (x, y), layer=PORT_TEXT[0], texttype=PORT_TEXT[1]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return cell


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rotep_core.gds", sys.argv[2] if len(sys.argv) > 2 else None)
