import argparse
import math
import os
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
from simulation.ngspice import NgSpice, SimulationError  # noqa: E402

CHANNEL = ROOT / "circuits" / "channel.sp"
COUNTER_MODEL = ROOT / "build" / "counter" / "counter_cosim.so"
OSDI = ROOT / "build" / "model" / "comparator.osdi"

THRESHOLD_CODE = 8
THRESHOLD_UA = 16.0
COMPARED_UA = 32.0
SIDE_AMPLITUDES_UA = (20.0, 64.0)
RESET_RELEASE_NS = 10
PULSE_START_NS = 30
EDGE_NS = 2.0
TOP_NS = 3.0  # 5 ns at half maximum with 2 ns edges
PIN_EDGE_NS = 0.2

# The delay terms come from a held step, so that no compared pulse is fitted.
STEP_UA = 48.0
STEP_TOP_NS = 40.0
STEP_RUN_NS = 90.0
PULSE_RUN_NS = 60.0
PULSE_STEP_NS = 0.02

# Slow ramp through the static trip and back through the release, 5 uA/us.
RAMP_START_NS = 100.0
RAMP_TOP_NS = 4100.0
RAMP_END_NS = 6500.0
RAMP_TOP_UA = 20.0
RAMP_END_UA = 8.0
RAMP_STEP_NS = 1.0

# The loop holds in inductive up to about 1 GHz, so the node's own capacitance
# is read at 3 GHz, where only the common-gate device's gm is left.
AC_FREQUENCY_HZ = 10e6
CAPACITANCE_FREQUENCY_HZ = 3e9


@dataclass
class Parameters:
    r_in: float
    c_in: float
    i_trip: float
    i_hyst: float
    c_x: float
    v_m: float
    v_high: float
    v_slope_high: float
    v_slope_low: float
    tau_gate: float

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
        ".param a1=0 t1=30n top1=3n a2=0 t2=60n ramp=0",
        f"vpulse1 pulse1 0 pwl(0 0 {{t1}} 0 {{t1+{EDGE_NS}n}} {{a1}} {{t1+{EDGE_NS}n+top1}} {{a1}} "
        f"{{t1+{2 * EDGE_NS}n+top1}} 0)",
        f"vpulse2 pulse2 0 pwl(0 0 {{t2}} 0 {{t2+{EDGE_NS}n}} {{a2}} {{t2+{EDGE_NS + TOP_NS}n}} {{a2}} "
        f"{{t2+{2 * EDGE_NS + TOP_NS}n}} 0)",
        f"vramp ramp 0 pwl(0 0 {RAMP_START_NS}n 0 {RAMP_TOP_NS}n {{{RAMP_TOP_UA}*ramp}} "
        f"{RAMP_END_NS}n {{{RAMP_END_UA}*ramp}})",
        "gpulse1 in 0 pulse1 0 1u",
        "gpulse2 in 0 pulse2 0 1u",
        "gramp in 0 ramp 0 1u",
        "cdetector in 0 2p",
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
        "chit hit_n 0 12f   $ route and counter clock pins",
        "iprobe 0 in dc 0 ac 1",
        "xcore in vref ibias hit_n nbias ncas pbias pcas vdd 0 frontend",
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
CHANNEL_NODES = ["pulse1", "pulse2", "ramp", "vdd", "xchannel.hit_n", "xchannel.xfrontend.x",
                 "xchannel.xfrontend.xbias_vm"]
MODEL_NODES = ["pulse1", "pulse2", "ramp", "vdd", "hit_n"]


def pulse_settings(amplitude_ua, top_ns=TOP_NS, second_ua=0.0, second_start_ns=None):
    return {
        "a1": amplitude_ua, "t1": PULSE_START_NS * 1e-9, "top1": top_ns * 1e-9,
        "a2": second_ua, "t2": (second_start_ns or PULSE_START_NS + 40) * 1e-9, "ramp": 0.0,
    }


def response_delay(time, traces, hit_node):
    """Threshold crossing of the detector current to hit_n falling through half supply, in ns."""
    detector = traces["pulse1"] + traces["pulse2"] + traces["ramp"]
    start = measure.crossing(time, detector, THRESHOLD_UA, "rise", name="detector current")
    supply = traces["vdd"]
    hit = measure.crossing(time, traces[hit_node], supply / 2, "fall", after=start, name=hit_node)
    return (hit - start) * 1e9, start


def admittance_run(runner, setting):
    runner.load(ac_deck(setting), "model_ac.sp")
    runner.command("op")
    figures = []
    for frequency in (AC_FREQUENCY_HZ, CAPACITANCE_FREQUENCY_HZ):
        runner.command(f"ac lin 1 {frequency:g} {frequency:g}")
        runner.command("let z_real = real(v(in))")
        runner.command("let z_imag = imag(v(in))")
        z_real = float(runner.simulator.vector("z_real")[0])
        z_imag = float(runner.simulator.vector("z_imag")[0])
        figures.append(measure.admittance(z_real, z_imag, frequency))
    r_in = figures[0][0]
    c_in = figures[1][1]
    if c_in <= 0:
        raise MeasureError(f"no input capacitance at {CAPACITANCE_FREQUENCY_HZ:g} Hz ({c_in:g} F)")
    return r_in, c_in


def ramp_run(runner):
    time, traces = runner.transient(RAMP_END_NS, RAMP_STEP_NS, CHANNEL_NODES, {
        "a1": 0.0, "a2": 0.0, "ramp": 1.0})
    hit = traces["xchannel.hit_n"]
    supply = traces["vdd"]
    x = traces["xchannel.xfrontend.x"]
    rising_end = RAMP_TOP_NS * 1e-9
    t_trip = measure.crossing(time, hit, supply / 2, "fall", after=RAMP_START_NS * 1e-9, name="hit_n")
    if t_trip > rising_end:
        raise MeasureError("hit_n did not fall on the rising ramp")
    t_release = measure.crossing(time, hit, supply / 2, "rise", after=rising_end, name="hit_n")
    i_trip = measure.ramp_current(t_trip, RAMP_START_NS * 1e-9, rising_end, 0.0, RAMP_TOP_UA) * 1e-6
    i_release = measure.ramp_current(t_release, rising_end, RAMP_END_NS * 1e-9, RAMP_TOP_UA,
                                     RAMP_END_UA) * 1e-6
    t_half = RAMP_START_NS * 1e-9 + (i_trip * 1e6 / 2) / RAMP_TOP_UA * (rising_end - RAMP_START_NS * 1e-9)
    figures = {
        "i_trip": i_trip,
        "i_hyst": i_trip - i_release,
        "v_high": measure.value_at(time, x, 0.5 * RAMP_START_NS * 1e-9, "x"),
        "v_half": measure.value_at(time, x, t_half, "x"),
        "v_m": measure.value_at(time, traces["xchannel.xfrontend.xbias_vm"], t_half, "xbias_vm"),
    }
    return figures


def step_run(runner, nodes, hit_node, x_node=None, vm=None):
    time, traces = runner.transient(STEP_RUN_NS, PULSE_STEP_NS, nodes, pulse_settings(STEP_UA, STEP_TOP_NS))
    delay, start = response_delay(time, traces, hit_node)
    figures = {"delay_ns": delay}
    if x_node:
        x = traces[x_node]
        level = vm if vm is not None else traces["xchannel.xfrontend.xbias_vm"]
        figures["x_cross_ns"] = (measure.crossing(time, x, level, "fall", after=start, name="x") - start) * 1e9
        settled = (PULSE_START_NS + EDGE_NS + STEP_TOP_NS - 2) * 1e-9
        figures["v_low"] = measure.value_at(time, x, settled, "x")
    return figures


def pulse_delay(runner, nodes, hit_node, amplitude_ua):
    time, traces = runner.transient(PULSE_RUN_NS, PULSE_STEP_NS, nodes, pulse_settings(amplitude_ua))
    return response_delay(time, traces, hit_node)[0]


# MODEL FIT
def model_step(runner, setting, parameters, counter_model):
    runner.load(model_deck(setting, parameters, counter_model), "model_channel.sp")
    nodes = MODEL_NODES + ["ncomparator#x"]
    time, traces = runner.transient(STEP_RUN_NS, PULSE_STEP_NS, nodes, pulse_settings(STEP_UA, STEP_TOP_NS))
    delay, start = response_delay(time, traces, "hit_n")
    x_cross = measure.crossing(time, traces["ncomparator#x"], parameters.v_m, "fall", after=start, name="model x")
    return delay, (x_cross - start) * 1e9


def fit_delay_terms(runner, setting, parameters, step, counter_model):
    """C_x from the time x takes to reach V_M on the step, then the ladder from the rest of the delay."""
    def x_cross(c_x):
        parameters.c_x = c_x
        return model_step(runner, setting, parameters, counter_model)[1]

    def gate_delay(tau):
        parameters.tau_gate = tau
        delay, cross = model_step(runner, setting, parameters, counter_model)
        return delay - cross

    for _ in range(2):
        parameters.c_x = measure.bisect(x_cross, 1e-15, 400e-15, step["x_cross_ns"], steps=24)
        parameters.tau_gate = measure.bisect(gate_delay, 1e-12, 2e-9, step["delay_ns"] - step["x_cross_ns"], steps=24)
    return parameters


# RUN
def characterise(setting, runner, counter_model=COUNTER_MODEL):
    """Model parameters from block runs of the transistors at this corner."""
    r_in, c_in = admittance_run(runner, setting)
    runner.load(transistor_deck(setting, counter_model), "model_transistors.sp")
    ramp = ramp_run(runner)
    step = step_run(runner, CHANNEL_NODES, "xchannel.hit_n", "xchannel.xfrontend.x")
    i_firing = STEP_UA * 1e-6 - (ramp["i_trip"] - ramp["i_hyst"])
    slope_high, slope_low, knee = measure.clamp_slopes(
        ramp["v_high"], ramp["v_half"], step["v_low"], ramp["v_m"], ramp["i_trip"], i_firing)
    parameters = Parameters(
        r_in=r_in, c_in=c_in, i_trip=ramp["i_trip"], i_hyst=ramp["i_hyst"], c_x=70e-15, v_m=ramp["v_m"],
        v_high=ramp["v_high"], v_slope_high=slope_high, v_slope_low=slope_low, tau_gate=0.3e-9)
    block = {"transistor_step_delay_ns": step["delay_ns"], "transistor_step_x_cross_ns": step["x_cross_ns"],
             "v_low": step["v_low"], "v_half": ramp["v_half"], "i_knee_ua": knee * 1e6}
    return parameters, block, step


def compare(setting, runner, parameters, amplitudes, counter_model=COUNTER_MODEL):
    runner.load(transistor_deck(setting, counter_model), "model_transistors.sp")
    transistor = {a: pulse_delay(runner, CHANNEL_NODES, "xchannel.hit_n", a) for a in amplitudes}
    runner.load(model_deck(setting, parameters, counter_model), "model_channel.sp")
    model = {a: pulse_delay(runner, MODEL_NODES, "hit_n", a) for a in amplitudes}
    return transistor, model


def open_runner(osdi=OSDI):
    if not Path(osdi).is_file():
        raise BenchError(f"missing file {osdi}")
    simulator = NgSpice(log_path="ngspice.log")
    simulator.command("set num_threads=1")
    simulator.command(f"osdi {Path(osdi).resolve()}")
    return Runner(simulator)


def fitted_parameters(setting, runner, counter_model=COUNTER_MODEL):
    parameters, block, step = characterise(setting, runner, counter_model)
    parameters = fit_delay_terms(runner, setting, parameters, step, counter_model)
    return parameters, block


def bench(setting, report=print):
    runner = open_runner()
    try:
        parameters, block = fitted_parameters(setting, runner)

        # parameters go out first, so a channel that stops firing still shows them
        for line in parameter_lines(parameters):
            report(line)
        for name, value in block.items():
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


PRINT_UNITS = {"r_in": ("r_in_ohm", 1), "c_in": ("c_in_ff", 1e15), "i_trip": ("i_trip_ua", 1e6),
               "i_hyst": ("i_hyst_ua", 1e6), "c_x": ("c_x_ff", 1e15), "v_m": ("v_m_v", 1),
               "v_high": ("v_high_v", 1), "v_slope_high": ("v_slope_high_v", 1),
               "v_slope_low": ("v_slope_low_v", 1), "tau_gate": ("tau_gate_ns", 1e9)}


def parameter_lines(parameters):
    lines = []
    for name, value in asdict(parameters).items():
        label, scale = PRINT_UNITS[name]
        lines.append(f"{label} = {value * scale:.4f}")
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
