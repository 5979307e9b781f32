import os
import sys
import tempfile
from collections import defaultdict

import numpy as np

# device groups of the unit arrays, by schematic instance
GROUPS = {
    "load": ["xload", "xload25"],
    "load reference F (xpref)": ["xpref"],
    "load reference N (xpn)": ["xpn"],
    "sink": ["xsink"],
    "sink reference (xnref)": ["xnref"],
}
PAIRS = [
    ("load", "load reference F (xpref)"),
    ("load", "load reference N (xpn)"),
    ("load reference F (xpref)", "load reference N (xpn)"),
    ("sink", "sink reference (xnref)"),
]
ARRAY_ROWS = ["sink_a", "sink_b", "load_a", "load_b", "load_c"]


def centroids(positions, groups):
    """Mean gate centre (x, y) in um of each group; positions maps a device to its (row, x, y) fingers."""
    result = {}
    for group, devices in groups.items():
        points = [(x, y) for device in devices for _, x, y in positions.get(device, [])]
        if not points:
            raise ValueError(f"group {group} has no drawn finger")
        result[group] = tuple(float(value) for value in np.mean(np.array(points), axis=0))
    return result


def offset(first, second):
    dx, dy = second[0] - first[0], second[1] - first[1]
    return dx, dy, float(np.hypot(dx, dy))


def is_palindrome(sequence):
    return list(sequence) == list(reversed(sequence))


def drawn_fingers():
    """Gate centres of every finger as the layout script places them, and each row's finger order."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import frontend

    positions = defaultdict(list)
    rows = defaultdict(list)
    original = frontend.draw_segment

    def recording(drawing, row, segment, y0):
        original(drawing, row, segment, y0)
        if not hasattr(drawing, "layout"):
            return  # the first pass only sizes the channels
        x = segment.x + frontend.STRIP
        for name in segment.fingers:
            rows[row.name].append(name)
            if name in frontend.DEVICES:
                positions[name].append((row.name, x + segment.l / 2, y0 + segment.w / 2))
            x += segment.l + frontend.STRIP

    frontend.draw_segment = recording
    try:
        with tempfile.TemporaryDirectory() as folder:
            frontend.build(os.path.join(folder, "frontend.gds"))
    finally:
        frontend.draw_segment = original
    return positions, rows


def main():
    positions, rows = drawn_fingers()
    found = centroids(positions, GROUPS)
    print("| Group | Fingers | Centroid x (um) | Centroid y (um) |")
    print("|---|---|---|---|")
    for group, (x, y) in found.items():
        count = sum(len(positions[device]) for device in GROUPS[group])
        print(f"| {group} | {count} | {x:.3f} | {y:.3f} |")
    print()
    print("| From | To | dx (um) | dy (um) | Distance (um) |")
    print("|---|---|---|---|---|")
    for first, second in PAIRS:
        dx, dy, distance = offset(found[first], found[second])
        print(f"| {first} | {second} | {dx:+.3f} | {dy:+.3f} | {distance:.3f} |")
    print()
    for name in ARRAY_ROWS:
        print(f"row {name}: {'palindrome' if is_palindrome(rows[name]) else 'not a palindrome'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
