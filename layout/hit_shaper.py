import math
import os
import random
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frontend  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "hit_shaper.sp")
KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "nlvt", "sky130_fd_pr__pfet_01v8": "p"}

PORTS = ["raw_n", "hit_n", "nbias", "pbias", "vdd", "vss"]
PROBES = ["p", "l"]   # the bench starts both latches cleared through .ic
TIMING = ("a", "b", "da", "db")

# The timers' times scale with their nodes' wiring, the response runs through
# p, l_n, l, f and hit_n, and a close pair needs a quick hand-over through f,
# clr_n, p_n and arm_n, so these nets are kept shortest. f carries both, so it
# weighs most.
WEIGHT = {"a": 4, "b": 4, "da": 4, "db": 4, "p": 4, "l_n": 3, "l": 3, "f": 10, "hit_n": 3,
          "hit": 3, "clr_n": 3, "p_n": 3, "arm_n": 3, "ready": 2, "rst_n": 2, "t_n": 2}

# GEOMETRY
S = 0.29              # source or drain strip
GAP = 0.6             # between slots
TAP_EVERY = 6         # slots between taps, well inside the latch-up distance
TAP_HEIGHT = 0.5
SHIFT = 0.2           # gate contact moved off the gate, away from the drain strap
CONTACT_LOW = 0.16    # poly pad above the NMOS diffusion edge
CONTACT_HIGH = 0.49
SUPPLIES = ("vdd", "vss")
PAIR_REACH = 8        # netlist positions searched for a partner

snap = frontend.snap


# DEVICES FROM THE SCHEMATIC
def read_devices(path):
    devices = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].startswith("x") or len(words) < 6 or words[5] not in KINDS:
            continue
        name, drain, gate, source = words[0], words[1], words[2], words[3]
        sizes = dict(word.split("=") for word in words[6:] if "=" in word)
        devices[name] = (1, KINDS[words[5]], drain, gate, source, float(sizes["w"]), float(sizes["l"]), 1)
    return devices


# TRACKS
# The core's router gives every net a track of its own in each channel. The
# shaper has some forty short nets, so nets whose spans do not overlap share a
# track here, which keeps the stubs and so the timing nodes' wiring short.
SPAN_MARGIN = 0.3     # met2 past the outermost via, as the core draws it
SPAN_SPACE = 0.5


def place_columns(channels):
    seen = {}
    for channel in channels:
        for net, stubs in channel.items():
            seen.setdefault(net, []).append(sum(x for x, y in stubs) / len(stubs))
    desired = {net: sum(xs) / len(xs) for net, xs in seen.items() if len(xs) > 1}
    columns = {}
    last = None
    for net in sorted(desired, key=lambda net: desired[net]):
        x = desired[net]
        if last is not None:
            x = max(x, columns[last][0] + frontend.COLUMN + 0.5)
        columns[net] = (frontend.snap(x), frontend.COLUMN)
        last = net
    return columns


def pack_tracks(channel, columns):
    """Track index for each net, by the left-edge rule; index 0 is nearest the row."""
    spans = {}
    for net, stubs in channel.items():
        xs = [x for x, y in stubs] + ([columns[net][0]] if net in columns else [])
        spans[net] = (min(xs) - SPAN_MARGIN, max(xs) + SPAN_MARGIN)
    ends = []
    index = {}
    for net in sorted(spans, key=lambda net: spans[net][0]):
        left, right = spans[net]
        for track, end in enumerate(ends):
            if end + SPAN_SPACE <= left:
                ends[track] = right
                index[net] = track
                break
        else:
            ends.append(right)
            index[net] = len(ends) - 1

    # tracks with the most stubs go nearest the row, so most stubs stay short,
    # and a track holding a timing node goes nearer still
    counts = {}
    for net, track in index.items():
        counts[track] = counts.get(track, 0) + len(channel[net]) + (100 if net in TIMING else 0)
    order = sorted(counts, key=lambda track: -counts[track])
    rank = {track: position for position, track in enumerate(order)}
    return {net: rank[track] for net, track in index.items()}


def track_heights(index):
    heights = {}
    for net, track in index.items():
        heights[track] = max(heights.get(track, 0), frontend.track_height(net))
    return [heights[track] for track in range(len(heights))]


def channel_height(index):
    heights = track_heights(index)
    return sum(heights) + frontend.TRACK_SPACE * max(0, len(heights) - 1)


def track_positions(index, start, downward):
    positions = []
    y = start
    for height in track_heights(index):
        y = y - height / 2 if downward else y + height / 2
        positions.append(frontend.snap(y))
        y = y - height / 2 - frontend.TRACK_SPACE if downward else y + height / 2 + frontend.TRACK_SPACE
    return {net: positions[track] for net, track in index.items()}


def draw_tracks(drawing, spans, columns):
    for net, rows in spans.items():
        column = columns.get(net)
        height = frontend.track_height(net)
        for y, xs in rows:
            points = xs + ([column[0]] if column else [])
            drawing.box("met2", min(points) - SPAN_MARGIN, y - height / 2, max(points) + SPAN_MARGIN, y + height / 2)
            if column:
                drawing.cut("via2", column[0], y, 0.2)
        if column:
            ys = [y for y, xs in rows]
            x, width = column
            drawing.box("met3", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)


# SLOTS
# A slot holds an NMOS device under a PMOS device on the same gate net, one
# poly line through both, the drain on the right. Where the two drains are one
# net, a met1 strap joins them across the middle, so most nets stay in the
# middle channel and need no column.
def slots(devices):
    names = list(devices)
    used = set()
    result = []
    for index, name in enumerate(names):
        if name in used:
            continue
        used.add(name)
        kind = devices[name][1]
        partner = None
        for other in sorted(names, key=lambda other: abs(names.index(other) - index)):
            if abs(names.index(other) - index) > PAIR_REACH:
                break
            if other in used or (devices[other][1] == "p") == (kind == "p"):
                continue
            if devices[other][3] == devices[name][3] and devices[other][6] == devices[name][6]:
                partner = other
                break
        if partner:
            used.add(partner)
        result.append((name, partner) if kind != "p" else (partner, name))
    return result


def ordered(pairs, devices, steps=60000, seed=7):
    """Slots reordered by annealing so that the weighted span of the signal nets, in um, is least."""
    width = [max(2 * S + devices[name][6] for name in pair if name) + GAP for pair in pairs]
    members = {}
    for slot, pair in enumerate(pairs):
        for net in {net for name in pair if name for net in devices[name][2:5] if net not in SUPPLIES}:
            members.setdefault(net, []).append(slot)
    nets = [(WEIGHT.get(net, 1), group) for net, group in sorted(members.items()) if len(group) > 1]

    def cost(order):
        place = [0.0] * len(order)
        x = 0.0
        for slot in order:
            place[slot] = x + width[slot] / 2
            x += width[slot]
        total = 0.0
        for weight, group in nets:
            where = [place[slot] for slot in group]
            total += weight * (max(where) - min(where))
        return total

    # swaps and reversed runs, cooled over a fixed number of steps
    generator = random.Random(seed)
    order = list(range(len(pairs)))
    current = cost(order)
    best, best_order = current, list(order)
    for step in range(steps):
        temperature = 20.0 * (1 - step / steps) + 0.01
        i, j = sorted(generator.sample(range(len(order)), 2))
        trial = list(order)
        if generator.random() < 0.5:
            trial[i], trial[j] = trial[j], trial[i]
        else:
            trial[i:j + 1] = reversed(trial[i:j + 1])
        value = cost(trial)
        if value < current or generator.random() < math.exp((current - value) / temperature):
            order, current = trial, value
            if value < best:
                best, best_order = value, list(trial)
    return [pairs[slot] for slot in best_order]


def split_units(devices):
    """The tall units as two parallel halves, which LVS merges, so the rows stay low."""
    split = {}
    for name, spec in devices.items():
        count, kind, drain, gate, source, w, l, fingers = spec
        if w >= 4:
            for half in ("a", "b"):
                split[f"{name}_{half}"] = (count, kind, drain, gate, source, w / 2, l, 1)
        else:
            split[name] = spec
    return split


def contact_column(drawing, xc, y0, height):
    count = max(1, int((height - 0.2 - frontend.CUT) / frontend.LICON_PITCH + 1e-6) + 1)
    start = y0 + snap((height - (count - 1) * frontend.LICON_PITCH - frontend.CUT) / 2)
    for k in range(count):
        drawing.cut("licon", xc, start + k * frontend.LICON_PITCH + frontend.CUT / 2, frontend.CUT)
    li_low = start - 0.08
    li_high = start + (count - 1) * frontend.LICON_PITCH + frontend.CUT + 0.08
    count = max(1, int((height - 0.24 - frontend.CUT) / frontend.MCON_PITCH + 1e-6) + 1)
    start = y0 + snap((height - (count - 1) * frontend.MCON_PITCH - frontend.CUT) / 2)
    li_low = min(li_low, start)
    li_high = max(li_high, start + (count - 1) * frontend.MCON_PITCH + frontend.CUT)
    drawing.box("li1", xc - frontend.CUT / 2, li_low, xc + frontend.CUT / 2, li_high)
    for k in range(count):
        drawing.cut("mcon", xc, start + k * frontend.MCON_PITCH + frontend.CUT / 2, frontend.CUT)
    return start, start + (count - 1) * frontend.MCON_PITCH + frontend.CUT


def draw_device(drawing, spec, x0, lower):
    """One finger, drain on the right; the NMOS hangs below y = 0, the PMOS sits on lower."""
    count, kind, drain, gate, source, w, l, fingers = spec
    y0, y1 = (-w, 0) if kind != "p" else (lower, lower + w)
    x1 = x0 + 2 * S + l
    drawing.box("diff", x0, y0, x1, y1)
    drawing.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "nlvt":
        drawing.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    strips = []
    for net, xc in ((source, x0 + S / 2), (drain, x0 + S + l + S / 2)):
        low, high = contact_column(drawing, xc, y0, w)
        strips.append((net, snap(xc), low, high))
    return strips, (y0, y1)


def build(path):
    devices = split_units(read_devices(SCHEMATIC))
    frontend.PORTS = PORTS
    frontend.PROBES = PROBES
    frontend.TRACK_WIDTH = {"vdd": 0.5, "vss": 0.5}
    pairs = ordered(slots(devices), devices)

    # PLACEMENT
    x = 0
    placed = []          # (kind, x, lower name, upper name)
    for index, (lower, upper) in enumerate(pairs):
        if index % TAP_EVERY == 0:
            placed.append(("tap", x, None, None))
            x += S + 0.5
        width = max(2 * S + devices[name][6] for name in (lower, upper) if name)
        placed.append(("slot", x, lower, upper))
        x += width + GAP
    placed.append(("tap", x, None, None))
    right = x + S

    # MIDDLE CHANNEL PLAN
    # Gate contacts sit just above the NMOS edge; every middle stub comes from
    # below, so the middle channel is packed like an outer one.
    gate_anchor = CONTACT_LOW + 0.08 - 0.06
    middle, straps, bottom, top = {}, [], {}, {}
    plan = []
    for kind, x0, lower, upper in placed:
        if kind == "tap":
            continue
        spec = devices[lower or upper]
        l = spec[6]
        gate_x = x0 + S + l / 2
        contact_x = snap(gate_x - SHIFT) if l < 0.5 else snap(gate_x)
        middle.setdefault(spec[3], []).append((contact_x, gate_anchor))
        drains = [devices[name][2] for name in (lower, upper) if name]
        strap = lower and upper and devices[lower][2] == devices[upper][2] and drains[0] not in SUPPLIES
        if strap:
            middle.setdefault(drains[0], []).append((snap(x0 + S + l + S / 2), gate_anchor))
        plan.append((x0, lower, upper, gate_x, contact_x, strap))

    # ROW AND CHANNEL HEIGHTS
    lowest = min(-devices[lower][5] for x0, lower, upper, *rest in plan if lower)
    lowest = min(lowest, -TAP_HEIGHT)
    scratch = frontend.Drawing.__new__(frontend.Drawing)
    scratch.regions = {name: db.Region() for name in frontend.LAYERS}
    outer = {"bottom": {}, "top": {}}
    for x0, lower, upper, gate_x, contact_x, strap in plan:
        for name in (lower, upper):
            if not name:
                continue
            strips, extent = draw_device(scratch, devices[name], x0, 0)
            for index, (net, xc, low, high) in enumerate(strips):
                if strap and index == 1:
                    continue
                if devices[name][1] == "p":
                    outer["top"].setdefault(net, []).append((xc, low - 0.06))
                else:
                    outer["bottom"].setdefault(net, []).append((xc, high + 0.06))
    for kind, x0, lower, upper in placed:
        if kind == "tap":
            outer["bottom"].setdefault("vss", []).append((snap(x0 + S / 2), 0))
            outer["top"].setdefault("vdd", []).append((snap(x0 + S / 2), 0))
    columns = place_columns([outer["bottom"], middle, outer["top"]])
    below = pack_tracks(outer["bottom"], columns)
    inside = pack_tracks(middle, columns)
    above = pack_tracks(outer["top"], columns)
    middle_start = CONTACT_HIGH + 0.02 + 0.45
    gap_top = snap(middle_start + channel_height(inside) + 0.45)

    # DRAWING
    drawing = frontend.Drawing()
    drawing.top.name = "hit_shaper"
    spans = {}
    bottom, top = {}, {}
    highest = gap_top + TAP_HEIGHT
    for x0, lower, upper, gate_x, contact_x, strap in plan:
        l = devices[lower or upper][6]
        extents = {}
        anchors = {}
        for name in (lower, upper):
            if not name:
                continue
            strips, extent = draw_device(drawing, devices[name], x0, gap_top)
            extents[devices[name][1] == "p"] = extent
            for index, (net, xc, low, high) in enumerate(strips):
                if strap and index == 1:
                    anchors[devices[name][1] == "p"] = (xc, low, high)
                    continue
                if devices[name][1] == "p":
                    top.setdefault(net, []).append((xc, low - 0.06))
                else:
                    bottom.setdefault(net, []).append((xc, high + 0.06))
            if devices[name][1] == "p":
                highest = max(highest, extent[1])

        # gate: one poly line through both devices and the pad beside it
        poly_low = extents[False][0] - 0.13 if False in extents else CONTACT_LOW
        poly_high = extents[True][1] + 0.13 if True in extents else CONTACT_HIGH
        drawing.box("poly", gate_x - l / 2, poly_low, gate_x + l / 2, poly_high)
        drawing.box("poly", contact_x - 0.165, CONTACT_LOW, contact_x + 0.165, CONTACT_HIGH)
        drawing.cut("licon", contact_x, 0.24 + frontend.CUT / 2, frontend.CUT)
        drawing.box("npc", contact_x - 0.185, 0.14, contact_x + 0.185, 0.51)
        drawing.box("li1", contact_x - 0.165, 0.24, contact_x + 0.165, 0.24 + frontend.CUT)
        drawing.cut("mcon", contact_x, 0.24 + frontend.CUT / 2, frontend.CUT)
        if strap:
            xc = anchors[False][0]
            drawing.box("met1", xc - frontend.M1_WIDE / 2, anchors[False][1] - 0.06,
                        xc + frontend.M1_WIDE / 2, anchors[True][2] + 0.06)

    for kind, x0, lower, upper in placed:
        if kind != "tap":
            continue
        drawing.box("tap", x0, -TAP_HEIGHT, x0 + S, 0)
        drawing.box("psdm", x0 - 0.125, -TAP_HEIGHT - 0.125, x0 + S + 0.125, 0.125)
        low, high = contact_column(drawing, x0 + S / 2, -TAP_HEIGHT, TAP_HEIGHT)
        bottom.setdefault("vss", []).append((snap(x0 + S / 2), high + 0.06))
        drawing.box("tap", x0, gap_top, x0 + S, gap_top + TAP_HEIGHT)
        drawing.box("nsdm", x0 - 0.125, gap_top - 0.125, x0 + S + 0.125, gap_top + TAP_HEIGHT + 0.125)
        low, high = contact_column(drawing, x0 + S / 2, gap_top, TAP_HEIGHT)
        top.setdefault("vdd", []).append((snap(x0 + S / 2), low - 0.06))
    drawing.box("nwell", -0.4, gap_top - 0.4, right + 0.4, highest + 0.4)

    frontend.draw_channel(drawing, bottom, track_positions(below, lowest - 0.13 - 0.45, True), True, spans)
    frontend.draw_channel(drawing, middle, track_positions(inside, middle_start, False), False, spans)
    frontend.draw_channel(drawing, top, track_positions(above, highest + 0.13 + 0.45, False), False, spans)
    columns = {net: column for net, column in columns.items() if len({y for y, xs in spans.get(net, [])}) > 1}
    draw_tracks(drawing, spans, columns)
    frontend.label_nets(drawing, spans, columns)
    drawing.finish()
    bbox = drawing.top.bbox()
    drawing.top.shapes(drawing.index["boundary"]).insert(bbox.enlarged(500, 500))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)
    print(f"{path}: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um, {len(pairs)} slots, "
          f"{sum(1 for item in plan if item[5])} straps")


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/hit_shaper.gds"
    build(target)
    # The core's picture is portrait; this cell is a long strip.
    if len(sys.argv) > 2:
        frontend.picture(target, sys.argv[2], size=(900, 220))
