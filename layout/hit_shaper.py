import math
import multiprocessing
import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frontend  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "hit_shaper.sp")
KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "nlvt", "sky130_fd_pr__pfet_01v8": "p"}

PORTS = ["raw_n", "hit_n", "nbias", "pbias", "vdd", "vss"]
PROBES = ["p", "l"]   # the bench starts both latches cleared through .ic
SUPPLIES = ("vdd", "vss")

# The timer nodes set the low and high times, and the response runs through
# p, l_n, l, f and hit_n, so these spans weigh most in the placement. f and
# ready also fan out to the timers and the hand-over.
WEIGHT = {"a": 8, "b": 8, "da": 6, "db": 6, "p": 4, "l_n": 4, "l": 4, "f": 6, "hit_n": 3,
          "clr_n": 2, "p_n": 2, "arm_n": 2, "ready": 4, "rst_n": 2, "t_n": 3}

INTERNAL = 3          # a node between two devices in series, free once they share a diffusion
SEEDS = (7, 8, 9, 10)
SPARE_SEEDS = (11, 12, 13, 14)   # placed only if none of the first routes
DENSITY = 50.0        # um of weighted span that one more track is worth

# RULES USED
STRIP = 0.29          # contacted source or drain, 0.06 + licon + 0.06
HALF = STRIP / 2
CUT = 0.17
LICON_PITCH = 0.34
CONTACTED = 0.36      # strip centre to gate centre, mcons 0.19 apart on one track
BARE = 0.33           # gate edge to gate edge over an uncontacted node, two poly pads 0.21 apart
BREAK = 0.56          # strip centre to strip centre across a diffusion gap of 0.27
PAD = 0.33            # poly pad around a poly licon, 0.08 past it along the gate
PAD_WIDTH = 0.27      # and 0.05 across it
PITCH = 0.37          # met1 landings 0.23 wide, 0.14 apart
LANDING = 0.23        # met1 around an mcon, 0.03 and 0.06 around it
REACH = 0.145         # half the landing's length along the track
WIRE = 0.14           # met1 between landings, for less coupling between tracks
FIRST = 0.28          # NMOS diffusion edge to the lowest track, poly licon 0.19 from n-diffusion
LAST = 0.32           # highest track to the PMOS diffusion edge, poly licon 0.235 from p-diffusion
TAP = 0.29
TAP_GAP = 0.30
RAIL = 0.48
OVERHANG = 0.13       # poly past diffusion
WINDOW = 0.7          # reach of a pad's licon spacing to p-diffusion, with margin
SEGMENT = 0.7         # least met1 track length, for the area rule
HEAT = 3.0            # starting temperature of the placement, in um of weighted span


def snap(value):
    return frontend.snap(value)


# DEVICES FROM THE SCHEMATIC
def read_devices(path):
    devices = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6 or words[5] not in KINDS:
            continue
        sizes = dict(word.split("=") for word in words[6:] if "=" in word)
        devices[words[0].lower()] = {"kind": KINDS[words[5]], "drain": words[1].lower(), "gate": words[2].lower(),
                                     "source": words[3].lower(), "w": float(sizes["w"]), "l": float(sizes["l"])}
    assert devices, path
    return devices


def side(device):
    return "p" if device["kind"] == "p" else "n"


# SLOTS
# A slot is one gate column: an NMOS below and a PMOS above on the same gate
# net and length, or either alone.
def slots(devices):
    names = list(devices)
    used = set()
    result = []
    for index, name in enumerate(names):
        if name in used:
            continue
        used.add(name)
        partner = None
        for other in sorted(names, key=lambda other: abs(names.index(other) - index)):
            if other in used or side(devices[other]) == side(devices[name]):
                continue
            if devices[other]["gate"] == devices[name]["gate"] and devices[other]["l"] == devices[name]["l"]:
                partner = other
                break
        if partner:
            used.add(partner)
        pair = {side(devices[name]): name}
        if partner:
            pair[side(devices[partner])] = partner
        result.append((pair.get("n"), pair.get("p")))
    return result


class Netlist:
    def __init__(self, devices):
        self.devices = devices
        self.gates = {}
        self.diffusions = {}
        for device in devices.values():
            self.gates[device["gate"]] = self.gates.get(device["gate"], 0) + 1
            for net in (device["drain"], device["source"]):
                self.diffusions[net] = self.diffusions.get(net, 0) + 1

    def internal(self, net):
        """A node between two devices and nothing else, which needs no contact once shared."""
        return (net not in PORTS + PROBES and not self.gates.get(net)
                and self.diffusions.get(net) == 2)


def contacted(length):
    return max(CONTACTED, 0.14 + length / 2)


def ends(device, flipped):
    """Nets on the left and right of a device; unflipped, the drain is on the right."""
    return (device["drain"], device["source"]) if flipped else (device["source"], device["drain"])


# ARRANGEMENT
def arrange(netlist, sequence, flips):
    """Gate and strip columns of a slot order and device flips."""
    devices = netlist.devices
    gates = []
    strips = []        # (x, side, net, stub, owner), owner the device whose diffusion it ends
    shares = []        # per boundary: side -> kind
    previous = None
    x = 0.0
    for slot in sequence:
        present = [name for name in slot if name]
        length = devices[present[0]]["l"]
        if previous is None:
            x = contacted(length)
        else:
            needs, kinds = [], {}
            for index in (0, 1):
                left, right = previous[index], slot[index]
                if left and right:
                    net = ends(devices[left], flips[left])[1]
                    same = (net == ends(devices[right], flips[right])[0]
                            and devices[left]["kind"] == devices[right]["kind"])
                    if same and netlist.internal(net) and devices[left]["w"] == devices[right]["w"]:
                        kinds[index] = "bare"
                        needs.append(devices[left]["l"] / 2 + BARE + devices[right]["l"] / 2)
                    elif same:
                        kinds[index] = "shared"
                        needs.append(contacted(devices[left]["l"]) + contacted(devices[right]["l"]))
                    else:
                        kinds[index] = "break"
                        needs.append(contacted(devices[left]["l"]) + BREAK + contacted(devices[right]["l"]))
                elif left or right:
                    kinds[index] = "open"
                    needs.append(contacted(previous_length) + contacted(length))
            x = x + max(needs)
            shares.append(kinds)
        gates.append(x)
        previous, previous_length = slot, length

    # strips at each end of every device
    placed = {}
    for position, slot in enumerate(sequence):
        for index, name in enumerate(slot):
            if not name:
                continue
            device = devices[name]
            left_net, right_net = ends(device, flips[name])
            g = gates[position]
            reach = contacted(device["l"])
            left_kind = shares[position - 1].get(index) if position else None
            right_kind = shares[position].get(index) if position < len(shares) else None

            if left_kind == "bare":
                left_edge = (gates[position - 1] + g) / 2
            elif left_kind == "shared" and gates[position] - gates[position - 1] > reach + contacted(
                    devices[sequence[position - 1][index]]["l"]) + 1e-6:
                left_edge = (gates[position - 1] + contacted(devices[sequence[position - 1][index]]["l"])
                             + g - reach) / 2
                strips.append((snap(g - reach), index, left_net, False, name))
            elif left_kind == "shared":
                left_edge = g - reach - HALF
            else:
                left_edge = g - reach - HALF
                strips.append((snap(g - reach), index, left_net, True, name))

            if right_kind == "bare":
                right_edge = (gates[position + 1] + g) / 2
            elif right_kind == "shared" and gates[position + 1] - g > reach + contacted(
                    devices[sequence[position + 1][index]]["l"]) + 1e-6:
                right_edge = (g + reach + gates[position + 1] - contacted(devices[sequence[position + 1][index]]["l"])) / 2
                strips.append((snap(g + reach), index, right_net, True, name))
            else:
                right_edge = g + reach + HALF
                strips.append((snap(g + reach), index, right_net, True, name))
            placed[name] = (snap(g), snap(left_edge), snap(right_edge))
    return gates, strips, shares, placed


def supply_joins(strips):
    """Supply strips on the far row from their rail, each with the nearest strip of that supply on its own row."""
    joins = set()
    for x, index, net, stub, owner in strips:
        if stub and net in SUPPLIES and (net == "vss") != (index == 0):
            joins.add((x, index))
            own = [sx for sx, sindex, n, s, o in strips if s and n == net and sindex != index]
            joins.add((min(own, key=lambda sx: abs(sx - x)), 1 - index))
    return joins


def terminals(netlist, sequence, gates, strips):
    """Columns each signal net reaches: x -> set of sides (0 NMOS, 1 PMOS)."""
    nets = {}
    for position, slot in enumerate(sequence):
        for index, name in enumerate(slot):
            if name:
                net = netlist.devices[name]["gate"]
                nets.setdefault(net, {}).setdefault(snap(gates[position]), set()).add(index)
    joins = supply_joins(strips)
    for x, index, net, stub, owner in strips:
        if stub and (net not in SUPPLIES or (x, index) in joins):
            nets.setdefault(net, {}).setdefault(x, set()).add(index)
    return nets


def cost(netlist, sequence, flips):
    """Weighted span and column count of the signal nets, as arrange would place them, in um."""
    devices = netlist.devices
    low, high, count = {}, {}, {}

    def add(column):
        for net in column:
            if net in SUPPLIES:
                continue
            if net in low:
                low[net] = min(low[net], x)
                high[net] = max(high[net], x)
                count[net] += 1
            else:
                low[net] = high[net] = x
                count[net] = 1

    previous = None
    position = 0.0
    for slot in sequence:
        present = [devices[name] if name else None for name in slot]
        length = next(device for device in present if device)["l"]
        ends_now = [ends(device, flips[name]) if name else None for name, device in zip(slot, present)]
        if previous is None:
            position = contacted(length)
            x = 0.0
            add({end[0] for end in ends_now if end})
        else:
            needs, left_column, right_column = [], set(), set()
            for index in (0, 1):
                left, right = previous_devices[index], present[index]
                if left and right:
                    net = previous_ends[index][1]
                    same = net == ends_now[index][0] and left["kind"] == right["kind"]
                    if same and netlist.internal(net) and left["w"] == right["w"]:
                        needs.append(left["l"] / 2 + BARE + right["l"] / 2)
                    elif same:
                        needs.append(contacted(left["l"]) + contacted(right["l"]))
                        left_column.add(net)
                    else:
                        needs.append(contacted(left["l"]) + BREAK + contacted(right["l"]))
                        left_column.add(net)
                        right_column.add(ends_now[index][0])
                elif left or right:
                    needs.append(contacted(previous_length) + contacted(length))
                    if left:
                        left_column.add(previous_ends[index][1])
                    else:
                        right_column.add(ends_now[index][0])
            gap = max(needs)
            x = previous_position + contacted(previous_length)
            if gap > contacted(previous_length) + contacted(length) + 1e-6:
                add(left_column)
                x = previous_position + gap - contacted(length)
                add(right_column)
            else:
                add(left_column | right_column)
            position = previous_position + gap
        x = position
        add({device["gate"] for device in present if device})
        previous, previous_devices, previous_ends = slot, present, ends_now
        previous_position, previous_length = position, length
    x = position + contacted(previous_length)
    add({end[1] for end in previous_ends if end})

    total = 0.0
    events = []
    for net in low:
        weight = WEIGHT.get(net, INTERNAL if netlist.internal(net) else 1)
        total += weight * (high[net] - low[net] + 1.5 * count[net])
        if high[net] > low[net]:
            events += [(low[net] - 0.3, 1), (high[net] + 0.3, -1)]
    events.sort()
    density = level = 0
    for where, change in events:
        level += change
        density = max(density, level)
    return total + 0.2 * position + DENSITY * density


def fits(netlist, slot):
    if not all(slot):
        return True
    low, high = (netlist.devices[name] for name in slot)
    return low["gate"] == high["gate"] and low["l"] == high["l"]


def place(netlist, pairs, steps=30000, seed=7):
    """Slot order and device flips by annealing, least weighted span of the signal nets."""
    generator = random.Random(seed)
    sequence = list(pairs)
    flips = {name: False for pair in pairs for name in pair if name}
    current = cost(netlist, sequence, flips)
    best = (current, list(sequence), dict(flips))
    for step in range(steps):
        temperature = HEAT * (1 - step / steps) + 0.01
        trial, trial_flips = list(sequence), dict(flips)
        move = generator.random()
        i, j = sorted(generator.sample(range(len(trial)), 2))
        if move < 0.3:
            trial[i], trial[j] = trial[j], trial[i]
        elif move < 0.55:
            trial[i:j + 1] = reversed(trial[i:j + 1])
            for pair in trial[i:j + 1]:
                for name in pair:
                    if name:
                        trial_flips[name] = not trial_flips[name]
        elif move < 0.7:
            trial.insert(j, trial.pop(i))
        elif move < 0.8:
            # partners exchanged between two columns, which also joins two lone devices
            row = generator.randrange(2)
            first, second = list(trial[i]), list(trial[j])
            first[row], second[row] = second[row], first[row]
            if not (fits(netlist, first) and fits(netlist, second)):
                continue
            trial[i], trial[j] = tuple(first), tuple(second)
            trial = [slot for slot in trial if any(slot)]
        else:
            name = generator.choice([name for name in trial[i] if name])
            trial_flips[name] = not trial_flips[name]
        value = cost(netlist, trial, trial_flips)
        if value < current or generator.random() < math.exp((current - value) / temperature):
            sequence, flips, current = trial, trial_flips, value
            if value < best[0]:
                best = (value, list(trial), dict(trial_flips))
    return best[1], best[2]


# CHANNEL
def route(nets):
    """Track extent of each net that needs one; the nets each must lie above are added later."""
    spans, below = {}, {}
    wanted = {net for net, columns in nets.items() if len(columns) > 1 or net in PORTS + PROBES}
    for net in wanted:
        xs = list(nets[net])
        left, right = min(xs) - REACH, max(xs) + REACH
        if right - left < SEGMENT:
            middle = (left + right) / 2
            left, right = middle - SEGMENT / 2, middle + SEGMENT / 2
        spans[net] = (snap(left), snap(right))
        below[net] = []
    return spans, below, wanted


def crowding(spans):
    """Most track segments over one point, the least number of tracks."""
    events = sorted([(left, 1) for left, right in spans.values()] + [(right + 0.14, -1) for left, right in spans.values()])
    level = most = 0
    for where, change in events:
        level += change
        most = max(most, level)
    return most


def assign(spans, below):
    """Track of each net by the constrained left-edge rule, or None on a cyclic constraint."""
    tracks = {}
    track = 0
    for attempt in range(200):
        if len(tracks) == len(spans):
            return tracks
        ready = [net for net in spans if net not in tracks
                 and all(other in tracks and tracks[other] <= track - gap for other, gap in below[net])]
        if not ready and all(any(other not in tracks for other, gap in below[net])
                             for net in spans if net not in tracks):
            return None
        end = -1e9
        for net in sorted(ready, key=lambda net: spans[net][0]):
            if spans[net][0] >= end + 0.14:
                tracks[net] = track
                end = spans[net][1]
        track += 1
    return None


def channel_cost(spans, tracks, verticals):
    """Estimated channel wiring in fF: poly and li1 up to each track, and tracks side by side."""
    items, windows = verticals
    tops = [max([tracks[net] for net in members if net in tracks], default=0) for members in windows]
    total = 0.0
    for net, row, factor, island in items:
        if net not in tracks:
            continue
        if row == 0:
            total += factor * (tracks[net] * PITCH + FIRST)
        else:
            total += factor * ((tops[island] - tracks[net]) * PITCH + LAST)
    by_track = {}
    for net, track in tracks.items():
        by_track.setdefault(track, []).append(net)
    for track, members in by_track.items():
        for net in members:
            left, right = spans[net]
            for other in by_track.get(track + 1, []):
                total += 0.03 * max(0.0, min(right, spans[other][1]) - max(left, spans[other][0]))
    return total


def verticals(netlist, sequence, gates, strips, placed, shares, nets):
    """Poly and li1 runs between the rows and the tracks, and the nets near each PMOS island."""
    groups = islands(sequence, shares)
    island = {name: index for index, group in enumerate(groups) for name in group}
    windows = []
    for group in groups:
        left = min(placed[name][1] for name in group) - WINDOW
        right = max(placed[name][2] for name in group) + WINDOW
        windows.append({net for net, columns in nets.items() if any(left <= x <= right for x in columns)})
    items = []
    for slot in sequence:
        for row, name in enumerate(slot):
            if name:
                items.append((netlist.devices[name]["gate"], row, 0.126, island.get(name)))
    for x, row, net, stub, owner in strips:
        if stub and net not in SUPPLIES:
            items.append((net, row, 0.088, island.get(owner)))
    return items, windows


def refine(spans, below, tracks, vertical, steps=20000, seed=3):
    """Nets moved between the tracks in use, so long neighbours and long stubs are fewer."""
    generator = random.Random(seed)
    count = max(tracks.values()) + 1
    above = {net: [] for net in spans}
    for net, lower in below.items():
        for other, gap in lower:
            above[other].append((net, gap))
    names = sorted(spans)

    def allowed(net, track, placing):
        left, right = spans[net]
        for other, where in placing.items():
            if other != net and where == track and left < spans[other][1] + 0.14 and spans[other][0] < right + 0.14:
                return False
        return (all(placing[other] <= track - gap for other, gap in below[net])
                and all(placing[other] >= track + gap for other, gap in above[net]))

    current = channel_cost(spans, tracks, vertical)
    best = (current, dict(tracks))
    for step in range(steps):
        temperature = 0.3 * (1 - step / steps) + 0.002
        net = generator.choice(names)
        track = generator.randrange(count)
        if track == tracks[net] or not allowed(net, track, tracks):
            continue
        trial = dict(tracks)
        trial[net] = track
        value = channel_cost(spans, trial, vertical)
        if value < current or generator.random() < math.exp((current - value) / temperature):
            tracks, current = trial, value
            if value < best[0]:
                best = (value, dict(trial))

    # empty tracks below the lowest used one are dropped
    lowest = min(best[1].values())
    return {net: track - lowest for net, track in best[1].items()}


def columns_of(netlist, sequence, gates, strips):
    """Every column: x -> (kind, NMOS-side net, PMOS-side net)."""
    columns = {}
    for position, slot in enumerate(sequence):
        nets = [netlist.devices[name]["gate"] if name else None for name in slot]
        columns[snap(gates[position])] = ("gate", nets[0], nets[1])
    joins = supply_joins(strips)
    for x, index, net, stub, owner in strips:
        if not stub or (net in SUPPLIES and (x, index) not in joins):
            continue
        kind, low, high = columns.get(x, ("strip", None, None))
        if index == 0:
            low = net
        else:
            high = net
        columns[x] = (kind, low, high)
    return columns


def constraints(columns, wanted, below):
    for x, (kind, low, high) in columns.items():
        if low in wanted and high in wanted and low != high:
            below[high].append((low, 2 if kind == "gate" else 1))


# DRAWING
def licons(drawing, x, y0, y1):
    """Licons over a strip between y0 and y1, li1 over them; returns the li1 extent."""
    height = y1 - y0
    count = max(1, int((height - 0.12 - CUT) / LICON_PITCH + 1e-6) + 1)
    start = y0 + snap((height - (count - 1) * LICON_PITCH - CUT) / 2)
    for k in range(count):
        drawing.cut("licon", x, start + k * LICON_PITCH + CUT / 2, CUT)
    low, high = start - 0.08, start + (count - 1) * LICON_PITCH + CUT + 0.08
    drawing.box("li1", x - CUT / 2, low, x + CUT / 2, high)
    return low, high


def gate_contact(drawing, x, y, length):
    width = max(PAD_WIDTH, length)
    drawing.box("poly", x - width / 2, y - PAD / 2, x + width / 2, y + PAD / 2)
    drawing.cut("licon", x, y, CUT)
    drawing.box("li1", x - CUT / 2, y - 0.165, x + CUT / 2, y + 0.165)


def islands(sequence, shares):
    """PMOS devices grouped by the diffusion they share."""
    groups = []
    for position, slot in enumerate(sequence):
        if not slot[1]:
            continue
        if position and sequence[position - 1][1] and shares[position - 1].get(1) in ("bare", "shared"):
            groups[-1].append(slot[1])
        else:
            groups.append([slot[1]])
    return groups


def floors(sequence, shares, placed, nets, tracks):
    """Lower edge of each PMOS diffusion, just above the highest track reached near it."""
    highest = {}
    for net, track in tracks.items():
        for x in nets[net]:
            highest[x] = max(highest.get(x, 0), track)
    floor = {}
    for island in islands(sequence, shares):
        left = min(placed[name][1] for name in island) - WINDOW
        right = max(placed[name][2] for name in island) + WINDOW
        top = max([track for x, track in highest.items() if left <= x <= right], default=0)
        for name in island:
            floor[name] = snap(FIRST + top * PITCH + LAST)
    return floor


def build(path, steps=60000):
    devices = read_devices(SCHEMATIC)
    netlist = Netlist(devices)
    frontend.PORTS = PORTS
    frontend.PROBES = PROBES

    # PLACEMENT AND ROUTING
    # A constraint cycle in the channel is rare; another seed is tried then.
    # Each seed's annealing is independent, so the first four run side by side.
    def candidates():
        with multiprocessing.Pool(len(SEEDS)) as pool:
            placements = pool.starmap(place, [(netlist, slots(devices), steps, seed) for seed in SEEDS])
        first = [(cost(netlist, sequence, flips), seed, sequence, flips)
                 for seed, (sequence, flips) in zip(SEEDS, placements)]
        yield from sorted(first, key=lambda item: item[:2])
        for seed in SPARE_SEEDS:
            yield (None, seed) + place(netlist, slots(devices), steps=steps, seed=seed)

    for value, seed, sequence, flips in candidates():
        gates, strips, shares, placed = arrange(netlist, sequence, flips)
        nets = terminals(netlist, sequence, gates, strips)
        columns = columns_of(netlist, sequence, gates, strips)
        spans, below, wanted = route(nets)
        constraints(columns, wanted, below)
        tracks = assign(spans, below)
        if tracks is not None:
            vertical = verticals(netlist, sequence, gates, strips, placed, shares, nets)
            tracks = refine(spans, below, tracks, vertical)
            break
    else:
        raise RuntimeError("no channel routing without a cycle")

    used = max(tracks.values()) + 1
    level = {net: snap(FIRST + tracks[net] * PITCH) for net in tracks}
    floor = floors(sequence, shares, placed, nets, tracks)
    widest_n = max(device["w"] for device in devices.values() if side(device) == "n")
    highest = max(floor[name] + devices[name]["w"] for name in floor)

    drawing = frontend.Drawing()
    drawing.top.name = "hit_shaper"

    left_end = min(item[1] for item in placed.values()) - 0.1
    right_end = max(item[2] for item in placed.values()) + 0.1

    # DEVICES
    # Both rows are aligned on the channel, so the narrow devices' stubs stay short.
    for name, (g, left, right) in placed.items():
        device = devices[name]
        w, length = device["w"], device["l"]
        if side(device) == "n":
            y0, y1 = -w, 0.0
        else:
            y0, y1 = floor[name], floor[name] + w
        drawing.box("diff", left, y0, right, y1)
        if device["kind"] != "p":
            drawing.box("nsdm", left - 0.125, y0 - 0.125, right + 0.125, y1 + 0.125)
        else:
            # one implant block over the PMOS row, because islands at different floors leave
            # steps and slivers under the implant's width and spacing
            drawing.box("psdm", left_end - 0.125, min(floor.values()) - 0.125, right_end + 0.125, highest + 0.125)
        if device["kind"] == "nlvt":
            drawing.box("lvtn", left - 0.18, y0 - 0.18, right + 0.18, y1 + 0.18)
        net = device["gate"]
        contact = level.get(net)
        reach = contact if contact else FIRST
        if side(device) == "n":
            drawing.box("poly", g - length / 2, y0 - OVERHANG, g + length / 2, reach)
        else:
            drawing.box("poly", g - length / 2, reach, g + length / 2, y1 + OVERHANG)
        if contact:
            gate_contact(drawing, g, contact, length)

    # STRIPS
    rail_n = snap(-widest_n - TAP_GAP - TAP / 2)
    rail_p = snap(highest + TAP_GAP + TAP / 2)
    reached = {}
    joins = supply_joins(strips)
    for x, index, net, stub, owner in strips:
        device = devices[owner]
        y0, y1 = (-device["w"], 0.0) if index == 0 else (floor[owner], floor[owner] + device["w"])
        low, high = licons(drawing, x, y0, y1)
        reached.setdefault((x, index), []).append((low, high))
    for (x, index), extents in reached.items():
        low = min(extent[0] for extent in extents)
        high = max(extent[1] for extent in extents)
        net = next(net for sx, sindex, net, stub, owner in strips if sx == x and sindex == index)
        stubbed = any(stub for sx, sindex, n, stub, owner in strips if sx == x and sindex == index)
        # A supply strip on the far row from its rail (an NMOS follower's drain on vdd) reaches
        # a track, which also lands on the nearest strip of that supply on its own row.
        own_rail = net in SUPPLIES and (net == "vss") == (index == 0)
        if own_rail and index == 0:
            drawing.box("li1", x - CUT / 2, rail_n, x + CUT / 2, high)
        elif own_rail:
            drawing.box("li1", x - CUT / 2, low, x + CUT / 2, rail_p)
        if net in SUPPLIES and (x, index) not in joins:
            pass
        elif stubbed and net in level:
            y = level[net]
            if index == 0:
                drawing.box("li1", x - CUT / 2, low, x + CUT / 2, y + CUT / 2)
            else:
                drawing.box("li1", x - CUT / 2, y - CUT / 2, x + CUT / 2, high)
        elif stubbed and net in nets and len(nets[net]) == 1 and nets[net][x] == {0, 1}:
            # both rows' ends of one node in one column, joined straight across
            if index == 0:
                owner = next(owner for sx, sindex, n, s, owner in strips if sx == x and sindex == 1)
                drawing.box("li1", x - CUT / 2, low, x + CUT / 2, floor[owner] + 0.2)

    # bridged strips of one node across a diffusion gap in the other row
    for x, index, net, stub, owner in strips:
        if stub:
            continue
        partner = max(sx for sx, sindex, n, s, o in strips if sindex == index and n == net and s and sx < x)
        low = -0.21 - CUT / 2 if index == 0 else floor[owner] + 0.21 - CUT / 2
        drawing.box("li1", partner - CUT / 2, low, x + CUT / 2, low + CUT)

    # npc around each poly pad, and over the gap between two pads closer than its spacing
    pads = sorted({(snap(gates[position]), level[devices[name]["gate"]]) for position, slot in enumerate(sequence)
                   for name in slot if name and devices[name]["gate"] in level})
    for x, y in pads:
        drawing.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    for first, (x, y) in enumerate(pads):
        for other, z in pads[first + 1:]:
            if other - x - 0.37 < 0.27 and abs(z - y) - 0.37 < 0.27:
                drawing.box("npc", x - 0.185, min(y, z) - 0.185, other + 0.185, max(y, z) + 0.185)

    # TRACKS
    for net, track in tracks.items():
        left, right = spans[net]
        y = level[net]
        drawing.box("met1", left, y - WIRE / 2, right, y + WIRE / 2)
        # landings closer than the metal spacing are drawn as one, so no notch is left between them
        pads = []
        for x in sorted(nets[net]):
            drawing.cut("mcon", x, y, CUT)
            if pads and x - REACH - pads[-1][1] < 0.14:
                pads[-1][1] = x + REACH
            else:
                pads.append([x - REACH, x + REACH])
        for low, high in pads:
            drawing.box("met1", max(left, low), y - LANDING / 2, min(right, high), y + LANDING / 2)
        if net in PORTS + PROBES:
            drawing.text("met1", net, (left + right) / 2, y)

    # TAPS AND RAILS
    for net, y, kind in (("vss", rail_n, "psdm"), ("vdd", rail_p, "nsdm")):
        drawing.box("tap", left_end, y - TAP / 2, right_end, y + TAP / 2)
        drawing.box(kind, left_end - 0.125, y - TAP / 2 - 0.125, right_end + 0.125, y + TAP / 2 + 0.125)
        drawing.box("li1", left_end + 0.04, y - CUT / 2, right_end - 0.04, y + CUT / 2)
        count = int((right_end - left_end - 0.24 - CUT) / LICON_PITCH) + 1
        for k in range(count):
            drawing.cut("licon", left_end + 0.12 + CUT / 2 + k * LICON_PITCH, y, CUT)
        count = int((right_end - left_end - 0.24 - CUT) / 0.72) + 1
        for k in range(count):
            drawing.cut("mcon", left_end + 0.12 + CUT / 2 + k * 0.72, y, CUT)
        drawing.box("met1", left_end, y - RAIL / 2, right_end, y + RAIL / 2)
        drawing.text("met1", net, (left_end + right_end) / 2, y)
    drawing.box("nwell", left_end - 0.18, min(floor.values()) - 0.18, right_end + 0.18, rail_p + TAP / 2 + 0.18)

    drawing.finish()

    bbox = drawing.top.bbox()
    drawing.top.shapes(drawing.index["boundary"]).insert(bbox.enlarged(500, 500))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)
    print(f"{path}: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um, {len(sequence)} gate columns, "
          f"{used} tracks, density {crowding(spans)}, seed {seed}")


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/hit_shaper.gds"
    build(target)
    if len(sys.argv) > 2:
        frontend.picture(target, sys.argv[2], size=(900, 320))
