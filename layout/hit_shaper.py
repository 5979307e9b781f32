import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frontend  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "hit_shaper.sp")
KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "nlvt", "sky130_fd_pr__pfet_01v8": "p"}

PORTS = ["raw_n", "hit_n", "nbias", "pbias", "vdd", "vss"]
PROBES = ["p", "l"]   # the bench starts both latches cleared through .ic
TIMING = ("a", "b", "da", "db")
TAP_EVERY = 8         # devices between taps, well inside the latch-up distance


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


def row_items(names, tap_net, tap_kind):
    items = [frontend.Tap(tap_net, tap_kind)]
    for index, name in enumerate(names):
        items.append(frontend.Segment([name]))
        if (index + 1) % TAP_EVERY == 0 or index == len(names) - 1:
            items.append(frontend.Tap(tap_net, tap_kind))
    return items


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


# TOP
# One NMOS row below one PMOS row that is drawn mirrored, so the gates of both
# face one shared channel in the middle and each input runs on one short track.
# The PMOS sources and drains go to a channel above and the NMOS ones below.
def mirrored(channel, offset):
    return {net: [(x, offset - y) for x, y in stubs] for net, stubs in channel.items()}


def merged(first, second):
    joined = {net: list(stubs) for net, stubs in first.items()}
    for net, stubs in second.items():
        joined.setdefault(net, []).extend(stubs)
    return joined


def middle_tracks(lower, upper, columns):
    """Track index for each net of the middle channel, index 0 nearest the NMOS row.

    A PMOS gate stub comes down to its track and an NMOS one goes up to its
    own; where two such stubs of different nets share an x, the PMOS net's
    track must lie above the NMOS net's, or the stubs touch. NMOS-only nets
    are packed at the bottom, PMOS-only nets at the top, and nets with gates
    in both rows between, one track each in an order that keeps the rule.
    """
    shared = sorted(set(lower) & set(upper), key=lambda net: min(x for x, y in lower[net] + upper[net]))
    above = {net: set() for net in shared}
    for net in shared:
        for other in shared:
            if other != net and any(abs(xp - xn) < 0.45 for xp, y in upper[net] for xn, y in lower[other]):
                above[net].add(other)
    order = []
    placed = set()
    for _ in range(len(shared) ** 2 + 1):
        ready = [net for net in shared if net not in placed and above[net] <= placed]
        if not ready:
            break
        order.append(ready[0])
        placed.add(ready[0])
    assert len(order) == len(shared), "gate stubs of the middle channel cannot be ordered"

    index = {}
    bottom = pack_tracks({net: lower[net] for net in lower if net not in upper}, columns)
    index.update(bottom)
    base = max(bottom.values(), default=-1) + 1
    for position, net in enumerate(order):
        index[net] = base + position
    base += len(order)
    for net, track in pack_tracks({net: upper[net] for net in upper if net not in lower}, columns).items():
        index[net] = base + track
    return index


def build(path):
    devices = read_devices(SCHEMATIC)
    frontend.DEVICES = devices
    frontend.PORTS = PORTS
    frontend.PROBES = PROBES
    frontend.TRACK_WIDTH = {"vdd": 0.5, "vss": 0.5}

    nmos = frontend.Row("n", row_items([name for name in devices if devices[name][1] != "p"], "vss", "p"))
    pmos = frontend.Row("p", row_items([name for name in devices if devices[name][1] == "p"], "vdd", "n"))
    width = max(nmos.width, pmos.width)
    for row in (nmos, pmos):
        shift = (width - row.width) / 2
        for item in row.items:
            item.x = frontend.snap(item.x + shift)

    # the PMOS row is drawn at zero, then mirrored into place
    upper = frontend.Drawing.__new__(frontend.Drawing)
    upper.regions = {name: db.Region() for name in frontend.LAYERS}
    frontend.draw_row(upper, pmos, 0)
    scratch = frontend.Drawing.__new__(frontend.Drawing)
    scratch.regions = {name: db.Region() for name in frontend.LAYERS}
    frontend.draw_row(scratch, nmos, 0)

    middle_plan = merged(nmos.top, pmos.top)
    columns = place_columns([nmos.bottom, middle_plan, pmos.bottom])
    below = pack_tracks(nmos.bottom, columns)
    middle = middle_tracks(nmos.top, mirrored(pmos.top, 0), columns)
    above = pack_tracks(pmos.bottom, columns)

    drawing = frontend.Drawing()
    drawing.top.name = "hit_shaper"
    spans = {}
    nmos.bottom, nmos.top = {}, {}
    base = frontend.snap(channel_height(below) + 0.45 + nmos.below)
    frontend.draw_row(drawing, nmos, base)
    frontend.draw_channel(drawing, nmos.bottom, track_positions(below, base - nmos.below - 0.45, True), True, spans)
    start = base + nmos.above + 0.45
    tracks = track_positions(middle, start, False)
    frontend.draw_channel(drawing, nmos.top, tracks, False, spans)

    offset = frontend.snap(start + channel_height(middle) + 0.45 + pmos.above)
    flip = db.Trans(db.Trans.M0, 0, round(offset * 1000))
    for name, region in upper.regions.items():
        drawing.regions[name].insert(region.transformed(flip))
    frontend.draw_channel(drawing, mirrored(pmos.top, offset), tracks, True, spans)
    tracks = track_positions(above, offset + pmos.below + 0.45, False)
    frontend.draw_channel(drawing, mirrored(pmos.bottom, offset), tracks, False, spans)

    columns = {net: column for net, column in columns.items() if len({y for y, xs in spans.get(net, [])}) > 1}
    draw_tracks(drawing, spans, columns)
    frontend.label_nets(drawing, spans, columns)
    drawing.finish()
    bbox = drawing.top.bbox()
    drawing.top.shapes(drawing.index["boundary"]).insert(bbox.enlarged(500, 500))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)
    print(f"{path}: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um, {len(devices)} devices")


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/hit_shaper.gds"
    build(target)
    if len(sys.argv) > 2:
        frontend.picture(target, sys.argv[2])
