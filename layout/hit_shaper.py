import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frontend  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "hit_shaper.sp")
KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "nlvt", "sky130_fd_pr__pfet_01v8": "p"}

PORTS = ["raw_n", "hit_n", "nbias", "pbias", "vdd", "vss"]
PROBES = ["p", "l"]   # the bench starts both latches cleared through .ic
ROWS = 4              # two of each kind, so the cell stays near square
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


def split(names, parts):
    size = -(-len(names) // parts)
    return [names[i:i + size] for i in range(0, len(names), size)]


def row_items(names, tap_net, tap_kind):
    items = [frontend.Tap(tap_net, tap_kind)]
    for index, name in enumerate(names):
        items.append(frontend.Segment([name]))
        if (index + 1) % TAP_EVERY == 0 or index == len(names) - 1:
            items.append(frontend.Tap(tap_net, tap_kind))
    return items


# TOP
def build(path):
    devices = read_devices(SCHEMATIC)
    frontend.DEVICES = devices
    frontend.PORTS = PORTS
    frontend.PROBES = PROBES
    frontend.NEAREST = ()
    frontend.QUIET = ()
    frontend.TRACK_WIDTH = {"vdd": 0.5, "vss": 0.5}

    nmos = [name for name, spec in devices.items() if spec[1] != "p"]
    pmos = [name for name, spec in devices.items() if spec[1] == "p"]
    rows = []
    for index, (p_names, n_names) in enumerate(zip(split(pmos, ROWS // 2), split(nmos, ROWS // 2))):
        rows.append(frontend.Row(f"p{index}", row_items(p_names, "vdd", "n")))
        rows.append(frontend.Row(f"n{index}", row_items(n_names, "vss", "p")))

    drawing = frontend.Drawing()
    drawing.top.name = "hit_shaper"
    width = max(row.width for row in rows)
    spans = {}
    y = 0
    for row in rows:
        shift = (width - row.width) / 2
        for item in row.items:
            item.x = frontend.snap(item.x + shift)

        # first pass collects the stubs, so the channel heights are known
        scratch = frontend.Drawing.__new__(frontend.Drawing)
        scratch.regions = {name: db.Region() for name in frontend.LAYERS}
        frontend.draw_row(scratch, row, 0)
        below = frontend.channel_height(row.bottom)
        above = frontend.channel_height(row.top)
        row.bottom, row.top = {}, {}

        base = frontend.snap(y + below + 0.45 + row.below)
        frontend.draw_row(drawing, row, base)
        tracks = frontend.place_tracks(row.bottom, base - row.below - 0.45, True)
        frontend.draw_channel(drawing, row.bottom, tracks, True, spans)
        tracks = frontend.place_tracks(row.top, base + row.above + 0.45, False)
        frontend.draw_channel(drawing, row.top, tracks, False, spans)
        y = base + row.above + 0.45 + above + 0.7

    columns = frontend.draw_columns(drawing, spans)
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
