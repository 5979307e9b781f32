from dataclasses import dataclass, field
from numbers import Integral

import numpy as np

TARGET_UA = 16.0
CODE_MIN = -16
CODE_MAX = 15
CODE_STEP_UA = 0.25  # nominal trip change per code
MAX_PULSES = 14

COARSE_START_UA = 11.8
COARSE_STEP_UA = 0.65  # 14 pulses span 11.8 to 20.25 uA, the trim range and a little more
FINE_STEP_UA = 0.1
MAX_FINE_STAIRCASES = 10
MAX_WINDOW_MOVES = 4
MAX_MISMATCHES = 2  # counts out of place that a staircase fit accepts


# ERRORS
class TrimError(Exception):
    pass


class RecordError(TrimError):
    pass


class TripOutsideStaircase(TrimError):
    pass


class NoBracket(TrimError):
    pass


class BracketOutOfOrder(TrimError):
    pass


# CODE AND CURRENT
def code_bits(code):
    """Two's complement bits (t4, t3, t2, t1, t0) of a trim code."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")
    word = code & 0x1F
    return tuple((word >> bit) & 1 for bit in (4, 3, 2, 1, 0))


def trim_current_ua(code):
    t4, t3, t2, t1, t0 = code_bits(code)
    return -4 * t4 + 2 * t3 + t2 + 0.5 * t1 + 0.25 * t0


def staircase(start_ua, step_ua, pulses=MAX_PULSES):
    if not 1 <= pulses <= MAX_PULSES:
        raise ValueError(f"a staircase has 1 to {MAX_PULSES} pulses, not {pulses}")
    return [round(start_ua + step_ua * k, 6) for k in range(pulses)]


# RECORD CHECKS
def check_record(record, pulses):
    """Return the per-pulse increments of a counter record, or refuse it."""
    if record is None:
        raise RecordError("no counter record was returned")
    if isinstance(record, (str, bytes, dict)) or not hasattr(record, "__len__"):
        raise RecordError(f"counter record has the wrong type ({type(record).__name__})")
    readings = []
    for index, value in enumerate(record):
        if isinstance(value, bool) or not isinstance(value, Integral):
            raise RecordError(f"reading {index + 1} is not an integer ({value!r})")
        readings.append(int(value))
    if len(readings) < pulses:
        raise RecordError(f"short record: {len(readings)} readings for {pulses} pulses sent")
    if len(readings) > pulses:
        raise RecordError(f"long record: {len(readings)} readings for {pulses} pulses sent")

    previous = 0
    increments = []
    for index, value in enumerate(readings):
        if value > index + 1:
            raise RecordError(f"reading {value} after pulse {index + 1} is above the pulses sent")
        if value < previous:
            raise RecordError(f"counter decreased from {previous} to {value} at pulse {index + 1}")
        if value - previous > 1:
            raise RecordError(f"counter rose by {value - previous} at pulse {index + 1}")
        increments.append(value - previous)
        previous = value
    return np.array(increments)


# STAIRCASE FIT
@dataclass
class Fit:
    trip_ua: float
    inside: bool  # False when every pulse is on one side of the trip
    side: int  # +1 trip above the staircase, -1 below, 0 inside
    mismatches: int


def fit_trip(amplitudes, increments):
    """Fit one rising step to the increments; the trip is the midpoint at the step.

    Positions that give equally few mismatches are averaged, so a single
    wrong count next to the transition moves the trip by one step at most.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    increments = np.asarray(increments)
    pulses = len(amplitudes)
    if pulses != len(increments):
        raise RecordError("staircase and increments differ in length")
    if np.any(np.diff(amplitudes) <= 0):
        raise ValueError("staircase amplitudes must rise")

    # position p: pulses before p stay silent, pulses from p on count
    mismatches = np.array([
        int(np.sum(increments[:p] == 1) + np.sum(increments[p:] == 0)) for p in range(pulses + 1)
    ])
    fewest = int(mismatches.min())
    if fewest > MAX_MISMATCHES:
        raise RecordError(f"readings fit no single transition ({fewest} counts out of place)")
    best = np.flatnonzero(mismatches == fewest)
    if best.min() == 0 and best.max() == pulses:
        raise RecordError("readings fit a transition below and above the staircase at once")
    if best.min() == 0:
        return Fit(float(amplitudes[0]), False, -1, fewest)
    if best.max() == pulses:
        return Fit(float(amplitudes[-1]), False, 1, fewest)

    edges = (amplitudes[best - 1] + amplitudes[best]) / 2
    return Fit(float(np.mean(edges)), True, 0, fewest)


# TESTER ACCESS
@dataclass
class Measurement:
    code: int
    amplitudes: list
    readings: list
    fit: Fit


@dataclass
class TrimResult:
    code: int
    trip_ua: float
    raw_trip_ua: float
    bracket: tuple
    trips: dict
    measurements: list = field(default_factory=list)


def run_staircase(tester, code, amplitudes, log=None):
    if len(amplitudes) > MAX_PULSES:
        raise ValueError(f"a staircase has at most {MAX_PULSES} pulses")
    record = tester.staircase(code, list(amplitudes))
    try:
        increments = check_record(record, len(amplitudes))
    except RecordError as error:
        raise RecordError(f"{error} (code {code}, staircase {amplitudes[0]:g} to {amplitudes[-1]:g} uA, "
                          f"readings {record!r})") from None
    result = Measurement(code, list(amplitudes), list(record), fit_trip(amplitudes, increments))
    if log is not None:
        log.append(result)
    return result


def measure_trip(tester, code, centre_ua=TARGET_UA, step_ua=FINE_STEP_UA, log=None):
    """Trip at one code from fine staircases, moving the window until the trip is inside."""
    span = step_ua * (MAX_PULSES - 1)
    start = centre_ua - span / 2
    for _ in range(MAX_WINDOW_MOVES + 1):
        measurement = run_staircase(tester, code, staircase(start, step_ua), log)
        if measurement.fit.inside:
            return measurement.fit.trip_ua
        start += measurement.fit.side * (span - step_ua)
    raise TripOutsideStaircase(
        f"trip at code {code} stays outside the fine staircase after {MAX_WINDOW_MOVES} moves")


# TRIM SEARCH
def coarse_trip(tester, log=None):
    measurement = run_staircase(tester, 0, staircase(COARSE_START_UA, COARSE_STEP_UA), log)
    if not measurement.fit.inside:
        where = "above" if measurement.fit.side > 0 else "below"
        raise TripOutsideStaircase(
            f"untrimmed trip is {where} the coarse staircase "
            f"({measurement.amplitudes[0]} to {measurement.amplitudes[-1]} uA)")
    return measurement.fit.trip_ua


def trim(tester, target_ua=TARGET_UA, start_code=None):
    """Search the trim code; start_code replaces the coarse estimate as the first fine code."""
    log = []
    raw_trip = coarse_trip(tester, log)
    code = int(np.clip(round((target_ua - raw_trip) / CODE_STEP_UA), CODE_MIN, CODE_MAX))
    if start_code is not None:
        code_bits(start_code)
        code = start_code

    trips = {}
    for _ in range(MAX_FINE_STAIRCASES):
        trips[code] = measure_trip(tester, code, predicted_trip(trips, code, raw_trip), log=log)
        check_order(trips, target_ua)
        bracket = find_bracket(trips, target_ua)
        if bracket:
            break
        code = next_code(trips, target_ua)
    else:
        raise NoBracket(f"no bracket after {MAX_FINE_STAIRCASES} fine staircases (codes {sorted(trips)})")

    low, high = bracket
    chosen = low if abs(trips[low] - target_ua) < abs(trips[high] - target_ua) else high
    return TrimResult(chosen, trips[chosen], raw_trip, bracket, dict(trips), log)


def predicted_trip(trips, code, raw_trip):
    if not trips:
        return raw_trip + CODE_STEP_UA * code
    nearest = min(trips, key=lambda known: abs(known - code))
    return trips[nearest] + CODE_STEP_UA * (code - nearest)


def check_order(trips, target_ua):
    below = [code for code, trip in trips.items() if trip < target_ua]
    above = [code for code, trip in trips.items() if trip >= target_ua]
    if below and above and max(below) > min(above):
        raise BracketOutOfOrder(
            f"code {min(above)} trips above {target_ua} uA but the higher code {max(below)} trips below")
    codes = sorted(trips)
    for lower, upper in zip(codes, codes[1:]):
        if upper == lower + 1 and trips[upper] < trips[lower]:
            raise BracketOutOfOrder(
                f"trip falls from {trips[lower]:.3f} uA at code {lower} to {trips[upper]:.3f} uA at code {upper}")


def find_bracket(trips, target_ua):
    for code in sorted(trips):
        if code + 1 in trips and trips[code] < target_ua <= trips[code + 1]:
            return code, code + 1
    return None


def next_code(trips, target_ua):
    below = [code for code, trip in trips.items() if trip < target_ua]
    above = [code for code, trip in trips.items() if trip >= target_ua]
    if below and above:
        return max(below) + 1
    if below:
        start = max(below)
        jump = max(1, int(np.ceil((target_ua - trips[start]) / CODE_STEP_UA)))
        if start == CODE_MAX:
            raise NoBracket(f"trip at code {CODE_MAX} is {trips[start]:.3f} uA, still below {target_ua} uA")
        return min(start + jump, CODE_MAX)
    start = min(above)
    jump = max(1, int(np.ceil((trips[start] - target_ua) / CODE_STEP_UA)))
    if start == CODE_MIN:
        raise NoBracket(f"trip at code {CODE_MIN} is {trips[start]:.3f} uA, still at or above {target_ua} uA")
    return max(start - jump, CODE_MIN)
