import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import procedure  # noqa: E402
from simulation.bench import BenchError, counter_lines, setting_from_environment  # noqa: E402
from simulation.ngspice import NgSpice, SimulationError  # noqa: E402

# The core comes from $SIGNOFF_NETLIST, extracted, so only the channel is included.
INCLUDES = [
    ROOT / "circuits" / "channel.sp",
]
# The counter is its RTL through d_cosim, built by Verilator. An Icarus model
# cannot run again after the reset that starts every staircase.
COUNTER_MODEL = ROOT / "build" / "counter" / "counter_cosim.so"

TRIM_TEMP_C = 27.0
TRIM_VDD_V = 1.8
TEMP_ENDS_C = (0.0, 85.0)
VDD_ENDS_V = (1.7, 1.9)
HOLD_GRID = [(temp_c, vdd_v) for temp_c in TEMP_ENDS_C for vdd_v in VDD_ENDS_V]
TEMP_TOLERANCE_C = 0.01
VDD_TOLERANCE_V = 0.001

THRESHOLD_CODE = 8  # 16 uA from the 2 uA units
# Every staircase starts from the operating point with the supply up and rst_n
# low, so the bias and in are settled at t = 0 and reset is released soon after.
# After a supply ramp the bias needs about 1.3 us to come within 1 mV.
RESET_RELEASE_NS = 10
FIRST_PULSE_NS = 20
PULSE_SPACING_NS = 20
READ_BEFORE_NEXT_NS = 1
PIN_EDGE_NS = 0.2
PULSE_CORNERS = [(0, False), (2, True), (5, True), (7, False)]  # ns from the pulse start, at the amplitude
MAX_STEP_NS = 0.25  # 2 ns put the trip 0.1 uA low against a run held to 20 ps
FLAGS = (procedure.END_OF_RANGE, procedure.NO_BRACKET, procedure.RESIDUAL_UNRESOLVED)


# ENVIRONMENT AND PHASES
@dataclass
class Phase:
    name: str
    temp_c: float
    vdd_v: float


def phases(setting):
    return [Phase("trim", TRIM_TEMP_C, TRIM_VDD_V), Phase("hold", setting.temp_c, setting.vdd_v)]


def grid_share(temp_c):
    """Grid conditions held at a corner: both supply ends at its own temperature, or every
    combination at a corner whose temperature lies inside the range."""
    temps = [end for end in TEMP_ENDS_C if abs(end - temp_c) <= TEMP_TOLERANCE_C] or list(TEMP_ENDS_C)
    return [(end, vdd_v) for end in temps for vdd_v in VDD_ENDS_V]


def grid_name(temp_c, vdd_v):
    return f"error_{temp_c:g}c_{vdd_v:.2f}".replace(".", "v") + "_ua"


def phase_problems(phase, measured_temp_c, measured_vdd_v):
    problems = []
    if abs(measured_temp_c - phase.temp_c) > TEMP_TOLERANCE_C:
        problems.append(f"{phase.name} phase ran at {measured_temp_c:g} C, not {phase.temp_c:g} C")
    if abs(measured_vdd_v - phase.vdd_v) > VDD_TOLERANCE_V:
        problems.append(f"{phase.name} phase ran at {measured_vdd_v:g} V, not {phase.vdd_v:g} V")
    return problems


# DECK
def deck(setting, includes=INCLUDES, counter_model=COUNTER_MODEL):
    for path in [*includes, counter_model]:
        if not Path(path).is_file():
            raise BenchError(f"missing file {path}")
    release = RESET_RELEASE_NS
    lines = [
        "* Spacor trim bench, one mismatch sample",
        f".include {setting.header}",
        f".include {setting.netlist}",
        *[f".include {Path(path).resolve()}" for path in includes],
        "",
        "* COUNTER",
        *counter_lines(counter_model),
        "",
        "* BENCH PARAMETERS",
        ".param t4=0 t3=0 t2=0 t1=0 t0=0",
        ".param " + " ".join(f"a{k}=0" for k in range(procedure.MAX_PULSES)),
        "",
        "* SUPPLY, REFERENCE AND BIAS",
        "vsupply vdd 0 {vdd}",
        f"vvref vref_drive 0 {setting.vref_v}",
        "rvref vref_drive vref 1k",
        f"iibias 0 ibias {setting.ibias_a}",
        "",
        "* CODE AND CONTROL PINS",
    ]
    threshold_bits = [(THRESHOLD_CODE >> bit) & 1 for bit in (3, 2, 1, 0)]
    for bit, level in zip((3, 2, 1, 0), threshold_bits):
        lines += [f"vthr{bit} thr{bit}_drive 0 {{{level}*vdd}}",
                  f"rthr{bit} thr{bit}_drive thr{bit} 1k"]
    for bit in (4, 3, 2, 1, 0):
        lines += [f"vtrim{bit} trim{bit}_drive 0 {{t{bit}*vdd}}",
                  f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    lines += [
        "vinhibit inhibit_drive 0 0",
        "rinhibit inhibit_drive inhibit 1k",
        f"vrst rst_drive 0 pwl(0 0 {release}n 0 {release + PIN_EDGE_NS}n {{vdd}})",
        "rrst rst_drive rst_n 1k",
        "",
        "* DETECTOR",
        f"idetector in 0 pwl({detector_points()})",
        "cdetector in 0 2p",
        "",
        "xchannel in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n "
        "count3 count2 count1 count0 vdd 0 channel",
        "",
        "* READBACK",
        "btemperature temperature 0 v=temper",
        "",
        "* SHAPER AT REST",
        "* Both latches of the shaper are cleared in the operating point, because a pending latch left at its",
        "* balance point resolved after the reset's release on a fast part at 0 C and 1.7 V and gave a count.",
        ".ic v(xchannel.xshaper.p)=0 v(xchannel.xshaper.l)=0",
        "",
        ".option method=gear",
        ".end",
    ]
    return lines


def pulse_start_ns(index):
    return FIRST_PULSE_NS + index * PULSE_SPACING_NS


def read_time_ns(index):
    return pulse_start_ns(index + 1) - READ_BEFORE_NEXT_NS


def detector_points():
    # Only the corners are given, and the maximum step sets the step through
    # each pulse. Breakpoints every 0.25 ns cut each step after them to 25 ps,
    # took 1.6 times as long and put the trip 0.1 uA off a run held to 20 ps.
    points = ["0 0"]
    for k in range(procedure.MAX_PULSES):
        for offset, high in PULSE_CORNERS:
            points.append(f"{pulse_start_ns(k) + offset:g}n " + (f"{{a{k}}}" if high else "0"))
    return " ".join(points)


# TESTER ON NGSPICE
def counter_word(time, supply, bits, at):
    """Counter reading at time at (s) from the traces of count3 to count0."""
    level = float(np.interp(at, time, supply))
    word = 0
    for weight, trace in zip((8, 4, 2, 1), bits):
        value = float(np.interp(at, time, trace))
        if 0.2 * level < value < 0.8 * level:
            raise SimulationError(f"count bit {weight} at {value:.3f} V")
        word += weight if value > level / 2 else 0
    return word


class ChannelTester:
    """Runs staircases on the channel at one phase; every staircase starts from the operating point."""

    def __init__(self, simulator):
        self.simulator = simulator
        self.phase = None
        self.readback = []  # (phase name, temperature, supply) of every staircase
        self.staircases = 0
        self.record = []  # every staircase, written to staircases.json
        self.results = []  # the procedure's entry for the part, written or refused

    def log_result(self, entry):
        self.results.append(entry)
        self.record.append({"phase": self.phase.name if self.phase else None, **entry})

    def set_phase(self, phase):
        self.phase = phase

    def staircase(self, code, amplitudes):
        if self.phase is None:
            raise BenchError("staircase before a phase was set")
        pulses = len(amplitudes)
        if not 1 <= pulses <= procedure.MAX_PULSES:
            raise BenchError(f"staircase of {pulses} pulses")

        # parameters, then reset, then temperature
        # A reset restores the deck's own .temp, so the temperature is set after it.
        commands = [f"alterparam vdd={self.phase.vdd_v:g}"]
        for name, bit in zip(("t4", "t3", "t2", "t1", "t0"), procedure.code_bits(code)):
            commands.append(f"alterparam {name}={bit}")
        for k in range(procedure.MAX_PULSES):
            amplitude = amplitudes[k] * 1e-6 if k < pulses else 0.0
            commands.append(f"alterparam a{k}={amplitude:.6e}")
        commands += ["reset", f"set temp={self.phase.temp_c:g}",
                     "save v(count3) v(count2) v(count1) v(count0) v(vdd) v(temperature)",
                     f"tran {MAX_STEP_NS}n {read_time_ns(pulses - 1) + 0.5}n 0 {MAX_STEP_NS}n"]
        for command in commands:
            self.simulator.command(command)
        self.staircases += 1

        time = self.simulator.vector("time")
        supply = self.simulator.vector("vdd")
        temperature = self.simulator.vector("temperature")
        bits = [self.simulator.vector(f"count{bit}") for bit in (3, 2, 1, 0)]
        readings = []
        for k in range(-1, pulses):
            at = (read_time_ns(k) if k >= 0 else pulse_start_ns(0) - READ_BEFORE_NEXT_NS) * 1e-9
            try:
                readings.append(counter_word(time, supply, bits, at))
            except SimulationError as error:
                raise SimulationError(f"{error} after pulse {k + 1}") from None
        self.readback.append((self.phase.name, float(temperature[-1]), float(np.interp(
            read_time_ns(0) * 1e-9, time, supply))))
        self.record.append({"phase": self.phase.name, "code": code, "amplitudes_ua": list(amplitudes),
                            "readings": readings})
        return readings

    def phase_readback(self, name):
        values = [(temp, vdd) for phase, temp, vdd in self.readback if phase == name]
        if not values:
            raise BenchError(f"no staircase ran in the {name} phase")
        temps = {round(temp, 6) for temp, _ in values}
        supplies = {round(vdd, 6) for _, vdd in values}
        if len(temps) > 1 or len(supplies) > 1:
            raise BenchError(f"{name} phase ran at several conditions: {sorted(temps)} C, {sorted(supplies)} V")
        return values[0]


# RUN
def run(setting, hold_grid=False, includes=None, counter_model=None, simulator_type=None):
    includes = INCLUDES if includes is None else includes
    counter_model = COUNTER_MODEL if counter_model is None else counter_model
    simulator_type = NgSpice if simulator_type is None else simulator_type
    os.chdir(setting.directory)
    lines = deck(setting, includes, counter_model)
    Path("trim_bench.sp").write_text("\n".join(lines) + "\n")
    simulator = simulator_type(log_path="ngspice.log")
    simulator.command("set num_threads=1")
    simulator.load(lines)
    testers = [ChannelTester(simulator)]
    try:
        # A part refused for its counter record is run once more from the start, as the
        # tester retries it, because a reading that breaks the counter's rules (a count
        # that falls, say) can come from the readout alone and did once in 810 staircases.
        try:
            figures, problems = measure(setting, testers[0], hold_grid)
        except procedure.RecordError as error:
            print(f"trim_bench: part run again after RecordError: {error}", file=sys.stderr)
            testers.append(ChannelTester(simulator))
            figures, problems = measure(setting, testers[-1], hold_grid)
        figures["record_retries"] = len(testers) - 1
        return figures, problems
    finally:
        simulator.close()
        record = [entry for tester in testers for entry in tester.record]
        Path("staircases.json").write_text(json.dumps(record, indent=1) + "\n")


def measure(setting, tester, hold_grid):
    trim_phase, hold_phase = phases(setting)
    tester.set_phase(trim_phase)
    result = procedure.trim(tester)
    trim_staircases = tester.staircases

    tester.set_phase(hold_phase)
    held = procedure.measure_trip(tester, result.code, centre_ua=result.trip_ua)

    figures = {
        "error_ua": held - procedure.TARGET_UA,
        "raw_error_ua": result.raw_trip_ua - procedure.TARGET_UA,
        "code": result.code,
        "trimmed_error_ua": result.trip_ua - procedure.TARGET_UA,
        "dac_span_ua": result.span_ua,
        "dac_slope_ua": result.slope_ua,
        "trim_readings": result.readings,
    }
    for flag in FLAGS:
        figures[f"flag_{flag}"] = int(flag in result.flags)
    trim_temp, trim_vdd = tester.phase_readback("trim")
    hold_temp, hold_vdd = tester.phase_readback("hold")
    figures.update(trim_temp_c=trim_temp, trim_vdd_v=trim_vdd, hold_temp_c=hold_temp, hold_vdd_v=hold_vdd)
    problems = phase_problems(trim_phase, trim_temp, trim_vdd) + phase_problems(hold_phase, hold_temp, hold_vdd)

    # The corner's own hold counts as its grid point where the two coincide.
    grid_errors = []
    for temp_c, vdd_v in (HOLD_GRID if hold_grid else grid_share(setting.temp_c)):
        name = grid_name(temp_c, vdd_v)
        phase = Phase(name, temp_c, vdd_v)
        if not phase_problems(phase, hold_phase.temp_c, hold_phase.vdd_v):
            figures[name] = figures["error_ua"]
        else:
            tester.set_phase(phase)
            trip = procedure.measure_trip(tester, result.code, centre_ua=result.trip_ua)
            measured_temp, measured_vdd = tester.phase_readback(name)
            problems += phase_problems(phase, measured_temp, measured_vdd)
            figures[name] = trip - procedure.TARGET_UA
        grid_errors.append(figures[name])
    figures["grid_error_ua"] = grid_errors

    figures["trim_staircases"] = trim_staircases
    figures["staircases"] = tester.staircases
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim one channel sample at 27 C and 1.8 V, then hold it.")
    parser.add_argument("--hold-grid", action="store_true",
                        help="hold the trimmed sample at every combination of 0 or 85 C and 1.7 or 1.9 V, "
                             "not only at the corner's share of them")
    arguments = parser.parse_args(argv)
    try:
        setting = setting_from_environment(os.environ)
        figures, problems = run(setting, arguments.hold_grid)
    except procedure.TrimError as error:
        # a refused part prints its refusal as a figure before failing the run
        print(f"refused_{type(error).__name__} = 1")
        print(f"trim_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    except (BenchError, SimulationError) as error:
        print(f"trim_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.4f}" if isinstance(item, float) else f"{name} = {item}")
    for problem in problems:
        print(f"trim_bench: {problem}", file=sys.stderr)
    sys.stdout.flush()
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
