#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "counter"
RTL = ROOT / "rtl" / "counter.sv"
ROUTED = ROOT / "build" / "counter" / "flow" / "results" / "sky130hd" / "counter" / "base" / "6_final.v"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
OUTPUT_BITS = 4


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer printed as 'name = N' in a simulator's output."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"unreadable {name}: {found[0]!r}")
    return int(found[0])


def run(command, log_path, cwd=None):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log_path}")
    return result.stdout


# VERILATOR BENCH OF THE RTL
def rtl_bench(work):
    build = work / "verilator"
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wall",
         "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL",
         # binary[i] reads binary[i + 1] from the same always_comb, in order
         "-Wno-ALWCOMBORDER",
         "--top-module", "counter_tb", "--Mdir", build, "--build-jobs", "2",
         RTL, BENCH / "counter_reference.sv", BENCH / "counter_tb.sv"],
        work / "verilator_build.log")
    output = run([build / "Vcounter_tb"], work / "verilator_run.log")
    if figure(output, "events") < 10000:
        raise BenchError("the random sequence is shorter than 10,000 events")
    return figure(output, "failures")


# ICARUS RESET TEST
def reset_test(work, label, sources, defines=()):
    image = work / f"reset_{label}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", image, BENCH / "reset_test.v", *sources],
        work / f"reset_{label}_build.log")
    output = run(["vvp", "-N", image], work / f"reset_{label}.log")
    if figure(output, "start_unknown") != OUTPUT_BITS:
        raise BenchError(f"{label}: outputs were known before reset, so the test shows nothing")
    return figure(output, "unknown_bits"), figure(output, "wrong_bits")


def reset_tests(work):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    for path in (ROUTED, kit / "primitives.v", kit / "sky130_fd_sc_hd.v"):
        if not path.is_file():
            raise BenchError(f"{path} not found (make counter builds the routed netlist)")
    return {
        "rtl": reset_test(work, "rtl", [RTL]),
        "routed": reset_test(work, "routed", [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", ROUTED],
                             ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
    }


# COUNTER AROUND THE MODEL
def model_bench(work):
    directory = work / "model"
    directory.mkdir(exist_ok=True)
    output = run([sys.executable, ROOT / "benches" / "model_counter.py", "--directory", directory],
                 work / "model_counter.log")
    return figure(output, "failures")


# Each part returns its failures, which add up to the bench's total.
FAILURE_PARTS = [
    ("rtl", rtl_bench),
    ("model", model_bench),
]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "counter" / "bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = 0
        for name, part in FAILURE_PARTS:
            count = part(work)
            print(f"{name}_failures = {count}")
            failures += count
        unknown_bits = 0
        for label, (unknown, wrong) in reset_tests(work).items():
            print(f"reset_{label}_unknown_bits = {unknown}")
            print(f"reset_{label}_wrong_bits = {wrong}")
            unknown_bits += unknown
            failures += wrong
    except (BenchError, OSError) as error:
        print(f"counter_bench.py: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_bits = {unknown_bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
