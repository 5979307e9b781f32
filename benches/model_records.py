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
# The limit of each pair is bisected on the transistors and the model in the
# same run. The near-trip pulse sits this far above the transistors' pulsed trip.
PAIR_UA = 32.0
LARGE_PAIR_UA = 64.0
OVERLOAD_UA = 320.0
NEAR_TRIP_ABOVE_UA = 0.5
PAIR_FIRST_NS = 2.0
PAIR_LAST_NS = 16.0
PAIR_RESOLUTION_NS = 0.01
PAIR_TAIL_NS = 30.0
PAIR_STEP_LIMIT_NS = 0.01  # narrow hit_n pulses are under-read at coarser steps
VARIANT_DETECTOR_PF = 3.0
VARIANT_EDGE_NS = 4.0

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
def pair_count(runner, first_ua, second_ua, spacing_ns):
    stop = bench.PULSE_START_NS + spacing_ns + PAIR_TAIL_NS
    settings = bench.pulse_settings(first_ua, second_ua=second_ua,
                                    second_start_ns=bench.PULSE_START_NS + spacing_ns)
    time, traces = runner.transient(stop, PAIR_STEP_LIMIT_NS, COUNT_NODES, settings)
    return read_counter(time, traces, (stop - 1) * 1e-9)


def pair_bisection(runner, first_ua, second_ua, over_counts=None):
    """Least spacing at which the pair counts 2, assuming one change from 1 to 2 counts in the range.

    A channel without the hit shaper can clock the counter twice on the runt
    between two pulses at the limit. Such a pair has separated, so it reads as
    2, and each one is listed in over_counts.
    """
    def count(spacing):
        reading = pair_count(runner, first_ua, second_ua, spacing)
        if reading > 2 and over_counts is not None:
            over_counts.append((spacing, reading))
            return 2
        return reading

    return measure.least_reaching(count, PAIR_FIRST_NS, PAIR_LAST_NS, PAIR_RESOLUTION_NS, before=1, after=2,
                                  name=f"a {first_ua:g} then {second_ua:g} uA pair")


def pair_kinds(near_ua):
    return {
        "equal": (PAIR_UA, PAIR_UA),
        "near_then_large": (near_ua, LARGE_PAIR_UA),
        "large_then_near": (LARGE_PAIR_UA, near_ua),
        "overload": (OVERLOAD_UA, PAIR_UA),
    }


def pair_limits(setting, runner, parameters, transistor_trip):
    """Pair limits of the transistors and the model at this corner, with the pulsed trips they rest on."""
    runner.load(bench.transistor_deck(setting), "pairs_transistors.sp")
    near = transistor_trip + NEAR_TRIP_ABOVE_UA
    kinds = pair_kinds(near)
    over_counts = {"transistor": [], "model": []}
    transistor = {name: pair_bisection(runner, *amplitudes, over_counts["transistor"])
                  for name, amplitudes in kinds.items()}
    runner.load(bench.model_deck(setting, parameters), "pairs_model.sp")
    model_trip = bench.pulsed_trip(runner, bench.MODEL_NODES, "hit_n") * 1e6
    model = {name: pair_bisection(runner, *amplitudes, over_counts["model"]) for name, amplitudes in kinds.items()}
    figures = {"transistor_pulsed_trip_ua": transistor_trip, "model_pulsed_trip_ua": model_trip,
               "near_trip_pulse_ua": near}
    for name in kinds:
        figures[f"transistor_{name}_pair_ns"] = transistor[name]
        figures[f"model_{name}_pair_ns"] = model[name]
        figures[f"{name}_pair_difference_ns"] = model[name] - transistor[name]
    figures["worst_pair_difference_ns"] = max(abs(model[name] - transistor[name]) for name in kinds)
    for source, pairs in over_counts.items():
        figures[f"{source}_over_counts"] = len(pairs)
        for spacing, reading in pairs:
            print(f"{source} pair {spacing:.4f} ns apart read {reading}", file=sys.stderr)
    return figures


def variant_delays(setting, runner, parameters):
    """Delay at 32 uA with a 3 pF detector and with 4 ns edges, transistors and model."""
    variants = {"3pf": {"detector_pf": VARIANT_DETECTOR_PF}, "4ns_edges": {"edge_ns": VARIANT_EDGE_NS}}
    figures = {}
    for source, deck, hit_node, nodes in (
            ("transistor", bench.transistor_deck(setting), "xchannel.hit_n", bench.CHANNEL_NODES),
            ("model", bench.model_deck(setting, parameters), "hit_n", bench.MODEL_NODES)):
        runner.load(deck, f"variants_{source}.sp")
        for name, changes in variants.items():
            settings = bench.pulse_settings(PAIR_UA, **changes)
            time, traces = runner.transient(bench.PULSE_RUN_NS, bench.PULSE_STEP_NS, nodes, settings)
            figures[f"{source}_delay_{name}_ns"] = bench.response_delay(time, traces, hit_node)[0]
    for name in variants:
        figures[f"delay_error_{name}_ns"] = figures[f"model_delay_{name}_ns"] - figures[f"transistor_delay_{name}_ns"]
    return figures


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
            parameters, targets = bench.fitted_parameters(setting, runner)
            if arguments.record == "pairs":
                figures.update(pair_limits(setting, runner, parameters, targets["pulsed_trip"] * 1e6))
                report(figures)
                figures.update(variant_delays(setting, runner, parameters))
            if arguments.record == "count-loss":
                runner.load(bench.transistor_deck(setting), "pairs_transistors.sp")
                transistor = pair_bisection(runner, PAIR_UA, PAIR_UA)
                runner.load(bench.model_deck(setting, parameters), "pairs_model.sp")
                model = pair_bisection(runner, PAIR_UA, PAIR_UA)
                figures.update(transistor_pair_limit_ns=transistor, model_pair_limit_ns=model,
                               pair_difference_ns=abs(model - transistor))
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
    report(figures)
    for line in bench.parameter_lines(parameters):
        print(line)
    return 0


def report(figures):
    """Prints each figure once, so a long record shows what it has before a later step fails."""
    for name, value in figures.items():
        if name not in PRINTED:
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", flush=True)
            PRINTED.add(name)


PRINTED = set()


if __name__ == "__main__":
    sys.exit(main())
