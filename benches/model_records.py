import argparse
import csv
import math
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

OUTPUT = ROOT / "build" / "model"
COUNT_NODES = ["vdd", "count3", "count2", "count1", "count0"]

# PULSE PAIRS
PAIR_UA = 32.0
PAIR_FIRST_NS = 4.0
PAIR_LAST_NS = 12.0
PAIR_STEP_NS = 0.1
PAIR_RESOLUTION_NS = 0.01
PAIR_TAIL_NS = 40.0
PAIR_STEP_LIMIT_NS = 0.02

# POISSON TRAINS
RATES_MHZ = (1, 2, 5, 10, 20, 50, 100)
PEDESTALS_UA = (-3.0, 0.0, 3.0)
PULSES = 2000
AMPLITUDE_RANGE_UA = (20.0, 40.0)
TRAIN_START_NS = 40.0
PULSE_LENGTH_NS = 2 * bench.EDGE_NS + bench.TOP_NS
WINDOW_PULSES = 8
SETTLE_NS = 12.0  # hit_n is back up well within this after a pulse ends
RESET_NS = 2.0
READ_BEFORE_NS = 0.5
TRAIN_STEP_LIMIT_NS = 4.0
SEED = 2026

AMPLITUDES_UA = (20.0, 24.0, 32.0, 48.0, 64.0)


def read_counter(time, traces, at):
    levels = [float(np.interp(at, time, traces[f"count{bit}"])) for bit in (3, 2, 1, 0)]
    return measure.counter_word(levels, float(np.interp(at, time, traces["vdd"])))


# PAIR LIMIT
def pair_count(runner, spacing_ns):
    stop = bench.PULSE_START_NS + spacing_ns + PAIR_TAIL_NS
    settings = bench.pulse_settings(PAIR_UA, second_ua=PAIR_UA, second_start_ns=bench.PULSE_START_NS + spacing_ns)
    time, traces = runner.transient(stop, PAIR_STEP_LIMIT_NS, COUNT_NODES, settings)
    return read_counter(time, traces, (stop - 1) * 1e-9)


def pair_sweep(runner):
    spacings = np.round(np.arange(PAIR_FIRST_NS, PAIR_LAST_NS + PAIR_STEP_NS / 2, PAIR_STEP_NS), 6)
    counts = [pair_count(runner, spacing) for spacing in spacings]
    return measure.pair_limit(spacings, counts), spacings, counts


def pair_bisection(runner):
    """Pair limit by halving, assuming one change from 1 to 2 counts inside the sweep's range."""
    low, high = PAIR_FIRST_NS, PAIR_LAST_NS
    if pair_count(runner, low) != 1 or pair_count(runner, high) != 2:
        raise MeasureError("the pair limit lies outside the sweep's range")
    while high - low > PAIR_RESOLUTION_NS:
        middle = 0.5 * (low + high)
        count = pair_count(runner, middle)
        if count not in (1, 2):
            raise MeasureError(f"a pair {middle:.3f} ns apart read {count}")
        if count == 2:
            high = middle
        else:
            low = middle
    return high


def pair_limits(setting, runner, parameters):
    runner.load(bench.transistor_deck(setting), "pairs_transistors.sp")
    transistor = pair_bisection(runner)
    runner.load(bench.model_deck(setting, parameters), "pairs_model.sp")
    model, spacings, counts = pair_sweep(runner)
    return transistor, model


# POISSON TRAINS
def train(rate_mhz, pedestal_ua, seed):
    starts = measure.poisson_starts(rate_mhz * 1e6, PULSES, seed, first=TRAIN_START_NS * 1e-9)
    amplitudes = np.random.default_rng(seed + 1).uniform(*AMPLITUDE_RANGE_UA, PULSES)
    times, values = measure.trapezoid_sum(starts, amplitudes, bench.EDGE_NS * 1e-9, bench.TOP_NS * 1e-9,
                                          bench.EDGE_NS * 1e-9, pedestal=pedestal_ua)
    return starts, times, values


def pwl_lines(name, times, values, per_line=8):
    points = [f"{t * 1e9:.4f}n {v:.5g}" for t, v in zip(times, values)]
    lines = [f"{name} pwl(0 {values[0]:.5g}"]
    for k in range(0, len(points), per_line):
        lines.append("+ " + " ".join(points[k:k + per_line]))
    lines.append("+ )")
    return lines


def reset_plan(starts):
    """Reset pin corners and the read times of every window."""
    length = PULSE_LENGTH_NS * 1e-9
    settle = SETTLE_NS * 1e-9
    reset = RESET_NS * 1e-9
    edge = bench.PIN_EDGE_NS * 1e-9
    gaps = measure.reset_gaps(starts, length, WINDOW_PULSES, settle, reset + 2 * edge)
    release = bench.RESET_RELEASE_NS * 1e-9
    points = [(0.0, "0"), (release, "0"), (release + edge, "{vdd}")]
    reads = []
    windows = []
    first = 0
    for k in gaps:
        low = starts[k] + length + settle
        reads.append(low - READ_BEFORE_NS * 1e-9)
        points += [(low, "{vdd}"), (low + edge, "0"), (low + edge + reset, "0"), (low + 2 * edge + reset, "{vdd}")]
        windows.append(k + 1 - first)
        first = k + 1
    stop = starts[-1] + length + settle + 10e-9
    reads.append(stop - READ_BEFORE_NS * 1e-9)
    windows.append(len(starts) - first)
    return " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points), reads, windows, stop


def train_run(runner, setting, parameters, rate_mhz, pedestal_ua, seed):
    starts, times, values = train(rate_mhz, pedestal_ua, seed)
    reset_points, reads, windows, stop = reset_plan(starts)
    detector = ["", "* POISSON TRAIN", *pwl_lines("vtrain train 0", times, values), "gtrain in 0 train 0 1u"]
    runner.load(bench.model_deck(setting, parameters, detector=detector, reset_points=reset_points), "train.sp")
    time, traces = runner.transient(stop * 1e9, TRAIN_STEP_LIMIT_NS, COUNT_NODES)
    readings = [read_counter(time, traces, at) for at in reads]
    counted = 0
    pulses = 0
    saturated = 0
    for reading, window in zip(readings, windows):
        if reading == 15:
            saturated += 1
        else:
            counted += reading
            pulses += window
        if reading > window:
            raise MeasureError(f"a window of {window} pulses read {reading}")
    return {"pulses": pulses, "counted": counted, "saturated_windows": saturated}


def count_loss(setting, runner, parameters, tau_s):
    rows = []
    for pedestal_index, pedestal in enumerate(PEDESTALS_UA):
        for rate_index, rate in enumerate(RATES_MHZ):
            seed = SEED + 100 * pedestal_index + rate_index
            result = train_run(runner, setting, parameters, rate, pedestal, seed)
            if result["pulses"] == 0:
                raise MeasureError(f"every window saturated at {rate} MHz")
            fraction = result["counted"] / result["pulses"]
            rate_hz = rate * 1e6
            rows.append({
                "corner": setting.corner, "pedestal_ua": pedestal, "rate_mhz": rate, **result,
                "counted_fraction": fraction,
                "nonparalysable": measure.nonparalysable(rate_hz, tau_s) / rate_hz,
                "paralysable": measure.paralysable(rate_hz, tau_s) / rate_hz,
                "tau_ns": tau_s * 1e9,
            })
    return rows


def law_errors(rows):
    """Largest gap of the counted fraction from each law."""
    return {law: max(abs(row["counted_fraction"] - row[law]) for row in rows)
            for law in ("nonparalysable", "paralysable")}


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


# AMPLITUDE SWEEP
def amplitude_rows(setting, runner, parameters):
    transistor, model = bench.compare(setting, runner, parameters, AMPLITUDES_UA)
    return [{"corner": setting.corner, "amplitude_ua": amplitude, "transistor_delay_ns": transistor[amplitude],
             "model_delay_ns": model[amplitude]} for amplitude in AMPLITUDES_UA]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records made with the comparator model at one corner.")
    parser.add_argument("record", choices=["pairs", "count-loss", "amplitude"])
    arguments = parser.parse_args(argv)
    try:
        setting = bench.setting_from_environment(os.environ)
        os.chdir(setting.directory)
        runner = bench.open_runner()
        figures = {}
        try:
            parameters, _ = bench.fitted_parameters(setting, runner)
            if arguments.record in ("pairs", "count-loss"):
                transistor, model = pair_limits(setting, runner, parameters)
                figures.update(transistor_pair_limit_ns=transistor, model_pair_limit_ns=model,
                               pair_difference_ns=abs(model - transistor))
            if arguments.record == "count-loss":
                rows = count_loss(setting, runner, parameters, transistor * 1e-9)
                path = OUTPUT / f"count_loss_{setting.corner}.csv"
                write_csv(path, rows)
                errors = law_errors(rows)
                figures.update({f"{law}_worst_gap": gap for law, gap in errors.items()})
                figures["loss_at_1mhz_worst"] = max(1 - row["counted_fraction"] for row in rows
                                                    if row["rate_mhz"] == 1)
                figures["saturated_windows"] = sum(row["saturated_windows"] for row in rows)
                print(f"wrote {path}")
            if arguments.record == "amplitude":
                rows = amplitude_rows(setting, runner, parameters)
                path = OUTPUT / f"amplitude_{setting.corner}.csv"
                write_csv(path, rows)
                for row in rows:
                    figures[f"delay_error_{row['amplitude_ua']:g}ua_ns"] = abs(
                        row["model_delay_ns"] - row["transistor_delay_ns"])
                print(f"wrote {path}")
        finally:
            runner.simulator.close()
    except (bench.BenchError, SimulationError, MeasureError) as error:
        print(f"model_records: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for line in bench.parameter_lines(parameters):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
