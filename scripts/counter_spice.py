#!/usr/bin/env python3
import os
import re
import sys

SUBCKT_PORTS = ["hit_n", "inhibit", "rst_n", "count3", "count2", "count1", "count0", "vdd", "vss"]
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = rf"{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?"
CONSTANT = r"1'[bh][01]"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?({IDENTIFIER})\s*;$")
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\(([^)]*)\)\s*;$")
ASSIGN = re.compile(rf"^assign\s+({BIT})\s*=\s*({BIT}|{CONSTANT})\s*;$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)\s*;$", re.S)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\(\s*({BIT}|{CONSTANT})?\s*\)$")


class NetlistError(Exception):
    pass


def spice_name(bit):
    bit = bit.strip()
    if bit.startswith("\\"):
        bit = bit[1:]
    match = re.fullmatch(r"(.+?)\s*\[\s*(\d+)\s*\]", bit)
    if match:
        bit = match.group(1) + match.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", bit)


def read_kit_pins(path):
    if not os.path.isfile(path):
        raise NetlistError(f"kit SPICE file not found: {path}")
    pins = {}
    current = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and current:
                pins[current].extend(line[1:].split())
                continue
            current = None
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                current = fields[1]
                pins[current] = fields[2:]
    return pins


# VERILOG STATEMENTS
def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    buffer = []
    line_number = 1
    start = 1
    for index, character in enumerate(text):
        if character == "\n":
            line_number += 1
        if not buffer and character.isspace():
            start = line_number
            continue
        buffer.append(character)
        joined = "".join(buffer).strip()
        if character == ";" or joined == "endmodule":
            yield start, " ".join(joined.split())
            buffer = []
            start = line_number
    leftover = "".join(buffer).strip()
    if leftover:
        yield start, leftover


def parse_netlist(path):
    if not os.path.isfile(path):
        raise NetlistError(f"netlist not found: {path}")
    with open(path) as handle:
        text = handle.read()

    module = None
    ports = {}
    instances = []
    aliases = []
    ended = False
    for line, statement in statements(text):
        if ended:
            raise NetlistError(f"{path}:{line}: text after endmodule: {statement!r}")
        if statement == "endmodule":
            ended = True
            continue
        match = MODULE.match(statement)
        if match:
            if module is not None:
                raise NetlistError(f"{path}:{line}: more than one module")
            module = match.group(1)
            continue
        if module is None:
            raise NetlistError(f"{path}:{line}: statement before module: {statement!r}")
        match = DECLARATION.match(statement)
        if match:
            kind, msb, lsb, name = match.groups()
            if kind == "inout":
                raise NetlistError(f"{path}:{line}: inout port {name} is not supported")
            if kind in ("input", "output"):
                if msb is None:
                    ports[spice_name(name)] = kind
                else:
                    low, high = sorted((int(msb), int(lsb)))
                    for bit in range(low, high + 1):
                        ports[spice_name(f"{name}[{bit}]")] = kind
            continue
        match = ASSIGN.match(statement)
        if match:
            aliases.append((line, match.group(1), match.group(2)))
            continue
        match = INSTANCE.match(statement)
        if match:
            cell, name, body = match.groups()
            connections = {}
            for item in (part.strip() for part in body.split(",")):
                pin = CONNECTION.match(item)
                if not pin:
                    raise NetlistError(f"{path}:{line}: cannot parse connection {item!r} of {name}")
                connections[pin.group(1)] = pin.group(2)
            instances.append((line, cell, spice_name(name), connections))
            continue
        raise NetlistError(f"{path}:{line}: cannot parse {statement!r}")

    if module is None or not ended:
        raise NetlistError(f"{path}: no complete module found")
    return module, ports, instances, aliases


# NET RESOLUTION
def resolve_nets(path, ports, instances, aliases):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def constant(value):
        return "vdd" if value.endswith("1") else "vss"

    for line, left, right in aliases:
        left = spice_name(left)
        right = constant(right) if re.fullmatch(CONSTANT, right) else spice_name(right)
        a, b = find(left), find(right)
        if a == b:
            continue
        keep = [net for net in (a, b) if net in ports or net in ("vdd", "vss")]
        if len(keep) == 2:
            raise NetlistError(f"{path}:{line}: assign joins two ports or supplies ({a}, {b})")
        if keep:
            other = b if keep[0] == a else a
            parent[other] = keep[0]
        else:
            parent[b] = a

    def net_of(bit, instance, pin):
        if bit is None:
            return f"nc_{instance}_{pin}"
        if re.fullmatch(CONSTANT, bit):
            return constant(bit)
        return find(spice_name(bit))

    return net_of


# ROUTED WIRING
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


def parse_spef(path):
    if not os.path.isfile(path):
        raise NetlistError(f"SPEF not found: {path}")
    names = {}
    totals = []
    unit = None
    section = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "*C_UNIT":
                if len(fields) != 3 or fields[2].upper() not in UNITS:
                    raise NetlistError(f"{path}:{number}: cannot read the capacitance unit {line.strip()!r}")
                unit = float(fields[1]) * UNITS[fields[2].upper()]
            elif fields[0] == "*NAME_MAP":
                section = "names"
            elif fields[0] == "*D_NET":
                section = None
                try:
                    totals.append((number, fields[1], float(fields[2])))
                except (IndexError, ValueError):
                    raise NetlistError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
            elif section == "names":
                if fields[0].startswith("*") and len(fields) == 2:
                    names[fields[0]] = fields[1]
                elif fields[0].startswith("*"):
                    section = None
                else:
                    raise NetlistError(f"{path}:{number}: cannot parse name map line {line.strip()!r}")
    if unit is None:
        raise NetlistError(f"{path}: no *C_UNIT line")
    if not totals:
        raise NetlistError(f"{path}: no *D_NET section")
    wiring = []
    for number, key, total in totals:
        name = names.get(key, key)
        if name.startswith("*"):
            raise NetlistError(f"{path}:{number}: net {key} is not in the name map")
        wiring.append((number, name.replace("\\", ""), total * unit))
    return wiring


def convert(netlist_path, output_path, kit_path, spef_path=None):
    module, ports, instances, aliases = parse_netlist(netlist_path)
    if module != "counter":
        raise NetlistError(f"{netlist_path}: top module is {module}, expected counter")
    expected = set(SUBCKT_PORTS) - {"vdd", "vss"}
    if set(ports) != expected:
        raise NetlistError(f"{netlist_path}: ports {sorted(ports)} differ from {sorted(expected)}")
    kit = read_kit_pins(kit_path)
    net_of = resolve_nets(netlist_path, ports, instances, aliases)

    used = set()
    lines = [
        f"* Generated by scripts/counter_spice.py from the gate-level netlist {netlist_path}",
        ".subckt counter " + " ".join(SUBCKT_PORTS),
    ]
    for line, cell, name, connections in instances:
        if cell not in kit:
            raise NetlistError(f"{netlist_path}:{line}: cell {cell} is not in {kit_path}")
        nodes = []
        for pin in kit[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                nodes.append(net_of(connections[pin], name, pin))
            else:
                raise NetlistError(f"{netlist_path}:{line}: pin {pin} of {name} ({cell}) is not connected")
        unknown = set(connections) - set(kit[cell])
        if unknown:
            raise NetlistError(f"{netlist_path}:{line}: {name} ({cell}) has no pin {', '.join(sorted(unknown))}")
        lines.append(f"x{name} " + " ".join(nodes) + f" {cell}")
        used.update(nodes)

    # Each routed net's total capacitance from the SPEF goes to vss, coupling included.
    if spef_path is not None:
        lines[0] += f", with the wiring of {spef_path}"
        lines.append("* ROUTED WIRING")
        wiring = {}
        for number, name, capacitance in parse_spef(spef_path):
            net = net_of(name, "spef", "net")
            if net not in used:
                raise NetlistError(f"{spef_path}:{number}: net {name} is not in {netlist_path}")
            wiring[net] = wiring.get(net, 0.0) + capacitance
        for net, capacitance in wiring.items():
            lines.append(f"cwire_{net} {net} vss {capacitance * 1e15:.4g}f")
    lines.append(".ends counter")

    with open(output_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return sorted({cell for _, cell, _, _ in instances})


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: counter_spice.py NETLIST.v OUTPUT.spice [WIRING.spef]", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("counter_spice.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        spef = argv[3] if len(argv) == 4 else None
        cells = convert(argv[1], argv[2], os.path.join(pdk_root, KIT_SPICE), spef)
    except (NetlistError, OSError) as error:
        print(f"counter_spice.py: error: {error}", file=sys.stderr)
        if os.path.exists(argv[2]):
            os.remove(argv[2])
        return 1
    print("counter_spice.py: cells " + " ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
