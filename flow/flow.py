#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "counter.sdc"
KIT_LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RESULTS = "results/sky130hd/counter/base"
ROUTE_METRICS = "logs/sky130hd/counter/base/5_2_route.json"
DERATE = 0.05


class FlowError(Exception):
    pass


# FLOW
def corner_libraries(config=CONFIG):
    """Liberty file of each flow corner, as config.mk names it."""
    text = Path(config).read_text()
    libraries = {}
    for corner in ("slow", "fast"):
        match = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=\s*\$\(KIT_LIB_DIR\)/(\S+)\s*$", text, re.M)
        if not match:
            raise FlowError(f"{config}: no {corner.upper()}_LIB_FILES in the kit's library folder")
        libraries[corner] = match.group(1)
    return libraries


def route(work, netlist, cores):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"SYNTH_NETLIST_FILES={Path(netlist).resolve()}", f"NUM_CORES={cores}"]
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("flow failed with exit code {}:\n{}".format(result.returncode, "\n".join(tail)))
    for name in ("6_final.v", "6_final.spef", "6_final.gds"):
        if not (work / RESULTS / name).is_file():
            raise FlowError(f"flow left no {RESULTS}/{name}")
    return work / RESULTS


# TIMING
def sta_script(results, library):
    return "\n".join([
        f"read_liberty {library}",
        f"read_verilog {results / '6_final.v'}",
        "link_design counter",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results / '6_final.spef'}",
        f"set_timing_derate -early {1 - DERATE:.2f}",
        f"set_timing_derate -late {1 + DERATE:.2f}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "report_check_types -min_pulse_width -verbose -digits 4",
        "report_checks -path_delay min_max -digits 4",
        "",
    ])


def parse_sta(text):
    """Setup and hold slack and the clock pulse width check from one OpenSTA log (ns)."""
    figures = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {name} slack {found[0]!r}") from None
        if abs(figures[name]) > 1e6:
            raise FlowError(f"{name} slack {found[0]} means no constrained path")
    width = re.search(r"Check: sequential_clock_pulse_width\n(?s:.*?)"
                      r"^\s+(-?[\d.]+)\s+required pulse width \((high|low)\)\n"
                      r"\s+(-?[\d.]+)\s+actual pulse width\n.*?\n"
                      r"\s+(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", text, re.M)
    if not width:
        raise FlowError("no clock pulse width check in the report")
    figures["pulse_required"] = float(width.group(1))
    figures["pulse_level"] = width.group(2)
    figures["pulse_actual"] = float(width.group(3))
    figures["pulse_slack"] = float(width.group(4))
    if abs(figures["pulse_slack"] - (figures["pulse_actual"] - figures["pulse_required"])) > 2e-4:
        raise FlowError("pulse width slack does not equal actual minus required width")
    return figures


def time_corner(results, library, log_path):
    script = Path(log_path).with_suffix(".tcl")
    script.write_text(sta_script(Path(results), library))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed with exit code {result.returncode}, see {log_path}")
    if re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise FlowError(f"OpenSTA reported an error, see {log_path}")
    return parse_sta(result.stdout)


def worst(figures_by_corner, name):
    corner = min(figures_by_corner, key=lambda key: figures_by_corner[key][name])
    return figures_by_corner[corner][name], corner


# ROUTE
def route_violations(metrics_path):
    path = Path(metrics_path)
    if not path.is_file():
        raise FlowError(f"no route metrics at {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    counts = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"),
                      ("antenna", "detailedroute__antenna__violating__nets")):
        if not isinstance(metrics.get(key), int):
            raise FlowError(f"route metrics have no integer {key}")
        counts[name] = metrics[key]
    return counts


# COMMANDS
def bench(arguments):
    work = Path(os.environ.get("SIGNOFF_DIR", "build/flow_bench")) / "flow"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    results = route(work, arguments.netlist, arguments.cores)

    by_corner = {}
    for corner, library in corner_libraries().items():
        by_corner[corner] = time_corner(results, os.path.join(pdk_root, KIT_LIB_DIR, library),
                                        work / f"sta_{corner}.log")
    violations = route_violations(work / ROUTE_METRICS)

    for corner, figures in by_corner.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
        print(f"pulse_width_slack_{corner}_ns = {figures['pulse_slack']:.4f}")
        print(f"pulse_width_required_{corner}_ns = {figures['pulse_required']:.4f}")
    setup, setup_corner = worst(by_corner, "setup")
    hold, hold_corner = worst(by_corner, "hold")
    pulse, pulse_corner = worst(by_corner, "pulse_slack")
    print(f"worst setup at {setup_corner}, hold at {hold_corner}, clock pulse width at {pulse_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"pulse_width_slack_ns = {pulse:.4f}")
    print(f"antenna_violations = {violations['antenna']}")
    print(f"route_violations = {violations['drc']}")
    return 0


def picture(arguments):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp"))
    view.set_config("text-visible", "false")
    shown = {(66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}  # poly, li1, met1 to met3
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, 400, 400)
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="flow.py")
    commands = parser.add_subparsers(dest="command", required=True)
    route_command = commands.add_parser("route", help="route the counter in WORK")
    route_command.add_argument("work")
    bench_command = commands.add_parser("bench", help="route in $SIGNOFF_DIR and print slack and violations")
    picture_command = commands.add_parser("picture", help="draw the routed GDS into a PNG")
    picture_command.add_argument("gds")
    picture_command.add_argument("png")
    for command in (route_command, bench_command):
        command.add_argument("--netlist", default=str(ROOT / "build" / "counter" / "counter_synth.v"))
        command.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "route":
            print(route(arguments.work, arguments.netlist, arguments.cores))
            return 0
        if arguments.command == "bench":
            return bench(arguments)
        return picture(arguments)
    except (FlowError, OSError, KeyError) as error:
        print(f"flow.py: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
