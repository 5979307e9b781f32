import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from simulation.bench import (  # noqa: E402
    REQUIRED, BenchError, Setting, counter_lines, setting_from_environment)
from simulation.ngspice import ERROR_PATTERN, NgSpice, SimulationError  # noqa: E402

CHANNEL = ROOT / "circuits" / "channel.sp"
COUNTER_MODEL = ROOT / "build" / "counter" / "counter_cosim.so"
OSDI = ROOT / "build" / "model" / "comparator.osdi"
SHAPER_BENCH = ROOT / "benches" / "shaper.sp"

THRESHOLD_CODE = 8
THRESHOLD_UA = 16.0
COMPARED_UA = 32.0
SIDE_AMPLITUDES_UA = (20.0, 64.0)
RESET_RELEASE_NS = 10
PULSE_START_NS = 30
EDGE_NS = 2.0
DETECTOR_PF = 2.0
TOP_NS = 3.0  # 5 ns at half maximum with 2 ns edges
PIN_EDGE_NS = 0.2

# The delay terms come from held steps, so that no compared pulse is fitted.
# The slow step sets how the gate delay follows the slew of x, and the large
# pulse sets the current that the common gate passes.
STEP_UA = 48.0
SLOW_STEP_UA = 24.0
STEP_TOP_NS = 40.0
STEP_RUN_NS = 90.0
LARGE_UA = 400.0
PULSE_RUN_NS = 60.0
PULSE_STEP_NS = 0.02

# Slow ramp through the static trip and back through the release, 5 uA/us.
RAMP_START_NS = 100.0
RAMP_TOP_NS = 4100.0
RAMP_END_NS = 6500.0
RAMP_TOP_UA = 20.0
RAMP_END_UA = 8.0
RAMP_STEP_NS = 1.0

# The regulated input is inductive up to about 1 GHz. The amplifier's gain
# and pole are fitted at 10 and 100 MHz, and the common gate's own gm and the
# node's capacitance at 3 GHz, where little of the amplifier is left.
LOOP_FREQUENCIES_HZ = (10e6, 100e6)
NODE_FREQUENCY_HZ = 3e9

# The pulsed trip, the least lone pulse that fires, is printed for both.
PULSED_TRIP_LOW_UA = 10.0
PULSED_TRIP_HIGH_UA = 32.0
PULSED_TRIP_RESOLUTION_UA = 0.02

# The overshoot of x after it returns, from the load unit that comes back
OVERSHOOT_WINDOW_NS = 5.0
OVERSHOOT_LATE_NS = 3.0

# Nodes that carry the gain stage's output and the shaper's timing
RAW_NODE = "xchannel.raw_n"
MODEL_RAW_NODE = "ncomparator#y3"
MODEL_X_NODE = "ncomparator#x"
I_CG_MAX_LOW = 40e-6
I_CG_MAX_HIGH = 4e-3
LIMIT_TOLERANCE_NS = 0.1
TRIP_ITERATIONS = 4
DELAY_FIT_PASSES = 3  # the gate moves the trip on the ramp, so the fits are repeated
TRIP_TOLERANCE_UA = 0.01
T_LOW_DEFAULT = 2.6e-9
T_HIGH_DEFAULT = 2.6e-9


@dataclass
class Parameters:
    gm_cg: float
    a_amp: float
    tau_amp: float
    c_in: float
    i_cg_max: float
    i_trip: float
    i_hyst: float
    c_x: float
    v_m: float
    v_high: float
    v_slope_high: float
    v_slope_low: float
    v_gain: float
    tau_gate: float
    q_kick: float = 0.0
    tau_store: float = 4e-9
    tau_kick: float = 0.5e-9
    tau_shaper: float = 0.2e-9
    t_low: float = T_LOW_DEFAULT
    t_high: float = T_HIGH_DEFAULT
    shaper: int = 1

    @property
    def r_in(self):
        return 1 / (self.gm_cg * (1 + self.a_amp))

    def card(self):
        values = " ".join(f"{name}={value:.6g}" for name, value in asdict(self).items())
        return f".model comparator_model comparator {values}"


# DECKS
def pins_and_sources(setting, reset_points=None, inhibit_points=None):
    reset = reset_points or f"0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + PIN_EDGE_NS}n {{vdd}}"
    inhibit = inhibit_points or "0 0"
    lines = [
        "* SUPPLY, REFERENCE AND BIAS",
        "vsupply vdd 0 {vdd}",
        f"vvref vref_drive 0 {setting.vref_v}",
        "rvref vref_drive vref 1k",
        "",
        "* CONTROL PINS",
        f"vinhibit inhibit_drive 0 pwl({inhibit})",
        "rinhibit inhibit_drive inhibit 1k",
        f"vrst rst_drive 0 pwl({reset})",
        "rrst rst_drive rst_n 1k",
        "",
        "* DETECTOR",
        "* Each source is a voltage in uA, turned into the current that the detector sinks.",
        f".param a1=0 t1=30n top1=3n a2=0 t2=60n ramp=0 edge={EDGE_NS}n cdet={DETECTOR_PF}p",
        "vpulse1 pulse1 0 pwl(0 0 {t1} 0 {t1+edge} {a1} {t1+edge+top1} {a1} {t1+2*edge+top1} 0)",
        f"vpulse2 pulse2 0 pwl(0 0 {{t2}} 0 {{t2+edge}} {{a2}} {{t2+edge+{TOP_NS}n}} {{a2}} "
        f"{{t2+2*edge+{TOP_NS}n}} 0)",
        f"vramp ramp 0 pwl(0 0 {RAMP_START_NS}n 0 {RAMP_TOP_NS}n {{{RAMP_TOP_UA}*ramp}} "
        f"{RAMP_END_NS}n {{{RAMP_END_UA}*ramp}})",
        "gpulse1 in 0 pulse1 0 1u",
        "gpulse2 in 0 pulse2 0 1u",
        "gramp in 0 ramp 0 1u",
        "cdetector in 0 {cdet}",
    ]
    return lines


def transistor_deck(setting, counter_model=COUNTER_MODEL):
    for path in (CHANNEL, counter_model):
        if not Path(path).is_file():
            raise BenchError(f"missing file {path}")
    lines = [
        "* Spacor model bench, transistor channel",
        f".include {setting.header}",
        f".include {setting.netlist}",
        f".include {CHANNEL}",
        "",
        "* COUNTER",
        *counter_lines(counter_model),
        "",
        *pins_and_sources(setting),
        "",
        "* CODE PINS",
    ]
    for bit in (3, 2, 1, 0):
        level = "{vdd}" if (THRESHOLD_CODE >> bit) & 1 else "0"
        lines += [f"vthr{bit} thr{bit}_drive 0 {level}", f"rthr{bit} thr{bit}_drive thr{bit} 1k"]
    for bit in (4, 3, 2, 1, 0):
        lines += [f"vtrim{bit} trim{bit}_drive 0 0", f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    lines += [
        "",
        "xchannel in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n "
        "count3 count2 count1 count0 vdd 0 channel",
        f"iibias 0 ibias {setting.ibias_a}",
        "",
        ".option method=gear",
        ".end",
    ]
    return lines


def ac_deck(setting):
    """Core and DACs at idle with code 8 and trim 0, the detector's 2 pF left out."""
    lines = [
        "* Spacor model bench, input admittance of the core and DACs",
        f".include {setting.header}",
        f".include {setting.netlist}",
        "vsupply vdd 0 {vdd}",
        f"vvref vref_drive 0 {setting.vref_v}",
        "rvref vref_drive vref 1k",
        f"iibias 0 ibias {setting.ibias_a}",
        "vhigh high_drive 0 {vdd}",
        "vlow low_drive 0 0",
    ]
    for bit in (3, 2, 1, 0):
        drive = "high_drive" if (THRESHOLD_CODE >> bit) & 1 else "low_drive"
        lines.append(f"rthr{bit} {drive} thr{bit} 1k")
    for bit in (4, 3, 2, 1, 0):
        lines.append(f"rtrim{bit} low_drive trim{bit} 1k")
    lines += [
        "cbump in 0 100f   $ bump and route, as in the channel",
        "craw raw_n 0 5f   $ route to the shaper, as in the channel",
        "iprobe 0 in dc 0 ac 1",
        "xcore in vref ibias raw_n nbias ncas pbias pcas vdd 0 frontend",
        "xthreshold in thr3 thr2 thr1 thr0 pbias pcas vdd 0 threshold_dac",
        "xtrim in trim4 trim3 trim2 trim1 trim0 nbias ncas pbias pcas vdd 0 trim_dac",
        ".end",
    ]
    return lines


def model_deck(setting, parameters, counter_model=COUNTER_MODEL, detector=None, reset_points=None,
               inhibit_points=None):
    lines = [
        "* Spacor model bench, model channel",
        f".param vdd={setting.vdd_v}",
        "",
        "* COUNTER",
        *counter_lines(counter_model),
        "",
        *pins_and_sources(setting, reset_points, inhibit_points),
        *(detector or []),
        "",
        "ncomparator in vref hit_n vdd 0 comparator_model",
        parameters.card(),
        "chit hit_n 0 5f   $ route to the counter, as in the channel",
        "xcounter hit_n inhibit rst_n count3 count2 count1 count0 vdd 0 counter",
        "",
        ".option method=gear",
        ".end",
    ]
    return lines


# SIMULATOR
class Runner:
    """Loads a deck into libngspice and runs transients on it."""

    def __init__(self, simulator):
        self.simulator = simulator
        self.loaded = False

    def load(self, lines, name):
        if self.loaded:
            self.simulator.command("destroy all")
            self.simulator.command("remcirc")
        Path(name).write_text("\n".join(lines) + "\n")
        self.simulator.load(lines)
        self.loaded = True

    def transient(self, stop_ns, step_ns, nodes, parameters=None):
        for name, value in (parameters or {}).items():
            self.simulator.command(f"alterparam {name}={value:.6e}")
        if parameters:
            self.simulator.command("reset")
        self.simulator.command("save " + " ".join(f"v({node})" for node in nodes))
        self.simulator.command(f"tran {step_ns}n {stop_ns}n 0 {step_ns}n")
        time = self.simulator.vector("time")
        return time, {node: self.simulator.vector(node) for node in nodes}

    def command(self, text):
        self.simulator.command(text)


# TRANSISTOR BLOCK RUNS
CHANNEL_NODES = ["pulse1", "pulse2", "ramp", "vdd", "xchannel.hit_n", RAW_NODE, "xchannel.xfrontend.x",
                 "xchannel.xfrontend.vm"]
MODEL_NODES = ["pulse1", "pulse2", "ramp", "vdd", "hit_n"]
MODEL_BLOCK_NODES = MODEL_NODES + [MODEL_X_NODE, MODEL_RAW_NODE]


def pulse_settings(amplitude_ua, top_ns=TOP_NS, second_ua=0.0, second_start_ns=None, edge_ns=EDGE_NS,
                   detector_pf=DETECTOR_PF):
    return {
        "a1": amplitude_ua, "t1": PULSE_START_NS * 1e-9, "top1": top_ns * 1e-9,
        "a2": second_ua, "t2": (second_start_ns or PULSE_START_NS + 40) * 1e-9, "ramp": 0.0,
        "edge": edge_ns * 1e-9, "cdet": detector_pf * 1e-12,
    }


RAMP_SETTINGS = {**pulse_settings(0.0), "ramp": 1.0}


def response_delay(time, traces, hit_node):
    """Threshold crossing of the detector current to hit_n falling through half supply, in ns."""
    detector = traces["pulse1"] + traces["pulse2"] + traces["ramp"]
    start = measure.crossing(time, detector, THRESHOLD_UA, "rise", name="detector current")
    supply = traces["vdd"]
    hit = measure.crossing(time, traces[hit_node], supply / 2, "fall", after=start, name=hit_node)
    return (hit - start) * 1e9, start


def impedance_points(runner, frequencies):
    points = {}
    for frequency in frequencies:
        runner.command(f"ac lin 1 {frequency:g} {frequency:g}")
        runner.command("let z_real = real(v(in))")
        runner.command("let z_imag = imag(v(in))")
        z_real = float(runner.simulator.vector("z_real")[0])
        z_imag = float(runner.simulator.vector("z_imag")[0])
        points[frequency] = measure.admittance_point(z_real, z_imag, frequency)
    return points


def admittance_run(runner, setting):
    runner.load(ac_deck(setting), "model_ac.sp")
    runner.command("op")
    return impedance_points(runner, (*LOOP_FREQUENCIES_HZ, NODE_FREQUENCY_HZ))


def ramp_figures(time, raw, level):
    """Static trip and release in A from the raw output's fall and rise on the slow ramp."""
    rising_end = RAMP_TOP_NS * 1e-9
    t_trip = measure.crossing(time, raw, level, "fall", after=RAMP_START_NS * 1e-9, name="raw output")
    if t_trip > rising_end:
        raise MeasureError("the raw output did not fall on the rising ramp")
    t_release = measure.crossing(time, raw, level, "rise", after=rising_end, name="raw output")
    i_trip = measure.ramp_current(t_trip, RAMP_START_NS * 1e-9, rising_end, 0.0, RAMP_TOP_UA) * 1e-6
    i_release = measure.ramp_current(t_release, rising_end, RAMP_END_NS * 1e-9, RAMP_TOP_UA, RAMP_END_UA) * 1e-6
    return i_trip, i_release


def ramp_run(runner):
    time, traces = runner.transient(RAMP_END_NS, RAMP_STEP_NS, CHANNEL_NODES, RAMP_SETTINGS)
    x = traces["xchannel.xfrontend.x"]
    i_trip, i_release = ramp_figures(time, traces[RAW_NODE], traces["vdd"] / 2)
    rising_end = RAMP_TOP_NS * 1e-9
    t_half = RAMP_START_NS * 1e-9 + (i_trip * 1e6 / 2) / RAMP_TOP_UA * (rising_end - RAMP_START_NS * 1e-9)
    return {
        "i_trip": i_trip,
        "i_release": i_release,
        "v_high": measure.value_at(time, x, 0.5 * RAMP_START_NS * 1e-9, "x"),
        "v_half": measure.value_at(time, x, t_half, "x"),
        "v_m": measure.value_at(time, traces["xchannel.xfrontend.vm"], t_half, "vm"),
    }


def x_figures(time, traces, x, level, hit_node, top_ns, x_idle, raw, raw_level):
    """Delays to hit_n and to raw_n, x crossing level, gate delay and the return of x in ns from the threshold
    crossing, with the lowest x while firing and the overshoot of x above idle after its return."""
    delay, start = response_delay(time, traces, hit_node)
    raw_fall = measure.crossing(time, raw, raw_level, "fall", after=start, name="raw_n")
    x_fall = measure.crossing(time, x, level, "fall", after=start, name="x")
    x_rise = measure.crossing(time, x, level, "rise", after=x_fall, name="x")
    settled = (PULSE_START_NS + EDGE_NS + top_ns - 2) * 1e-9
    after = (time > x_rise) & (time < x_rise + OVERSHOOT_WINDOW_NS * 1e-9)
    if not np.any(after):
        raise MeasureError("the run ends before the overshoot of x")
    return {
        "delay_ns": delay,
        "raw_ns": (raw_fall - start) * 1e9,
        "x_cross_ns": (x_fall - start) * 1e9,
        "gate_ns": (raw_fall - x_fall) * 1e9,
        "x_return_ns": (x_rise - start) * 1e9,
        "v_low": measure.value_at(time, x, settled, "x"),
        "overshoot_v": float(np.max(x[after])) - x_idle,
        "overshoot_late_v": measure.value_at(time, x, x_rise + OVERSHOOT_LATE_NS * 1e-9, "x") - x_idle,
    }


def transistor_pulse(runner, amplitude_ua, top_ns):
    run_ns = STEP_RUN_NS if top_ns > TOP_NS else PULSE_RUN_NS
    time, traces = runner.transient(run_ns, PULSE_STEP_NS, CHANNEL_NODES, pulse_settings(amplitude_ua, top_ns))
    x = traces["xchannel.xfrontend.x"]
    return x_figures(time, traces, x, traces["xchannel.xfrontend.vm"], "xchannel.hit_n", top_ns,
                     measure.value_at(time, x, 0.5 * PULSE_START_NS * 1e-9, "x"), traces[RAW_NODE],
                     traces["vdd"] / 2)


def fires(runner, nodes, hit_node, amplitude_ua):
    time, traces = runner.transient(PULSE_RUN_NS, PULSE_STEP_NS, nodes, pulse_settings(amplitude_ua))
    return int(np.min(traces[hit_node] - traces["vdd"] / 2) < 0)


def pulsed_trip(runner, nodes, hit_node):
    """Least amplitude of a lone detector pulse that makes hit_n fall, in A."""
    return measure.least_reaching(lambda amplitude: fires(runner, nodes, hit_node, amplitude), PULSED_TRIP_LOW_UA,
                                  PULSED_TRIP_HIGH_UA, PULSED_TRIP_RESOLUTION_UA, before=0, after=1,
                                  name="a lone pulse") * 1e-6


def pulse_delay(runner, nodes, hit_node, amplitude_ua):
    time, traces = runner.transient(PULSE_RUN_NS, PULSE_STEP_NS, nodes, pulse_settings(amplitude_ua))
    return response_delay(time, traces, hit_node)[0]


# SHAPER BENCH
def shaper_bench_deck(setting, source=SHAPER_BENCH):
    """The shaper's own bench at this corner, on the netlist of this bench's cells."""
    if not Path(source).is_file():
        raise BenchError(f"missing file {source}")
    title, *body = Path(source).read_text().splitlines() or [""]
    if not title.strip() or title.lstrip().startswith("."):
        raise BenchError(f"{source} has no title line")
    lines = [title, f".include {setting.header}", f".include {setting.netlist}"]
    for line in body:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        lines.append(line)
    return lines


# ngspice reports each failed measure as an error; the shaper's bench lets
# these two fail, as its own configuration does.
SHAPER_MAY_FAIL = ("tr", "hit_fall")


def shaper_bench_errors(text):
    errors = []
    for line in text.splitlines():
        line = line.strip()
        failed = re.match(r"error:\s*measure\s+(\w+)", line, re.IGNORECASE)
        if failed and failed.group(1).lower() in SHAPER_MAY_FAIL:
            continue
        if ERROR_PATTERN.match(line):
            errors.append(line)
    return errors


def shaper_bench(setting, deck_name="model_shaper.sp"):
    """Least low and high time of hit_n from the shaper's own bench at this corner, in s."""
    Path(deck_name).write_text("\n".join(shaper_bench_deck(setting)) + "\n")
    result = subprocess.run(["ngspice", "-b", deck_name], capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path("model_shaper.log").write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"the shaper's bench exited with status {result.returncode}")
    errors = shaper_bench_errors(text)
    if errors:
        raise SimulationError("the shaper's bench: " + "; ".join(errors[:5]))
    return measure.shaper_times(text)


# MODEL RUNS
def model_ac_deck(setting, parameters):
    return [
        "* Spacor model bench, input admittance of the model",
        f".param vdd={setting.vdd_v}",
        "vsupply vdd 0 {vdd}",
        f"vvref vref_drive 0 {setting.vref_v}",
        "rvref vref_drive vref 1k",
        "iprobe 0 in dc 0 ac 1",
        "ncomparator in vref hit_n vdd 0 comparator_model",
        parameters.card(),
        "chit hit_n 0 5f",
        ".end",
    ]


def model_admittance(runner, setting, parameters, frequencies):
    runner.load(model_ac_deck(setting, parameters), "model_own_ac.sp")
    runner.command("op")
    return impedance_points(runner, frequencies)


class ModelRuns:
    """The model at this corner, loaded once for every run with the same parameters."""

    def __init__(self, runner, setting, counter_model):
        self.runner = runner
        self.setting = setting
        self.counter_model = counter_model
        self.card = None

    def load(self, parameters):
        card = parameters.card()
        if card != self.card:
            self.runner.load(model_deck(self.setting, parameters, self.counter_model), "model_channel.sp")
            self.card = card

    def pulse(self, parameters, amplitude_ua, top_ns):
        self.load(parameters)
        run_ns = STEP_RUN_NS if top_ns > TOP_NS else PULSE_RUN_NS
        time, traces = self.runner.transient(run_ns, PULSE_STEP_NS, MODEL_BLOCK_NODES,
                                             pulse_settings(amplitude_ua, top_ns))
        x = traces[MODEL_X_NODE]
        return x_figures(time, traces, x, parameters.v_m, "hit_n", top_ns,
                         measure.value_at(time, x, 0.5 * PULSE_START_NS * 1e-9, "model x"), traces[MODEL_RAW_NODE],
                         0.5)

    def pulsed_trip(self, parameters):
        self.load(parameters)
        return pulsed_trip(self.runner, MODEL_NODES, "hit_n")

    def ramp(self, parameters):
        self.load(parameters)
        time, traces = self.runner.transient(RAMP_END_NS, RAMP_STEP_NS, MODEL_BLOCK_NODES, RAMP_SETTINGS)
        return ramp_figures(time, traces[MODEL_RAW_NODE], 0.5)


# MODEL FIT
def fit_trip(model, parameters, ramp):
    """Trip and hysteresis moved until the model's own ramp trips and releases where the transistors' does."""
    for _ in range(TRIP_ITERATIONS):
        trip, release = model.ramp(parameters)
        trip_error = trip - ramp["i_trip"]
        release_error = release - ramp["i_release"]
        if max(abs(trip_error), abs(release_error)) < TRIP_TOLERANCE_UA * 1e-6:
            break
        parameters.i_trip -= trip_error
        parameters.i_hyst += release_error - trip_error
    return parameters


def fit_gate(model, parameters, step, slow):
    """tau_gate holds the gate delay (x at V_M to raw_n) on the step, and v_gain sets how much longer it is on
    the slow step.

    A gate so slow that the model does not fire on the step counts as the
    latest delay, which keeps each search inside its bounds. Where the slow
    step's gate delay lies beyond the gate's reach, v_gain stops at its bound
    and the bench prints both delays.
    """
    def delay(tau, amplitude):
        parameters.tau_gate = tau
        try:
            return model.pulse(parameters, amplitude, STEP_TOP_NS)["gate_ns"]
        except MeasureError:
            return STEP_RUN_NS

    def slow_delay(v_gain):
        parameters.v_gain = v_gain
        try:
            parameters.tau_gate = measure.bisect(lambda tau: delay(tau, STEP_UA), 1e-12, 2e-9, step["gate_ns"],
                                                 steps=16)
        except MeasureError:
            return STEP_RUN_NS
        return delay(parameters.tau_gate, SLOW_STEP_UA)

    parameters.v_gain = measure.bisect_bounded(slow_delay, 1e-3, 3.0, slow["gate_ns"], steps=12)
    slow_delay(parameters.v_gain)
    return parameters


def fit_kick(model, parameters, step, large):
    """q_kick and tau_kick from the overshoot of x after the held step, tau_store from that after the large pulse.

    The transistors' overshoot also has a slow tail that one time constant does
    not follow, so tau_kick and tau_store stop at their bounds where the
    target lies beyond them, and the bench prints both overshoots.
    """
    def peak(q_kick):
        parameters.q_kick = q_kick
        return model.pulse(parameters, STEP_UA, STEP_TOP_NS)["overshoot_v"]

    # Some tau_kick cannot give the step's overshoot at any charge, so the
    # charge stops at its bound there and the search over tau_kick goes on.
    def late(tau_kick):
        parameters.tau_kick = tau_kick
        parameters.q_kick = measure.bisect_bounded(peak, 1e-17, 2e-12, step["overshoot_v"], steps=24)
        return model.pulse(parameters, STEP_UA, STEP_TOP_NS)["overshoot_late_v"]

    def short_peak(tau_store):
        parameters.tau_store = tau_store
        return -model.pulse(parameters, LARGE_UA, TOP_NS)["overshoot_v"]

    parameters.tau_kick = measure.bisect_bounded(late, 0.05e-9, 50e-9, step["overshoot_late_v"], steps=12)
    late(parameters.tau_kick)
    parameters.tau_store = measure.bisect_bounded(short_peak, 0.1e-9, 50e-9, -large["overshoot_v"], steps=12)
    return parameters


def fit_shaper(model, parameters, shaper_delay_ns):
    """tau_shaper so that hit_n falls after raw_n on the step as late as in the transistor channel."""
    def delay(tau):
        parameters.tau_shaper = tau
        figures = model.pulse(parameters, STEP_UA, STEP_TOP_NS)
        return figures["delay_ns"] - figures["raw_ns"]

    parameters.tau_shaper = measure.bisect_log(delay, 1e-12, 2e-9, shaper_delay_ns, steps=16)
    return parameters


def limit_fit(x_return, target):
    """The common gate's limit, or no limit where the model without one returns no earlier than the transistors.

    At some corners the transistors' common gate does not limit the large pulse
    at all, and the model without a limit is then within a few picoseconds of
    them, on either side.
    """
    if x_return(I_CG_MAX_HIGH) < target:
        if target - x_return(I_CG_MAX_HIGH) > LIMIT_TOLERANCE_NS:
            raise MeasureError(f"the model returns {target - x_return(I_CG_MAX_HIGH):.3f} ns late "
                               "after the large pulse even with no limit")
        return I_CG_MAX_HIGH
    return measure.bisect_log(x_return, I_CG_MAX_LOW, I_CG_MAX_HIGH, target, steps=14)


def fit_delay_terms(model, parameters, ramp, step, slow, large):
    """C_x from the time x takes to reach V_M on the step, the gate from the two steps and the common gate's
    limit, then the shaper's delay and the kick.

    The gate's lag moves the trip on the ramp, so each pass fits the trip again.
    """
    def x_cross(c_x):
        parameters.c_x = c_x
        return model.pulse(parameters, STEP_UA, STEP_TOP_NS)["x_cross_ns"]

    # A limit so low that x stays down to the end of the run counts as the
    # latest return, which keeps the search inside its bounds.
    def x_return(i_cg_max):
        parameters.i_cg_max = i_cg_max
        try:
            return -model.pulse(parameters, LARGE_UA, TOP_NS)["x_return_ns"]
        except MeasureError:
            return -PULSE_RUN_NS

    # Every fit but the shaper's reads x or raw_n, which the shaper does not
    # load, so those run with the shaper off, where its latches do not hold
    # the time step down.
    shaper = parameters.shaper
    parameters.shaper = 0
    for _ in range(DELAY_FIT_PASSES):
        fit_trip(model, parameters, ramp)
        parameters.c_x = measure.bisect(x_cross, 1e-15, 400e-15, step["x_cross_ns"], steps=20)
        fit_gate(model, parameters, step, slow)
        parameters.i_cg_max = limit_fit(x_return, -large["x_return_ns"])
    fit_kick(model, parameters, step, large)
    fit_kick(model, parameters, step, large)
    fit_trip(model, parameters, ramp)
    parameters.shaper = shaper
    if parameters.shaper:
        fit_shaper(model, parameters, step["delay_ns"] - step["raw_ns"])
    return parameters


# RUN
def characterise(setting, runner, counter_model=COUNTER_MODEL):
    """Model parameters and the figures they are fitted to, from block runs of the transistors at this corner."""
    admittance = admittance_run(runner, setting)
    gm_cg, a_amp, tau_amp, c_in = measure.input_fit(admittance, LOOP_FREQUENCIES_HZ, NODE_FREQUENCY_HZ)
    runner.load(transistor_deck(setting, counter_model), "model_transistors.sp")
    ramp = ramp_run(runner)
    step = transistor_pulse(runner, STEP_UA, STEP_TOP_NS)
    slow = transistor_pulse(runner, SLOW_STEP_UA, STEP_TOP_NS)
    large = transistor_pulse(runner, LARGE_UA, TOP_NS)
    trip = pulsed_trip(runner, CHANNEL_NODES, "xchannel.hit_n")
    t_low, t_high = shaper_bench(setting)
    i_firing = STEP_UA * 1e-6 - ramp["i_release"]
    slope_high, slope_low, knee = measure.clamp_slopes(
        ramp["v_high"], ramp["v_half"], step["v_low"], ramp["v_m"], ramp["i_trip"], i_firing)
    parameters = Parameters(
        gm_cg=gm_cg, a_amp=a_amp, tau_amp=tau_amp, c_in=c_in, i_cg_max=1e-3,
        i_trip=ramp["i_trip"], i_hyst=ramp["i_trip"] - ramp["i_release"], c_x=70e-15, v_m=ramp["v_m"],
        v_high=ramp["v_high"], v_slope_high=slope_high, v_slope_low=slope_low, v_gain=0.05, tau_gate=0.3e-9,
        t_low=t_low, t_high=t_high, shaper=1)
    targets = {"admittance": admittance, "ramp": ramp, "pulsed_trip": trip, "step": step, "slow": slow,
               "large": large, "i_knee_ua": knee * 1e6}
    return parameters, targets


def fitted_parameters(setting, runner, counter_model=COUNTER_MODEL):
    parameters, targets = characterise(setting, runner, counter_model)
    model = ModelRuns(runner, setting, counter_model)
    fit_delay_terms(model, parameters, targets["ramp"], targets["step"], targets["slow"], targets["large"])
    return parameters, targets


def fit_report(setting, runner, parameters, targets, counter_model=COUNTER_MODEL):
    """The fitted model's own figures beside the transistors' block figures."""
    model = ModelRuns(runner, setting, counter_model)
    trip, release = model.ramp(parameters)
    ramp = targets["ramp"]
    figures = {
        "transistor_trip_ua": ramp["i_trip"] * 1e6, "model_trip_ua": trip * 1e6,
        "trip_difference_ua": (trip - ramp["i_trip"]) * 1e6,
        "transistor_release_ua": ramp["i_release"] * 1e6, "model_release_ua": release * 1e6,
        "release_difference_ua": (release - ramp["i_release"]) * 1e6,
        "transistor_pulsed_trip_ua": targets["pulsed_trip"] * 1e6,
        "model_pulsed_trip_ua": model.pulsed_trip(parameters) * 1e6,
    }
    for name, amplitude, top in (("step", STEP_UA, STEP_TOP_NS), ("slow", SLOW_STEP_UA, STEP_TOP_NS),
                                 ("large", LARGE_UA, TOP_NS)):
        own = model.pulse(parameters, amplitude, top)
        for key in ("delay_ns", "raw_ns", "x_cross_ns", "gate_ns", "x_return_ns", "overshoot_v", "overshoot_late_v"):
            figures[f"transistor_{name}_{key}"] = targets[name][key]
            figures[f"model_{name}_{key}"] = own[key]
    admittance = targets["admittance"]
    own = model_admittance(runner, setting, parameters, LOOP_FREQUENCIES_HZ)
    for frequency in LOOP_FREQUENCIES_HZ:
        tag = f"{frequency / 1e6:g}mhz"
        for source, point in (("transistor", admittance[frequency]), ("model", own[frequency])):
            resistance, capacitance = measure.parallel_rc(point, frequency)
            figures[f"{source}_r_{tag}_ohm"] = resistance
            figures[f"{source}_c_{tag}_pf"] = capacitance * 1e12
    figures["i_knee_ua"] = targets["i_knee_ua"]
    figures["transistor_shaper_delay_ns"] = targets["step"]["delay_ns"] - targets["step"]["raw_ns"]
    figures["model_shaper_delay_ns"] = figures["model_step_delay_ns"] - figures["model_step_raw_ns"]
    return figures


def compare(setting, runner, parameters, amplitudes, counter_model=COUNTER_MODEL):
    runner.load(transistor_deck(setting, counter_model), "model_transistors.sp")
    transistor = {a: pulse_delay(runner, CHANNEL_NODES, "xchannel.hit_n", a) for a in amplitudes}
    runner.load(model_deck(setting, parameters, counter_model), "model_channel.sp")
    model = {a: pulse_delay(runner, MODEL_NODES, "hit_n", a) for a in amplitudes}
    return transistor, model


def open_runner(osdi=OSDI, log_path="ngspice.log"):
    if not Path(osdi).is_file():
        raise BenchError(f"missing file {osdi}")
    simulator = NgSpice(log_path=log_path)
    simulator.command("set num_threads=1")
    simulator.command(f"osdi {Path(osdi).resolve()}")
    return Runner(simulator)


def bench(setting, report=print):
    runner = open_runner()
    try:
        parameters, targets = fitted_parameters(setting, runner)

        # parameters go out first, so a channel that stops firing still shows them
        for line in parameter_lines(parameters):
            report(line)
        for name, value in fit_report(setting, runner, parameters, targets).items():
            report(f"{name} = {value:.4f}")
        sys.stdout.flush()

        # the row's pulse first, then the amplitudes that carry no row
        transistor, model = compare(setting, runner, parameters, (COMPARED_UA,))
        report(f"delay_error_ns = {abs(model[COMPARED_UA] - transistor[COMPARED_UA]):.4f}")
        report(f"transistor_delay_ns = {transistor[COMPARED_UA]:.4f}")
        report(f"model_delay_ns = {model[COMPARED_UA]:.4f}")
        sys.stdout.flush()
        transistor, model = compare(setting, runner, parameters, SIDE_AMPLITUDES_UA)
        for amplitude in SIDE_AMPLITUDES_UA:
            tag = f"{amplitude:g}ua"
            report(f"delay_error_{tag}_ns = {abs(model[amplitude] - transistor[amplitude]):.4f}")
            report(f"transistor_delay_{tag}_ns = {transistor[amplitude]:.4f}")
            report(f"model_delay_{tag}_ns = {model[amplitude]:.4f}")
    finally:
        runner.simulator.close()


PRINT_UNITS = {"gm_cg": ("gm_cg_ms", 1e3), "a_amp": ("a_amp", 1), "tau_amp": ("tau_amp_ns", 1e9),
               "c_in": ("c_in_ff", 1e15), "i_cg_max": ("i_cg_max_ua", 1e6), "i_trip": ("i_trip_ua", 1e6),
               "i_hyst": ("i_hyst_ua", 1e6), "c_x": ("c_x_ff", 1e15), "v_m": ("v_m_v", 1),
               "v_high": ("v_high_v", 1), "v_slope_high": ("v_slope_high_v", 1),
               "v_slope_low": ("v_slope_low_v", 1), "v_gain": ("v_gain_v", 1), "tau_gate": ("tau_gate_ns", 1e9),
               "q_kick": ("q_kick_fc", 1e15), "tau_store": ("tau_store_ns", 1e9), "tau_kick": ("tau_kick_ns", 1e9),
               "tau_shaper": ("tau_shaper_ns", 1e9),
               "t_low": ("t_low_ns", 1e9), "t_high": ("t_high_ns", 1e9), "shaper": ("shaper", 1)}


# The shaper's times act only with the shaper on.
SHAPER_PARAMETERS = ("tau_shaper", "t_low", "t_high")


def parameter_lines(parameters):
    lines = []
    for name, value in asdict(parameters).items():
        if name in SHAPER_PARAMETERS and not parameters.shaper:
            continue
        label, scale = PRINT_UNITS[name]
        lines.append(f"{label} = {value * scale:.4f}")
    lines.append(f"r_in_ohm = {parameters.r_in:.4f}")
    return lines


def main(argv=None):
    argparse.ArgumentParser(description="Fit the comparator model at one corner and compare its delay.").parse_args(argv)
    try:
        setting = setting_from_environment(os.environ)
        os.chdir(setting.directory)
        bench(setting)
    except (BenchError, SimulationError, MeasureError) as error:
        print(f"model_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
