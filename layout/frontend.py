import math
import os
import sys

import klayout.db as db

# DEVICES
# group: (count, kind, drain, gate, source, w, l, fingers)
# w and l are those of one schematic instance; fingers splits that instance.
DEVICES = {
    # bias
    "xnin":     (1, "n", "ibias", "ibias", "vss", 10, 4, 5),
    "xnpref":   (1, "n", "pbias", "ibias", "vss", 10, 4, 5),
    "xpref":    (5, "p", "pref", "pbias", "vdd", 4, 4, 1),
    "xprefc":   (5, "p", "pbias", "pcas", "pref", 1, 0.15, 1),
    "xpn":      (5, "p", "pn", "pbias", "vdd", 4, 4, 1),
    "xpnc":     (5, "p", "nbias", "pcas", "pn", 1, 0.15, 1),
    "xnrefc":   (1, "n", "nbias", "ncas", "nref", 10, 0.5, 1),
    "xnref":    (5, "n", "nref", "nbias", "vss", 2, 4, 1),
    "xpncas":   (1, "p", "pq", "pbias", "vdd", 4, 4, 1),
    "xpncasc":  (1, "p", "ncas", "pcas", "pq", 1, 0.15, 1),
    "xncas":    (1, "n", "ncas", "ncas", "vss", 0.5, 4, 1),
    "xnpcas":   (1, "n", "pcas", "ibias", "vss", 2, 4, 1),
    "xpcas":    (1, "p", "pcas", "pcas", "vdd", 3, 4, 1),
    "xrepn":    (1, "n", "vm", "vm", "vss", 0.84, 0.3, 1),
    "xrepp":    (1, "p", "vm", "vm", "vdd", 3, 0.15, 1),
    "xclhr":    (4, "p", "vclh", "vclh", "vm", 4, 0.15, 2),
    "xclhs":    (1, "n", "vclh", "nweak", "vss", 20, 1, 2),
    "xcllr":    (4, "nlvt", "vcll", "vcll", "vm", 2, 0.15, 1),
    "xclls":    (1, "p", "vcll", "pweak", "vdd", 20, 1, 2),
    "xnweaku":  (1, "p", "nweak", "pbias", "vdd", 4, 4, 1),
    "xnweakd":  (1, "n", "nweak", "nweak", "vss", 20, 1, 2),
    "xpweaku":  (1, "n", "pweak", "nbias", "vss", 2, 4, 1),
    "xpweakd":  (1, "p", "pweak", "pweak", "vdd", 20, 1, 2),
    # common-gate input
    "xm1":      (1, "nlvt", "x", "g", "in", 22, 0.25, 4),
    "xsink":    (25, "n", "sinkmid", "nbias", "vss", 2, 4, 1),
    "xsinkc":   (5, "n", "in", "ncas", "sinkmid", 10, 0.5, 1),
    "xload":    (23, "p", "loadmid", "pbias", "vdd", 4, 4, 1),
    "xload25":  (1, "p", "switchmid", "pbias", "vdd", 4, 4, 1),
    "xloadc":   (23, "p", "x", "pcas", "loadmid", 1, 0.15, 1),
    "xloadc25": (1, "p", "x", "pcas", "switchleg", 1, 0.15, 1),
    "xswitch":  (1, "p", "switchleg", "fire", "switchmid", 1, 0.15, 1),
    "xclh":     (1, "p", "vss", "vclh", "x", 4, 0.15, 2),
    "xcll":     (1, "nlvt", "vdd", "vcll", "x", 2, 0.15, 1),
    "xclq":     (1, "p", "clqn", "vclh", "vm", 8, 0.15, 4),
    "xclqn1":   (1, "nlvt", "clqn", "clqn", "vss", 2, 2, 1),
    "xclqn2":   (1, "nlvt", "clqp", "clqn", "vss", 2, 2, 1),
    "xclqp1":   (1, "p", "clqp", "clqp", "vdd", 2, 4, 1),
    "xclqp2":   (1, "p", "x", "clqp", "vdd", 2, 4, 1),
    # feedback amplifier
    "xtbu":     (5, "p", "tbn", "pbias", "vdd", 4, 4, 1),
    "xtbn":     (1, "n", "tbn", "tbn", "vss", 2, 1, 1),
    "xtbm":     (1, "n", "ptail", "tbn", "vss", 2, 1, 1),
    "xtbd":     (1, "p", "ptail", "ptail", "vdd", 10, 0.5, 1),
    "xtail":    (20, "p", "tail", "ptail", "vdd", 10, 0.5, 1),
    "xpa":      (1, "p", "g", "in", "tail", 56, 0.25, 8),
    "xpb":      (1, "p", "mirror", "vref", "tail", 56, 0.25, 8),
    "xnd":      (1, "n", "mirror", "mirror", "vss", 6, 0.3, 10),
    "xnm":      (1, "n", "g", "mirror", "vss", 5.4, 0.3, 9),
    "xno":      (1, "n", "g", "g", "vss", 0.9, 0.6, 1),
    # gain stage
    "xn1":      (1, "n", "y", "x", "vss", 1.68, 0.3, 2),
    "xp1":      (1, "p", "y", "x", "vdd", 6, 0.15, 2),
    "xn2":      (1, "n", "z", "y", "vss", 0.84, 0.3, 1),
    "xp2":      (1, "p", "z", "y", "vdd", 3, 0.15, 1),
    "xn3":      (1, "n", "fire", "z", "vss", 0.42, 0.15, 1),
    "xp3":      (1, "p", "fire", "z", "vdd", 0.84, 0.15, 1),
    "xn4":      (1, "n", "raw_n", "fire", "vss", 1, 0.15, 1),
    "xp4":      (1, "p", "raw_n", "fire", "vdd", 2, 0.15, 1),
    "xfb":      (1, "n", "x", "raw_n", "x", 0.42, 0.5, 1),
}

# Shorted dummies: drain, gate and source on one net, so LVS drops them.
DUMMIES = {"dn": ("n", "vss"), "dnl": ("nlvt", "vss"), "dp": ("p", "vdd"), "dt": ("p", "tail")}

PORTS = ["in", "vref", "ibias", "raw_n", "nbias", "ncas", "pbias", "pcas", "vdd", "vss"]
PROBES = ["g", "x"]

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "boundary": (235, 4),
}

# RULES USED
STRIP = 0.29          # source or drain strip, 0.06 + licon + 0.06
CUT = 0.17            # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
M1_WIDE = 0.26        # met1 stub, via1 enclosure 0.055 each side
HEAD_LO = 0.16        # poly head above the diffusion
HEAD_HI = 0.49
CONTACT = 0.24        # poly licon above the diffusion, 0.235 from p-diffusion
GAP = 0.6             # between diffusions in a row
TAP_GAP = 0.5
WELL_GAP = 2.6        # between items on different wells
RING = 0.29
TRACK = 0.3
TRACK_SPACE = 0.2
COLUMN = 0.4
TRACK_WIDTH = {"in": 0.8, "vdd": 0.5, "vss": 0.5, "tail": 0.5}
NEAREST = ("x", "g")   # tracks beside the row, so that their stubs stay short
QUIET = ("x",)         # kept apart from other nets, so that fire and the load switch's nets, which swing against the decision, couple little into it
QUIET_COLUMN = 4.0     # between its column and the next
QUIET_TRACK = 0.5      # between its track and the next
# Rows are centred, except that a row listed here puts one device straight
# under a device of a row drawn before it, so that the nets between them run short.
ALIGN = {"small_n": ("xn1", "small_p", "xp1")}   # the gain stage's n and p halves


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("frontend")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.regions = {name: db.Region() for name in LAYERS}

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(round(snap(min(x0, x1)) * 1000), round(snap(min(y0, y1)) * 1000),
                       round(snap(max(x0, x1)) * 1000), round(snap(max(y0, y1)) * 1000))
        self.regions[layer].insert(shape)

    def cut(self, layer, xc, yc, size):
        self.box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def text(self, layer, name, x, y):
        trans = db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))
        self.top.shapes(self.index[layer]).insert(db.Text(name, trans))

    def finish(self):
        for name in ("nsdm", "psdm", "lvtn", "npc"):
            self.regions[name] = self.regions[name].sized(200).sized(-200)
        for name, region in self.regions.items():
            self.top.shapes(self.index[name]).insert(region.merged())


# DEVICE ROWS
class Segment:
    """A diffusion with gates; strips and gates are listed left to right."""

    def __init__(self, fingers, first=None, well=None, like=None):
        self.fingers = fingers
        real = [name for name in fingers if name in DEVICES] or [like]
        count, kind, drain, gate, source, w, l, split = DEVICES[real[0]]
        self.kind = kind
        self.w = snap(w / split)
        self.l = l
        for name in real:
            other = DEVICES[name]
            assert other[1] == kind and abs(other[5] / other[7] - self.w) < 1e-6 and other[6] == l, name
        self.well = well if well else ("vdd" if self.kind == "p" else None)
        self.strips, self.gates = orient(fingers, first)
        self.width = len(self.strips) * STRIP + len(self.gates) * self.l
        self.rings = []


class Tap:
    def __init__(self, net, kind):
        self.net = net
        self.kind = kind            # "p" for a substrate tap, "n" for a well tap
        self.well = net if kind == "n" else None
        self.width = STRIP
        self.rings = []


def terminals(name):
    if name in DUMMIES:
        net = DUMMIES[name][1]
        return net, net, net
    count, kind, drain, gate, source = DEVICES[name][:5]
    return drain, gate, source


def orient(fingers, first):
    """Choose each finger's direction so that neighbours share a strip."""
    def search(index, strips):
        if index == len(fingers):
            return strips
        drain, gate, source = terminals(fingers[index])
        options = [(source, drain), (drain, source)]
        if index == 0 and first == "drain":
            options = options[::-1]
        for left, right in options:
            if index == 0 or strips[-1] == left:
                found = search(index + 1, (strips if index else [left]) + [right])
                if found:
                    return found
        return None

    strips = search(0, [])
    assert strips, fingers
    return strips, [terminals(name)[1] for name in fingers]


def unit_array(letters, groups, dummy, tap_net, tap_kind, every=2):
    """Pairs of unit fingers sharing a source, dummy pairs at the ends, taps between."""
    names = [groups[letter] for letter in letters]
    cells = [[dummy, dummy]] + [names[i:i + 2] for i in range(0, len(names), 2)] + [[dummy, dummy]]
    items = [Tap(tap_net, tap_kind)]
    for index, cell in enumerate(cells):
        items.append(Segment(cell, first="drain", like=names[0]))
        if (index + 1) % every == 0 or index == len(cells) - 1:
            items.append(Tap(tap_net, tap_kind))
    return items


def units(name, count):
    return [name] * count


def ringed(item, rings):
    item.rings = rings
    return item


def build_rows():
    sink_units = {"S": "xsink", "R": "xnref", "W": "xpweaku"}
    bias_units = {"I": "xnin", "P": "xnpref", "C": "xnpcas"}
    load_units = {"L": "xload", "K": "xload25", "F": "xpref", "N": "xpn", "Q": "xpncas",
                  "W": "xnweaku", "T": "xtbu", "D": "dp"}
    pair = (["dt"] + ["xpa", "xpa", "xpb", "xpb", "xpb", "xpb", "xpa", "xpa"] * 2 + ["dt"])
    mirror = ["xnd", "xnm"] * 9 + ["xnd"]
    rows = [
        ("sink_a", unit_array("SSSRSSSSSSSRSSS", sink_units, "dn", "vss", "p")),
        ("sink_b", unit_array("SSSRSSSWRSSSRSSS", sink_units, "dn", "vss", "p")),
        ("bias_n", unit_array("IPIPICPIPIP", bias_units, "dn", "vss", "p")
         + [Segment(["xncas"]), Tap("vss", "p")]),
        ("weak_n", [Tap("vss", "p"), Segment(["xclhs", "xnweakd", "xnweakd", "xclhs"], first="drain"),
                    Tap("vss", "p")]),
        ("cascode_n", [Tap("vss", "p"), Segment(units("xsinkc", 5)), Tap("vss", "p"),
                       Segment(["xnrefc"]), Tap("vss", "p")]),
        ("input", [Tap("vss", "p"), ringed(Segment(units("xm1", 4), first="source"), [("p", "vss")]),
                   Tap("vss", "p"), Segment(units("xcllr", 4)), Segment(["xcll"]), Tap("vss", "p"),
                   Segment(["xclqn1", "xclqn2"], first="drain"), Tap("vss", "p")]),
        ("cascode_p", [Tap("vdd", "n"), Segment(units("xloadc", 23)), Segment(["xloadc25"], first="drain"),
                       Segment(["xswitch"], first="drain"), Tap("vdd", "n"), Segment(units("xprefc", 5)), Segment(units("xpnc", 5)),
                       Segment(["xpncasc"]), Tap("vdd", "n")]),
        ("small_p", [Tap("vdd", "n"), Segment(["xrepp"]), Segment(units("xp1", 2)),
                     Segment(["xp2"]), Segment(["xp3"]), Segment(["xp4"]), Tap("vdd", "n"),
                     Segment(units("xclhr", 8) + units("xclq", 4), well="vm"), Tap("vm", "n"),
                     Segment(units("xclh", 2), well="x"), Tap("x", "n"),
                     Segment(["xclqp2", "xclqp1"], first="drain"), Tap("vdd", "n")]),
        ("small_n", [Tap("vss", "p"), Segment(["xrepn"]), Segment(units("xn1", 2)), Segment(["xn2"]),
                     Segment(["xn3"]), Segment(["xn4"]), Segment(["xfb"]), Tap("vss", "p"),
                     Segment(["dn"], like="xnd")] + mirror_cells(mirror) + [
                     Tap("vss", "p"), Segment(["xno"]), Segment(["xtbn", "xtbm"], first="drain"),
                     Tap("vss", "p")]),
        ("pair", [ringed(Segment(pair, well="tail"), [("n", "tail"), ("p", "vss")])]),
        ("tail", [Tap("vdd", "n"), Segment(["dp"], like="xtail"), Segment(["xtbd"] + units("xtail", 20), first="drain"),
                  Tap("vdd", "n")]),
        ("weak_p", [Tap("vdd", "n"), Segment(["xpcas"]), Tap("vdd", "n"),
                    Segment(["xclls", "xpweakd", "xpweakd", "xclls"], first="drain"), Tap("vdd", "n")]),
        ("load_a", unit_array("LFLNLTLLTLNLFL", load_units, "dp", "vdd", "n")),
        ("load_b", unit_array("LLLLTFKQNWDLLL", load_units, "dp", "vdd", "n")),
        ("load_c", unit_array("LFLNLTLLTLNLFL", load_units, "dp", "vdd", "n")),
    ]
    return rows


def mirror_cells(order):
    cells = [Segment(order[i:i + 2], first="drain") for i in range(0, len(order), 2)]
    return cells + [Segment(["dn"], like=order[0])]


# PLACEMENT


def ring_margins(item):
    count = len(item.rings)
    if not count:
        return 0, 0, 0
    side = 0.6 + count * RING + (count - 1) * 0.9
    below = 0.13 + 0.5 + count * RING + (count - 1) * 0.9
    above = HEAD_HI + 0.42 + count * RING + (count - 1) * 0.9
    return side, below, above


def gap_between(left, right):
    if left.well != right.well and (left.well or right.well):
        return WELL_GAP
    if isinstance(left, Tap) or isinstance(right, Tap):
        return TAP_GAP
    return GAP


class Row:
    def __init__(self, name, items):
        self.name = name
        self.items = items
        self.height = max(item.w for item in items if isinstance(item, Segment))
        x = 0
        for index, item in enumerate(items):
            if index:
                x += gap_between(items[index - 1], item)
            side, below, above = ring_margins(item)
            item.x = x + side
            x += item.width + 2 * side
        self.width = x
        self.below = max([0.13] + [ring_margins(item)[1] for item in items])
        self.above = max([self.height + HEAD_HI + 0.02] + [item.w + ring_margins(item)[2]
                          for item in items if isinstance(item, Segment)])
        self.bottom = {}
        self.top = {}


def add_stub(channel, net, x, y):
    channel.setdefault(net, []).append((x, y))


# DRAWING
def draw_strip(drawing, x, y0, height, channel, net, margin=0.1):
    center = x + STRIP / 2
    count = max(1, int((height - 2 * margin - CUT) / LICON_PITCH + 1e-6) + 1)
    start = y0 + snap((height - (count - 1) * LICON_PITCH - CUT) / 2)
    for k in range(count):
        drawing.box("licon", center - CUT / 2, start + k * LICON_PITCH,
                    center + CUT / 2, start + k * LICON_PITCH + CUT)
    li_low = start - 0.08
    li_high = start + (count - 1) * LICON_PITCH + CUT + 0.08
    count = max(1, int((height - 0.24 - CUT) / MCON_PITCH + 1e-6) + 1)
    start = y0 + snap((height - (count - 1) * MCON_PITCH - CUT) / 2)
    li_low = min(li_low, start)
    li_high = max(li_high, start + (count - 1) * MCON_PITCH + CUT)
    drawing.box("li1", center - CUT / 2, li_low, center + CUT / 2, li_high)
    for k in range(count):
        drawing.box("mcon", center - CUT / 2, start + k * MCON_PITCH,
                    center + CUT / 2, start + k * MCON_PITCH + CUT)
    add_stub(channel, net, center, start + (count - 1) * MCON_PITCH + CUT + 0.06)


def draw_segment(drawing, row, segment, y0):
    x0 = segment.x
    x1 = x0 + segment.width
    height = segment.w
    drawing.box("diff", x0, y0, x1, y0 + height)
    implant = "psdm" if segment.kind == "p" else "nsdm"
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + height + 0.125)
    if segment.kind == "nlvt":
        drawing.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + height + 0.18)

    centers = []
    x = x0
    for index, net in enumerate(segment.strips):
        draw_strip(drawing, x, y0, height, row.bottom, net)
        x += STRIP
        if index < len(segment.gates):
            drawing.box("poly", x, y0 - 0.13, x + segment.l, y0 + height + HEAD_HI)
            centers.append(x + segment.l / 2)
            x += segment.l

    # gate contacts
    head = y0 + height
    shared = len(set(segment.gates)) == 1
    half = max(segment.l, 0.33) / 2
    if shared:
        drawing.box("poly", centers[0] - half, head + HEAD_LO, centers[-1] + half, head + HEAD_HI)
        pitch = centers[1] - centers[0] if len(centers) > 1 else 1
        step = max(1, math.ceil(1.2 / pitch))
        stubs = list(range(0, len(centers), step))
        drawing.box("li1", centers[0] - 0.165, head + CONTACT, centers[-1] + 0.165, head + CONTACT + CUT)
    else:
        stubs = list(range(len(centers)))
        for center in centers:
            drawing.box("poly", center - half, head + HEAD_LO, center + half, head + HEAD_HI)
            drawing.box("li1", center - 0.165, head + CONTACT, center + 0.165, head + CONTACT + CUT)
    for center in centers:
        drawing.box("licon", center - CUT / 2, head + CONTACT, center + CUT / 2, head + CONTACT + CUT)
    drawing.box("npc", centers[0] - 0.185, head + CONTACT - 0.1, centers[-1] + 0.185, head + CONTACT + CUT + 0.1)
    for index in stubs:
        drawing.box("mcon", centers[index] - CUT / 2, head + CONTACT,
                    centers[index] + CUT / 2, head + CONTACT + CUT)
        add_stub(row.top, segment.gates[index], centers[index], head + CONTACT - 0.06)


def draw_tap(drawing, row, tap, y0):
    x0 = tap.x
    drawing.box("tap", x0, y0, x0 + STRIP, y0 + row.height)
    implant = "nsdm" if tap.kind == "n" else "psdm"
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x0 + STRIP + 0.125, y0 + row.height + 0.125)
    draw_strip(drawing, x0, y0, row.height, row.bottom, tap.net, margin=0.15)


def draw_ring(drawing, row, kind, net, box):
    x0, y0, x1, y1 = box
    implant = "nsdm" if kind == "n" else "psdm"
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for side in sides:
        drawing.box("tap", *side)
        drawing.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    inset = (RING - CUT) / 2
    drawing.box("li1", x0 + inset, y0 + inset, x1 - inset, y0 + inset + CUT)
    drawing.box("li1", x0 + inset, y1 - inset - CUT, x1 - inset, y1 - inset)
    drawing.box("li1", x0 + inset, y0 + inset, x0 + inset + CUT, y1 - inset)
    drawing.box("li1", x1 - inset - CUT, y0 + inset, x1 - inset, y1 - inset)
    count = int((x1 - x0 - 2 * RING - 0.4 - CUT) / LICON_PITCH) + 1
    for k in range(count):
        x = x0 + RING + 0.2 + k * LICON_PITCH
        drawing.box("licon", x, y0 + inset, x + CUT, y0 + inset + CUT)
        drawing.box("licon", x, y1 - inset - CUT, x + CUT, y1 - inset)
    count = int((y1 - y0 - 2 * RING - 0.4 - CUT) / LICON_PITCH) + 1
    for k in range(count):
        y = y0 + RING + 0.2 + k * LICON_PITCH
        drawing.box("licon", x0 + inset, y, x0 + inset + CUT, y + CUT)
        drawing.box("licon", x1 - inset - CUT, y, x1 - inset, y + CUT)
    drawing.box("mcon", x0 + inset, y0 + inset, x0 + inset + CUT, y0 + inset + CUT)
    add_stub(row.bottom, net, x0 + RING / 2, y0 + inset + CUT + 0.06)


def draw_rings(drawing, row, segment, y0):
    x0, x1 = segment.x, segment.x + segment.width
    low, high = y0 - 0.13 - 0.5, y0 + segment.w + HEAD_HI + 0.42
    for kind, net in segment.rings:
        box = (x0 - 0.6 - RING, low - RING, x1 + 0.6 + RING, high + RING)
        draw_ring(drawing, row, kind, net, box)
        if kind == "n":
            drawing.box("nwell", box[0] - 0.2, box[1] - 0.2, box[2] + 0.2, box[3] + 0.2)
        x0, x1 = box[0] - 0.9, box[2] + 0.9
        low, high = box[1] - 0.9, box[3] + 0.9


def draw_wells(drawing, row, y0):
    run = []
    for item in row.items + [None]:
        net = item.well if item is not None else None
        if run and (net != run[0].well or (item is not None and item.rings)):
            if not run[0].rings:
                drawing.box("nwell", run[0].x - 0.4, y0 - 0.4,
                            run[-1].x + run[-1].width + 0.4, y0 + row.height + 0.6)
            run = []
        if item is not None and net:
            run.append(item)


# CHANNELS AND COLUMNS
def track_height(net):
    return TRACK_WIDTH.get(net, TRACK)


def channel_height(channel):
    nets = list(channel)
    quiet = sum(QUIET_TRACK - TRACK_SPACE for net in nets if net in QUIET and len(nets) > 1)
    return sum(track_height(net) for net in nets) + TRACK_SPACE * max(0, len(nets) - 1) + quiet


def place_tracks(channel, start, downward):
    """Track centre for each net; the first net listed sits nearest the row."""
    nets = sorted(channel, key=lambda net: (net not in NEAREST, min(x for x, y in channel[net])))
    tracks = {}
    y = start
    for net in nets:
        half = track_height(net) / 2
        y = y - half if downward else y + half
        tracks[net] = snap(y)
        space = QUIET_TRACK if net in QUIET else TRACK_SPACE
        y = y - half - space if downward else y + half + space
    return tracks


def draw_channel(drawing, channel, tracks, downward, spans):
    for net, stubs in channel.items():
        y = tracks[net]
        for x, start in stubs:
            end = y - 0.16 if downward else y + 0.16
            drawing.box("met1", x - M1_WIDE / 2, start, x + M1_WIDE / 2, end)
            drawing.cut("via1", x, y, 0.15)
        spans.setdefault(net, []).append((y, [x for x, start in stubs]))


def draw_columns(drawing, spans):
    shared = {net: rows for net, rows in spans.items() if len(rows) > 1}
    desired = {net: sum(sum(xs) / len(xs) for y, xs in rows) / len(rows) for net, rows in shared.items()}
    columns = {}
    last = None
    for net in sorted(shared, key=lambda net: desired[net]):
        width = 1.0 if net == "in" else COLUMN
        x = desired[net]
        if last is not None:
            space = QUIET_COLUMN if net in QUIET or last in QUIET else 0.5
            x = max(x, columns[last][0] + (columns[last][1] + width) / 2 + space)
        columns[net] = (snap(x), width)
        last = net
    for net, rows in spans.items():
        column = columns.get(net)
        height = track_height(net)
        for y, xs in rows:
            points = xs + ([column[0]] if column else [])
            drawing.box("met2", min(points) - 0.3, y - height / 2, max(points) + 0.3, y + height / 2)
            if column:
                drawing.cut("via2", column[0], y, 0.2)
        if column:
            ys = [y for y, xs in rows]
            x, width = column
            drawing.box("met3", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
    return columns


def label_nets(drawing, spans, columns):
    for net in PORTS + PROBES:
        assert net in spans, net
        if net in columns:
            ys = [y for y, xs in spans[net]]
            drawing.text("met3", net, columns[net][0], (min(ys) + max(ys)) / 2)
        else:
            y, xs = spans[net][0]
            drawing.text("met2", net, xs[0], y)


def check_fingers(rows):
    drawn = {}
    for row in rows:
        for item in row.items:
            if isinstance(item, Segment):
                for name in item.fingers:
                    drawn[name] = drawn.get(name, 0) + 1
    for name, spec in DEVICES.items():
        assert drawn.get(name, 0) == spec[0] * spec[7], (name, drawn.get(name, 0))


# TOP
def build(path):
    drawing = Drawing()
    rows = [Row(name, items) for name, items in build_rows()]
    check_fingers(rows)
    width = max(row.width for row in rows)
    spans = {}
    y = 0
    placed = {}
    for row in rows:
        shift = (width - row.width) / 2
        if row.name in ALIGN:
            device, other, target = ALIGN[row.name]
            shift = left_edge(placed[other], target) - left_edge(row, device)
            assert 0 <= shift <= width - row.width, row.name
        for item in row.items:
            item.x = snap(item.x + shift)
        placed[row.name] = row

        # first pass collects the stubs, so the channel heights are known
        scratch = Drawing.__new__(Drawing)
        scratch.regions = {name: db.Region() for name in LAYERS}
        draw_row(scratch, row, 0)
        below = channel_height(row.bottom)
        above = channel_height(row.top)
        row.bottom, row.top = {}, {}

        base = snap(y + below + 0.45 + row.below)
        draw_row(drawing, row, base)
        tracks = place_tracks(row.bottom, base - row.below - 0.45, True)
        draw_channel(drawing, row.bottom, tracks, True, spans)
        tracks = place_tracks(row.top, base + row.above + 0.45, False)
        draw_channel(drawing, row.top, tracks, False, spans)
        y = base + row.above + 0.45 + above + 0.7

    columns = draw_columns(drawing, spans)
    label_nets(drawing, spans, columns)
    drawing.finish()
    bbox = drawing.top.bbox()
    drawing.top.shapes(drawing.index["boundary"]).insert(bbox.enlarged(500, 500))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)
    area = bbox.enlarged(500, 500).width() * bbox.enlarged(500, 500).height() * 1e-6
    print(f"{path}: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um, {area:.0f} um2")
    return drawing


def left_edge(row, device):
    return next(item.x for item in row.items if isinstance(item, Segment) and device in item.fingers)


def draw_row(drawing, row, base):
    for item in row.items:
        if isinstance(item, Tap):
            draw_tap(drawing, row, item, base)
        else:
            draw_segment(drawing, row, item, base)
            if item.rings:
                draw_rings(drawing, row, item, base)
    draw_wells(drawing, row, base)




def picture(gds, png, size=(460, 800)):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *size)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/frontend.gds"
    build(target)
    if len(sys.argv) > 2:
        picture(target, sys.argv[2])
