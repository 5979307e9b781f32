import math
import re

import numpy as np


class MeasureError(Exception):
    pass


# WAVEFORMS
def check_trace(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape:
        raise MeasureError(f"{name}: trace of {values.size} points against {time.size} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: trace holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return time, values


def crossing(time, values, level, edge, after=None, name="trace"):
    """First time after `after` at which the trace crosses `level` on the given edge, interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, values = check_trace(time, values, name)
    level = np.broadcast_to(np.asarray(level, dtype=float), values.shape)
    above = values > level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if after is not None:
        hits = hits[time[hits + 1] > after]
    if hits.size == 0:
        raise MeasureError(f"{name} never crosses the level on its {edge}")
    k = hits[0]
    before = values[k] - level[k]
    past = values[k + 1] - level[k + 1]
    fraction = before / (before - past) if before != past else 0.0
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def value_at(time, values, at, name="trace"):
    time, values = check_trace(time, values, name)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{name}: {at:g} s lies outside the run")
    return float(np.interp(at, time, values))


def falling_edges(time, values, level, name="trace"):
    """Times at which the trace falls through `level`."""
    time, values = check_trace(time, values, name)
    above = values > level
    hits = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for k in hits:
        before = values[k] - level
        past = values[k + 1] - level
        times.append(float(time[k] + before / (before - past) * (time[k + 1] - time[k])))
    return times


def low_intervals(time, values, level, name="trace"):
    """(fall, rise) times of every low pulse; a trace that ends low is refused."""
    time, values = check_trace(time, values, name)
    intervals = []
    for fall in falling_edges(time, values, level, name):
        try:
            rise = crossing(time, values, level, "rise", after=fall, name=name)
        except MeasureError as error:
            raise MeasureError(f"{name} falls at {fall:g} s and never rises") from error
        intervals.append((fall, rise))
    return intervals


# BLOCK FIGURES
def admittance_point(z_real, z_imag, frequency):
    """Admittance from the impedance at one frequency."""
    z = complex(z_real, z_imag)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)) or abs(z) == 0 or frequency <= 0:
        raise MeasureError(f"unusable impedance {z} at {frequency:g} Hz")
    y = 1 / z
    if y.real <= 0:
        raise MeasureError(f"impedance {z} at {frequency:g} Hz has no positive conductance")
    return y


def parallel_rc(y, frequency):
    """Resistance and capacitance in parallel that give the admittance at one frequency."""
    return 1 / y.real, y.imag / (2 * math.pi * frequency)


def input_admittance(gm_cg, a_amp, tau_amp, c_in, frequency):
    """Regulated common gate: gm (1 + A / (1 + s tau)) beside the node's capacitance."""
    s = 2j * math.pi * frequency
    return gm_cg * (1 + a_amp / (1 + s * tau_amp)) + s * c_in


def input_fit(points, loop_frequencies, node_frequency, iterations=30):
    """gm_cg, a_amp, tau_amp and c_in from admittances at two loop frequencies and one high frequency.

    The amplifier term is taken from the two loop points, where 1/A is linear in
    frequency, and gm and the capacitance from the high point, where the
    amplifier's remaining gain is subtracted. The two steps are repeated until
    they agree.
    """
    try:
        loop = [(2 * math.pi * f, points[f]) for f in loop_frequencies]
        node_omega, node = 2 * math.pi * node_frequency, points[node_frequency]
    except KeyError as error:
        raise MeasureError(f"no admittance at {error.args[0]:g} Hz") from error
    if len(loop) != 2 or loop[0][0] >= loop[1][0] or loop[1][0] >= node_omega:
        raise MeasureError("input fit needs two loop frequencies in order below the node frequency")
    gm_cg, c_in = node.real, node.imag / node_omega
    a_amp = tau_amp = None
    for _ in range(iterations):
        terms = [y - gm_cg - 1j * omega * c_in for omega, y in loop]
        if min(abs(term) for term in terms) < 1e-6 * abs(node):
            raise MeasureError("the admittance shows no amplifier term below the node frequency")
        inverse = [gm_cg / term for term in terms]
        a_amp = 2 / (inverse[0].real + inverse[1].real)
        tau_amp = a_amp * 0.5 * sum(value.imag / omega for (omega, _), value in zip(loop, inverse))
        gain = a_amp / (1 + 1j * node_omega * tau_amp)
        gm_cg = node.real / (1 + gain.real)
        c_in = (node.imag - gm_cg * gain.imag) / node_omega
    for name, value in (("gm_cg", gm_cg), ("a_amp", a_amp), ("tau_amp", tau_amp), ("c_in", c_in)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"input fit gives {name} = {value:g}")
    return gm_cg, a_amp, tau_amp, c_in


def ramp_current(time, start, stop, low, high):
    """Current of a linear ramp from `low` at `start` to `high` at `stop`."""
    if stop <= start:
        raise MeasureError("ramp ends before it starts")
    return low + (high - low) * (time - start) / (stop - start)


def clamp_slopes(v_idle, v_half, v_low, v_m, i_trip, i_firing):
    """Exponential clamp law through the idle point, the half-trip point and the firing level.

    The upper clamp carries the whole trip current at idle and half of it at half
    the trip, which gives its slope. Its current at v_m is the knee, and the lower
    clamp carries i_firing at v_low.
    """
    if not v_low < v_m < v_half < v_idle:
        raise MeasureError(f"clamp levels out of order: low {v_low:.4f}, v_m {v_m:.4f}, "
                           f"half {v_half:.4f}, idle {v_idle:.4f} V")
    if i_trip <= 0 or i_firing <= 0:
        raise MeasureError(f"clamp currents must be positive: trip {i_trip:g}, firing {i_firing:g} A")
    slope_high = (v_idle - v_half) / math.log(2)
    knee = i_trip * math.exp(-(v_idle - v_m) / slope_high)
    if knee >= i_firing:
        raise MeasureError(f"clamp knee {knee:g} A above the firing current {i_firing:g} A")
    slope_low = (v_m - v_low) / math.log(i_firing / knee)
    return slope_high, slope_low, knee


def bisect(function, low, high, target, steps=40):
    """Argument in [low, high] at which an increasing function meets the target."""
    f_low = function(low) - target
    f_high = function(high) - target
    if f_low > 0 or f_high < 0:
        raise MeasureError(f"target {target:g} outside {f_low + target:g} to {f_high + target:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def bisect_log(function, low, high, target, steps=40):
    """As bisect, halving the ratio of the bounds instead of their difference."""
    if not 0 < low < high:
        raise MeasureError(f"logarithmic bounds {low:g} and {high:g}")
    return math.exp(bisect(lambda value: function(math.exp(value)), math.log(low), math.log(high), target, steps))


def bisect_bounded(function, low, high, target, steps=40):
    """As bisect_log, but a target beyond the function's range gives the nearer bound."""
    if function(low) >= target:
        return low
    if function(high) <= target:
        return high
    return bisect_log(function, low, high, target, steps)


def least_reaching(reading, low, high, resolution, before, after, name="reading"):
    """Least argument at which a reading changes from `before` to `after`, by halving.

    It assumes one change inside [low, high], and returns the upper end of the
    last interval, so the answer reads `after` and lies within the resolution
    above the change.
    """
    ends = reading(low), reading(high)
    if ends != (before, after):
        raise MeasureError(f"{name} read {ends[0]} at {low:g} and {ends[1]} at {high:g}, "
                           f"so its change from {before} to {after} lies outside the range")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        value = reading(middle)
        if value not in (before, after):
            raise MeasureError(f"{name} read {value} at {middle:g}")
        if value == after:
            high = middle
        else:
            low = middle
    return high


# DEAD TIME
def nonparalysable(rate, tau):
    return rate / (1 + rate * tau)


def paralysable(rate, tau):
    return rate * math.exp(-rate * tau)


# WINDOWED COUNTS
def window_totals(readings, saturation=15):
    """Counts summed over windows, with saturated windows kept apart."""
    counted = 0
    saturated = 0
    for reading in readings:
        if not isinstance(reading, (int, np.integer)) or reading < 0 or reading > saturation:
            raise MeasureError(f"counter reading {reading!r}")
        if reading == saturation:
            saturated += 1
        else:
            counted += int(reading)
    return counted, saturated


def poisson_starts(rate, count, seed, first=0.0):
    """Start times of `count` pulses of a Poisson train at `rate`, from a fixed seed."""
    if rate <= 0 or count < 1:
        raise MeasureError("a train needs a positive rate and at least one pulse")
    generator = np.random.default_rng(seed)
    gaps = generator.exponential(1 / rate, count)
    return first + np.cumsum(gaps) - gaps[0]


def trapezoid_sum(starts, amplitudes, rise, top, fall, pedestal=0.0):
    """Breakpoints of the sum of trapezoid pulses on a pedestal, as (times, values)."""
    starts = np.asarray(starts, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if starts.shape != amplitudes.shape:
        raise MeasureError("starts and amplitudes differ in length")
    corners = np.concatenate([starts, starts + rise, starts + rise + top, starts + rise + top + fall])
    times = np.unique(np.round(corners, 15))
    values = np.full(times.shape, float(pedestal))
    for start, amplitude in zip(starts, amplitudes):
        shape = np.interp(times, [start, start + rise, start + rise + top, start + rise + top + fall],
                          [0.0, amplitude, amplitude, 0.0], left=0.0, right=0.0)
        values += shape
    return times, values


def counter_word(levels, supply):
    """Counter reading from the levels of count3 to count0 at one time."""
    if len(levels) != 4 or not supply > 0:
        raise MeasureError(f"counter read from {len(levels)} bits at a supply of {supply!r} V")
    word = 0
    for weight, level in zip((8, 4, 2, 1), levels):
        if not math.isfinite(level) or 0.2 * supply < level < 0.8 * supply:
            raise MeasureError(f"count bit {weight} at {level!r} V")
        word += weight if level > supply / 2 else 0
    return word


def reset_gaps(starts, length, count_target, settle, reset):
    """Indices of pulses after which the counter is read and reset.

    A reset goes only into a gap where the last pulse has ended, hit_n has had
    `settle` to rise, and the reset is over before the next pulse starts, so the
    counter misses no edge. Each window closes at the first such gap after
    `count_target` pulses.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.size < 2 or np.any(np.diff(starts) <= 0):
        raise MeasureError("a train needs at least two pulses in order")
    after = []
    in_window = 0
    for k in range(starts.size - 1):
        in_window += 1
        if in_window >= count_target and starts[k + 1] - starts[k] > length + settle + reset:
            after.append(k)
            in_window = 0
    return after


# SHAPER BENCH
# The shaper's bench starts each least time at 1 s, so a figure from 1 us up
# was never measured.
SHAPER_UNMEASURED_NS = 1000.0


def printed_figures(text, names):
    """Each named figure, printed exactly once as 'name = number' in a bench's output."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name} reads {value!r}") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} reads {value!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("the output lacks " + ", ".join(missing))
    return found


def shaper_times(text):
    """Least low and least high time of hit_n in s, from the output of the shaper's own bench."""
    figures = printed_figures(text, ("least_low_ns", "least_high_ns"))
    for name, value in figures.items():
        if not 0 < value < SHAPER_UNMEASURED_NS:
            raise MeasureError(f"{name} = {value:g} was never measured")
    return figures["least_low_ns"] * 1e-9, figures["least_high_ns"] * 1e-9
