import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

WHERE_PATTERN = re.compile(r"^(?P<process>tt|ss|ff)_\d+C_(?P<volts>\d)v(?P<millivolts>\d\d) temp=(?P<temp>-?[\d.]+)$")
WIDTH_IN = 5.0
HEIGHT_IN = 3.2
DPI = 110


class PlotError(Exception):
    pass


# INPUTS
def read_table(path, columns):
    """Rows of a whitespace table as floats, each with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {error}") from error
        if len(values) != columns:
            raise PlotError(f"{path}:{number}: {len(values)} columns, not {columns}")
        rows.append(values)
    if not rows:
        raise PlotError(f"{path} holds no data")
    return np.array(rows)


def read_csv(path, numeric):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} holds no data")
    for number, row in enumerate(rows, 2):
        for name in numeric:
            try:
                row[name] = float(row[name])
            except (KeyError, TypeError, ValueError) as error:
                raise PlotError(f"{path}:{number}: column {name}: {error}") from error
    return rows


def delay_against_temperature(values_csv):
    """{(process, vdd): [(temp, delay_ns), ...]} from the response rows of a swept run."""
    curves = {}
    for row in read_csv(values_csv, ["value"]):
        if row["row"] != "response":
            continue
        match = WHERE_PATTERN.match(row["where"])
        if not match:
            raise PlotError(f"{values_csv}: unreadable place {row['where']!r}")
        key = (match["process"], float(f"{match['volts']}.{match['millivolts']}"))
        curves.setdefault(key, []).append((float(match["temp"]), row["value"]))
    if not curves:
        raise PlotError(f"{values_csv} has no response row")
    return {key: sorted(points) for key, points in curves.items()}


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(title, xlabel, ylabel):
    fig, axis = pyplot().subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    return fig, axis


def figure_pair(title, xlabel):
    fig, axes = pyplot().subplots(1, 2, figsize=(WIDTH_IN * 1.5, HEIGHT_IN), dpi=DPI)
    fig.suptitle(title, fontsize=10)
    for axis in axes:
        axis.set_xlabel(xlabel)
        axis.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {path}")


def plot_temperature(runs, out):
    fig, axis = figure("Response delay against temperature (extracted core)", "Temperature (C)", "Delay (ns)")
    for (process, vdd), points in sorted(delay_against_temperature(runs / "plots/temperature/spec/values.csv").items()):
        temps, delays = zip(*points)
        axis.plot(temps, delays, marker="o", label=f"{process}, {vdd:.1f} V")
    axis.axvspan(85, 125, color="grey", alpha=0.12, label="outside the rated range")
    axis.axhline(5, color="red", linestyle="--", linewidth=1, label="limit")
    axis.set_ylim(0, 5.5)
    axis.legend(fontsize=8)
    save(fig, out / "response_temperature.png")


def plot_amplitude(runs, out):
    rows = read_csv(runs / "model/amplitude.csv", ["amplitude_ua", "transistor_delay_ns", "model_delay_ns"])
    fig, axis = figure("Response delay against pulse amplitude", "Pulse peak (uA)", "Delay (ns)")
    for corner in sorted({row["corner"] for row in rows}):
        points = sorted((row["amplitude_ua"], row["transistor_delay_ns"], row["model_delay_ns"])
                        for row in rows if row["corner"] == corner)
        amplitude, transistor, model = zip(*points)
        line, = axis.plot(amplitude, transistor, marker="o", label=f"{corner}, transistors")
        axis.plot(amplitude, model, marker="x", linestyle="--", color=line.get_color(), label=f"{corner}, model")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=8)
    save(fig, out / "response_amplitude.png")


def plot_impedance(runs, out):
    data = read_table(runs / "plots/typical/spec/rin/tt_27C_1v80/zin_sweep.txt", 2)
    fig, axis = figure("Input impedance at idle, tt_27C_1v80 (extracted core)", "Frequency (Hz)", "|Z_in| (Ohm)")
    axis.semilogx(data[:, 0], data[:, 1])
    axis.set_ylim(bottom=0)
    axis.axvline(10e6, color="grey", linestyle=":", linewidth=1)
    axis.axhline(300, color="red", linestyle="--", linewidth=1, label="limit at 10 MHz")
    axis.legend(fontsize=8)
    save(fig, out / "input_impedance.png")


def plot_threshold_dac(runs, out):
    data = read_table(runs / "plots/typical/spec/dac/tt_27C_1v80/dac_transfer.txt", 2)
    samples = sorted((runs / "plots/dac_mismatch/spec/dac").glob("*/dac_transfer.txt"))
    if not samples:
        raise PlotError(f"no mismatch samples under {runs / 'plots/dac_mismatch/spec/dac'}")
    fig, (transfer, linearity) = figure_pair("Threshold DAC, tt_27C_1v80", "Code")
    transfer.plot(data[:, 0], data[:, 1], marker="o", markersize=3)
    transfer.set_ylabel("Current (uA)")
    for path in samples:
        current = read_table(path, 2)[:, 1]
        lsb = (current[-1] - current[0]) / (len(current) - 1)
        linearity.plot(np.arange(1, len(current)), np.diff(current) / lsb - 1, color="tab:blue", alpha=0.4,
                       linewidth=0.8)
    linearity.axhline(0.25, color="red", linestyle="--", linewidth=1)
    linearity.axhline(-0.25, color="red", linestyle="--", linewidth=1)
    linearity.set_ylabel("DNL (LSB)")
    linearity.set_title(f"DNL of {len(samples)} mismatch samples", fontsize=9)
    save(fig, out / "threshold_dac.png")


def plot_trim_dac(runs, out):
    data = read_table(runs / "plots/typical/spec/trim_dac/tt_27C_1v80/trim_transfer.txt", 2)
    fig, axis = figure("Trim DAC, tt_27C_1v80", "Signed code", "Current (uA)")
    axis.plot(data[:, 0], data[:, 1], marker="o", markersize=3, label="measured")
    axis.plot(data[:, 0], 0.25 * data[:, 0], linestyle="--", linewidth=1, label="0.25 uA a code")
    axis.legend(fontsize=8)
    save(fig, out / "trim_dac.png")


def plot_waveform(runs, out):
    data = read_table(runs / "plots/typical/spec/response/tt_27C_1v80/response_wave.txt", 8)
    time_ns = (data[:, 0] - data[0, 0]) * 1e9
    fig, axis = figure("Response to one 32 uA pulse, tt_27C_1v80 (extracted core)", "Time (ns)", "Voltage (V)")
    axis.plot(time_ns, data[:, 3], label="in")
    axis.plot(time_ns, data[:, 5], label="x")
    axis.plot(time_ns, data[:, 7], label="hit_n")
    other = axis.twinx()
    other.plot(time_ns, data[:, 1], color="grey", linestyle=":", label="detector (uA)")
    other.set_ylabel("Detector current (uA)")
    axis.legend(fontsize=8, loc="center right")
    save(fig, out / "response_waveform.png")


def plot_count_loss(runs, out):
    rows = read_csv(runs / "model/count_loss.csv",
                    ["pedestal_ua", "rate_mhz", "counted_fraction", "nonparalysable", "paralysable", "tau_ns"])
    fig, axis = figure("Counted fraction against rate (model and RTL counter)", "Mean rate (MHz)",
                       "Counted fraction")
    for corner in sorted({row["corner"] for row in rows}):
        for pedestal in sorted({row["pedestal_ua"] for row in rows if row["corner"] == corner}):
            points = sorted((row["rate_mhz"], row["counted_fraction"]) for row in rows
                            if row["corner"] == corner and row["pedestal_ua"] == pedestal)
            rate, fraction = zip(*points)
            axis.semilogx(rate, fraction, marker="o", markersize=3, linewidth=0.8,
                          label=f"{corner}, {pedestal:+g} uA")
        tau_ns = next(row["tau_ns"] for row in rows if row["corner"] == corner)
        rates = np.logspace(0, 2, 50)
        rate_per_ns = rates * 1e-3
        axis.semilogx(rates, 1 / (1 + rate_per_ns * tau_ns), color="black", linestyle="--", linewidth=0.8)
        axis.semilogx(rates, np.exp(-rate_per_ns * tau_ns), color="black", linestyle=":", linewidth=0.8)
    axis.plot([], [], color="black", linestyle="--", label="non-paralysable")
    axis.plot([], [], color="black", linestyle=":", label="paralysable")
    axis.legend(fontsize=6, ncol=2)
    save(fig, out / "count_loss.png")


PLOTS = {
    "temperature": plot_temperature,
    "amplitude": plot_amplitude,
    "impedance": plot_impedance,
    "threshold_dac": plot_threshold_dac,
    "trim_dac": plot_trim_dac,
    "waveform": plot_waveform,
    "count_loss": plot_count_loss,
}


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--only", nargs="*", choices=sorted(PLOTS), default=sorted(PLOTS))
    options = parser.parse_args(arguments)
    try:
        for name in options.only:
            PLOTS[name](options.runs, options.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
