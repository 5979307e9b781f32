import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as bench  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from simulation.ngspice import SimulationError  # noqa: E402

# Typical parameters, as printed by the model bench at tt_27C_1v80 on the
# extracted core and shaper (signoff sim signoff/channel.toml model, commit
# f51334b, 2026-12-25). The sequence below stays clear of the trip and of the
# pair limit, so no reading depends on the corner. The shaper keeps its design
# times of 2.6 ns, so that no reading depends on the drawn shaper's times
# either.
TYPICAL = bench.Parameters(
    gm_cg=0.6870e-3, a_amp=5.345, tau_amp=0.6974e-9, c_in=292.37e-15, i_cg_max=4e-3, i_trip=14.7372e-6,
    i_hyst=2.0582e-6, c_x=69.323e-15, v_m=0.9235, v_high=1.1043, v_slope_high=0.0762, v_slope_low=0.0524,
    v_gain=0.1244, tau_gate=0.1784e-9, q_kick=34.70e-15, tau_store=0.1e-9, tau_kick=2.2436e-9,
    tau_shaper=0.2175e-9, shaper=1)
SUPPLY_V = 1.8
VREF_V = 0.5

FIRST_NS = 40.0
SPACING_NS = 50.0  # 20 MHz
CLOSE_PAIR_NS = 3.0  # well inside the pair limit of 6.65 to 7 ns
WIDE_PAIR_NS = 15.0
READ_AFTER_NS = 30.0
STEP_LIMIT_NS = 0.1

NODES = ["vdd", "count3", "count2", "count1", "count0"]


class Sequence:
    """Pulses, inhibit windows and the reading expected after each event."""

    def __init__(self):
        self.starts = []
        self.amplitudes = []
        self.inhibit = []  # (from, to) in ns
        self.checks = []  # (time in ns, expected reading, what)
        self.time = FIRST_NS
        self.count = 0

    def pulse(self, amplitude_ua, counts, what, second_after_ns=None):
        self.starts.append(self.time)
        self.amplitudes.append(amplitude_ua)
        if second_after_ns is not None:
            self.starts.append(self.time + second_after_ns)
            self.amplitudes.append(amplitude_ua)
        self.count = min(15, self.count + counts)
        self.checks.append((self.time + READ_AFTER_NS, self.count, what))
        self.time += SPACING_NS

    def hold(self, length_ns):
        self.inhibit.append((self.time - SPACING_NS / 2, self.time - SPACING_NS / 2 + length_ns))


def sequence():
    plan = Sequence()
    plan.checks.append((FIRST_NS - 5, 0, "after reset"))
    for k in range(4):
        plan.pulse(32.0, 1, f"32 uA pulse {k + 1}")
        plan.pulse(8.0, 0, f"8 uA pulse {k + 1}, below the threshold")
    plan.pulse(32.0, 1, "pair 3 ns apart, inside the dead time", second_after_ns=CLOSE_PAIR_NS)
    plan.pulse(32.0, 2, "pair 15 ns apart", second_after_ns=WIDE_PAIR_NS)
    plan.hold(3 * SPACING_NS)
    for k in range(3):
        plan.pulse(32.0, 0, f"32 uA pulse {k + 1} under inhibit")
    for k in range(2):
        plan.pulse(32.0, 1, f"32 uA pulse {k + 1} after inhibit")
    for k in range(8):
        plan.pulse(40.0, 1, f"40 uA pulse {k + 1} towards saturation")
    plan.pulse(40.0, 0, "40 uA pulse at saturation")
    return plan


def inhibit_points(windows):
    edge = bench.PIN_EDGE_NS
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{start:.3f}n 0", f"{start + edge:.3f}n {{vdd}}", f"{stop:.3f}n {{vdd}}",
                   f"{stop + edge:.3f}n 0"]
    return " ".join(points)


def failures(readings, checks):
    if len(readings) != len(checks):
        raise MeasureError(f"{len(readings)} readings for {len(checks)} checks")
    wrong = []
    for reading, (at, expected, what) in zip(readings, checks):
        if reading != expected:
            wrong.append(f"{what}: read {reading}, expected {expected} at {at:g} ns")
    return wrong


def run(directory):
    os.chdir(directory)
    plan = sequence()
    times, values = measure.trapezoid_sum(np.array(plan.starts) * 1e-9, plan.amplitudes, bench.EDGE_NS * 1e-9,
                                          bench.TOP_NS * 1e-9, bench.EDGE_NS * 1e-9)
    points = " ".join(f"{t * 1e9:.4f}n {v:.5g}" for t, v in zip(times, values))
    detector = ["", "* SEQUENCE", f"vsequence sequence 0 pwl(0 0 {points})", "gsequence in 0 sequence 0 1u"]
    setting = bench.Setting(corner="typical", temp_c=27.0, vdd_v=SUPPLY_V, vref_v=VREF_V, ibias_a=0.0,
                            header=Path(), netlist=Path(), directory=Path(directory))
    lines = bench.model_deck(setting, TYPICAL, detector=detector, inhibit_points=inhibit_points(plan.inhibit))
    runner = bench.open_runner()
    try:
        runner.load(lines, "model_counter.sp")
        stop = plan.checks[-1][0] + 5
        time, traces = runner.transient(stop, STEP_LIMIT_NS, NODES)
    finally:
        runner.simulator.close()
    readings = []
    for at, _, _ in plan.checks:
        levels = [float(np.interp(at * 1e-9, time, traces[f"count{bit}"])) for bit in (3, 2, 1, 0)]
        readings.append(measure.counter_word(levels, float(np.interp(at * 1e-9, time, traces["vdd"]))))
    return failures(readings, plan.checks)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drive the RTL counter from the comparator model.")
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "model")))
    arguments = parser.parse_args(argv)
    try:
        Path(arguments.directory).mkdir(parents=True, exist_ok=True)
        wrong = run(arguments.directory)
    except (bench.BenchError, SimulationError, MeasureError) as error:
        print(f"model_counter: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for line in wrong:
        print(f"model_counter: {line}", file=sys.stderr)
    print(f"failures = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
