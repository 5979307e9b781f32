import math
from dataclasses import dataclass, field
from numbers import Integral

import numpy as np

TARGET_UA = 16.0
CODE_MIN = -16
CODE_MAX = 15
CODE_STEP_UA = 0.25  # nominal trip change per code
MAX_PULSES = 14

COARSE_START_UA = 11.75
COARSE_STEP_UA = 0.7  # 11.75 to 20.85 uA, every untrimmed trip that an end code can bring within the bound
FINE_STEP_UA = 0.1
MAX_WINDOW_MOVES = 4
MAX_MISMATCHES = 2  # counts out of place that a staircase fit accepts

WIDEST_STEP_UA = 0.6  # sign-bit step between codes -1 and 0, the widest of a healthy DAC over mismatch
RESIDUAL_BOUND_UA = (WIDEST_STEP_UA + FINE_STEP_UA) / 2  # nearer code of the widest step, plus fine resolution
ORDER_TOLERANCE_UA = FINE_STEP_UA  # a flat sign-bit step can read one fine step low
SLOPE_MIN_UA = CODE_STEP_UA / 2
SLOPE_MAX_UA = CODE_STEP_UA * 2
SLOPE_MIN_CODES = 3  # codes apart before a slope between two trips is judged
WIDEST_BRACKET_UA = WIDEST_STEP_UA + ORDER_TOLERANCE_UA

# A fine trip lies within half a fine step of the truth, so a written trip
# read more than this far from the target may be off by more than the
# bound. One more staircase on the grid moved by half a fine step then
# halves the reading step.
RESOLVED_RESIDUAL_UA = RESIDUAL_BOUND_UA - FINE_STEP_UA / 2
SECOND_READING_BOUND_UA = RESIDUAL_BOUND_UA - FINE_STEP_UA / 4

# DAC span from code -16 to +15, -4 to +3.75 uA by design. A healthy DAC
# gives 7.51 to 7.60 uA, and the pulsed trip of the channel moves 7.5 to 8.0 uA
# over the same codes (20 samples each at tt, ss and ff, fine staircases). A
# dead t1 takes 0.5 uA off, so the tolerance stays below that.
SPAN_CODES = (CODE_MIN, CODE_MAX)
SPAN_UA = 7.75
SPAN_TOLERANCE_UA = 0.45
MAX_READINGS = 6  # staircases a part, coarse and span readings included

# Trip change between two codes that a healthy DAC can give: every step
# other than the sign-bit step within the gains that the span window allows,
# the sign-bit step from -0.1 to 0.6 uA, and one fine step of reading plus
# one count out of place on top.
WIDEST_GAIN_UA = (SPAN_UA + SPAN_TOLERANCE_UA) / (CODE_MAX - CODE_MIN)
NARROWEST_GAIN_UA = (SPAN_UA - SPAN_TOLERANCE_UA) / (CODE_MAX - CODE_MIN)
NARROWEST_STEP_UA = -ORDER_TOLERANCE_UA  # sign-bit step
JUMP_TOLERANCE_UA = 2 * FINE_STEP_UA

END_OF_RANGE = "end_of_range"
NO_BRACKET = "no_bracket"
RESIDUAL_UNRESOLVED = "residual_unresolved"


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


class BracketTooWide(TrimError):
    pass


class DacStepOutOfRange(TrimError):
    pass


class SlopeOutOfRange(TrimError):
    pass


class SpanOutOfRange(TrimError):
    pass


class ReadingBudgetExceeded(TrimError):
    pass


class ResidualTooLarge(TrimError):
    def __init__(self, message, code, trip_ua, residual_ua):
        super().__init__(message)
        self.code = code
        self.trip_ua = trip_ua
        self.residual_ua = residual_ua


# CODE AND CURRENT
def code_bits(code):
    """Two's complement bits (t4, t3, t2, t1, t0) of a trim code."""
    if isinstance(code, bool) or not isinstance(code, Integral):
        raise ValueError(f"trim code {code!r} is not an integer")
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


def window_start(centre_ua, step_ua=FINE_STEP_UA):
    """First amplitude of a fine staircase centred near centre_ua, on a grid through the target."""
    # rounded before the floor, because -6.5 steps comes out as -6.500000000000001
    steps = round((centre_ua - TARGET_UA) / step_ua - (MAX_PULSES - 1) / 2, 6)
    return TARGET_UA + step_ua * math.floor(steps + 0.5)


# RECORD CHECKS
def check_record(record, pulses):
    """Return the per-pulse increments of a counter record, or refuse it.

    The record holds the reading after reset and before the first pulse,
    then one reading after each pulse.
    """
    if record is None:
        raise RecordError("no counter record was returned")
    if isinstance(record, (str, bytes, dict)) or not hasattr(record, "__len__"):
        raise RecordError(f"counter record has the wrong type ({type(record).__name__})")
    readings = []
    for index, value in enumerate(record):
        if isinstance(value, bool) or not isinstance(value, Integral):
            raise RecordError(f"reading {index} is not an integer ({value!r})")
        readings.append(int(value))
    if len(readings) < pulses + 1:
        raise RecordError(f"short record: {len(readings)} readings for {pulses} pulses sent and the one before")
    if len(readings) > pulses + 1:
        raise RecordError(f"long record: {len(readings)} readings for {pulses} pulses sent and the one before")
    if readings[0] != 0:
        raise RecordError(f"count before the first pulse: the counter read {readings[0]} after reset")

    increments = []
    for pulse in range(1, pulses + 1):
        previous, value = readings[pulse - 1], readings[pulse]
        if value > pulse:
            raise RecordError(f"reading {value} after pulse {pulse} is above the pulses sent")
        if value < previous:
            raise RecordError(f"counter decreased from {previous} to {value} at pulse {pulse}")
        if value - previous > 1:
            raise RecordError(f"counter rose by {value - previous} at pulse {pulse}")
        increments.append(value - previous)
    return np.array(increments)


# STAIRCASE FIT
@dataclass
class Fit:
    trip_ua: float
    inside: bool  # False when every pulse is on one side of the trip
    side: int  # +1 trip above the staircase, -1 below, 0 inside
    mismatches: int
    edge_tie: bool = False  # a transition beyond an edge fitted as well as the one taken inside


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

    # Ties between an edge and the inside go to the inside. A trip on the
    # last amplitude with that count lost fits both, and moving the window
    # would put the trip on the new window's edge again.
    inner = best[(best > 0) & (best < pulses)]
    if len(inner):
        edges = (amplitudes[inner - 1] + amplitudes[inner]) / 2
        return Fit(float(np.mean(edges)), True, 0, fewest, edge_tie=len(inner) < len(best))
    if len(best) > 1:
        raise RecordError("readings fit a transition below and above the staircase at once")
    if best[0] == 0:
        return Fit(float(amplitudes[0]), False, -1, fewest)
    return Fit(float(amplitudes[-1]), False, 1, fewest)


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
    bracket: tuple  # None when an end code was taken without one
    trips: dict
    measurements: list = field(default_factory=list)
    flags: tuple = ()
    target_ua: float = TARGET_UA
    span_ua: float = math.nan
    slope_ua: float = math.nan

    @property
    def residual_ua(self):
        return self.trip_ua - self.target_ua

    @property
    def end_of_range(self):
        return END_OF_RANGE in self.flags

    @property
    def readings(self):
        return len(self.measurements)

    def entry(self):
        """The part's line in the tester's record."""
        return {"result": "written", "code": self.code, "trip_ua": self.trip_ua, "raw_trip_ua": self.raw_trip_ua,
                "bracket": list(self.bracket) if self.bracket else None, "flags": list(self.flags),
                "span_ua": self.span_ua, "slope_ua": self.slope_ua, "reading_count": self.readings}


def run_staircase(tester, code, amplitudes, log=None, limit=None):
    if len(amplitudes) > MAX_PULSES:
        raise ValueError(f"a staircase has at most {MAX_PULSES} pulses")
    if limit is not None and log is not None and len(log) >= limit:
        raise ReadingBudgetExceeded(
            f"code {code} needs reading {len(log) + 1}, beyond the {limit} left to the search "
            f"(codes read: {sorted({measurement.code for measurement in log})})")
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


def measure_trip(tester, code, centre_ua=TARGET_UA, step_ua=FINE_STEP_UA, log=None, limit=None):
    """Trip at one code from fine staircases, moving the window until the trip is inside."""
    span = step_ua * (MAX_PULSES - 1)
    start = window_start(centre_ua, step_ua)
    recentred = False
    for _ in range(MAX_WINDOW_MOVES + 1):
        fit = run_staircase(tester, code, staircase(start, step_ua), log, limit).fit
        if fit.inside and (recentred or not fit.edge_tie):
            return fit.trip_ua

        # An edge tie is taken as inside, then measured once more with the
        # trip in the middle, because one wrong count beyond the edge gives
        # the same readings.
        if fit.inside:
            start = window_start(fit.trip_ua, step_ua)
            recentred = True
        else:
            start += fit.side * (span - step_ua)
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
    """Search the trim code and check the DAC; start_code replaces the coarse estimate as the first fine code.

    The part's entry (the result or the refusal) goes to tester.log_result
    before the result is returned or the refusal raised.
    """
    log = []
    try:
        result = search(tester, target_ua, start_code, log)
    except TrimError as error:
        tester.log_result({"result": "refused", "refusal": type(error).__name__, "message": str(error),
                           "reading_count": len(log)})
        raise
    tester.log_result(result.entry())
    return result


def search(tester, target_ua, start_code, log):
    raw_trip = coarse_trip(tester, log)
    if start_code is None:
        code = int(np.clip(round((target_ua - raw_trip) / CODE_STEP_UA), CODE_MIN, CODE_MAX))
    else:
        code_bits(start_code)
        code = int(start_code)
    centre = raw_trip + CODE_STEP_UA * code

    # search, leaving a reading for each span end not yet measured
    trips = {}
    while True:
        limit = MAX_READINGS - sum(1 for end in SPAN_CODES if end not in trips and end != code)
        try:
            trips[code] = measure_trip(tester, code, centre, log=log, limit=limit)
        except ReadingBudgetExceeded as error:
            # The readings kept for the span go to the DAC checks instead, so
            # that a broken DAC is refused as such and not binned with a
            # noisy part.
            how = f"search stopped at reading {len(log)}: {error}"
            check_dac_steps(trips, how)
            if trips:
                check_dac_after_search(tester, trips, log, how)
            raise
        check_order(trips)
        bracket = find_bracket(trips, target_ua)
        if bracket or range_end(trips, target_ua) is not None:
            break
        code, centre = next_code(trips, target_ua)

    # bracket and residual
    if bracket:
        check_bracket_step(trips, bracket)
    chosen = nearest_code(trips, target_ua) if bracket else range_end(trips, target_ua)
    residual = trips[chosen] - target_ua
    if abs(residual) > RESIDUAL_BOUND_UA + 1e-9:
        if bracket is None:
            raise NoBracket(
                f"trip at end code {chosen} is {trips[chosen]:.3f} uA, {residual:+.3f} uA from {target_ua} uA, "
                f"beyond the {RESIDUAL_BOUND_UA:.2f} uA that a healthy DAC leaves")
        raise ResidualTooLarge(
            f"trip at code {chosen} is {trips[chosen]:.3f} uA, {residual:+.3f} uA from {target_ua} uA, "
            f"beyond the {RESIDUAL_BOUND_UA:.2f} uA that a healthy DAC leaves (codes {sorted(trips)})",
            chosen, trips[chosen], residual)

    # DAC span and slope
    for end in SPAN_CODES:
        if end not in trips:
            trips[end] = span_trip(tester, end, trips[chosen] + trim_current_ua(end) - trim_current_ua(chosen), log)
    check_order(trips)
    slope = fitted_slope(trips)
    check_slope(slope, f"fitted over codes {sorted(trips)}")
    span = check_span(trips)

    # second reading of a trip near the bound
    flags = ()
    trip = trips[chosen]
    if abs(trip - target_ua) > RESOLVED_RESIDUAL_UA + 1e-9:
        if len(log) < MAX_READINGS:
            trip = second_reading(tester, chosen, trip, target_ua, bracket, log)
        else:
            flags = (RESIDUAL_UNRESOLVED,)

    if chosen in (CODE_MIN, CODE_MAX):
        flags = ((END_OF_RANGE,) if bracket else (END_OF_RANGE, NO_BRACKET)) + flags
    return TrimResult(chosen, trip, raw_trip, bracket, dict(trips), log, flags, target_ua, span, slope)


def check_dac_after_search(tester, trips, log, how):
    last = log[-1].code if log[-1].code in trips else min(trips, key=lambda code: abs(code - log[-1].code))
    for end in SPAN_CODES:
        if end not in trips and len(log) < MAX_READINGS:
            trips[end] = span_trip(tester, end, trips[last] + trim_current_ua(end) - trim_current_ua(last), log)
    check_order(trips)
    check_dac_steps(trips, how)
    if all(end in trips for end in SPAN_CODES):
        check_slope(fitted_slope(trips), f"fitted over codes {sorted(trips)}, {how}")
        check_span(trips)


def second_reading(tester, code, trip_ua, target_ua, bracket, log):
    """Trip at the written code from its first fine reading and one more on the grid moved by half a step."""
    amplitudes = staircase(window_start(trip_ua) + FINE_STEP_UA / 2, FINE_STEP_UA)
    fit = run_staircase(tester, code, amplitudes, log).fit
    if not fit.inside:
        raise TripOutsideStaircase(
            f"trip at code {code} left a second staircase centred on its first reading ({trip_ua:.3f} uA)")
    trip = (trip_ua + fit.trip_ua) / 2
    residual = trip - target_ua
    if abs(residual) <= SECOND_READING_BOUND_UA + 1e-9:
        return trip

    message = (f"trip at code {code} reads {trip:.3f} uA over two staircases, {residual:+.3f} uA from "
               f"{target_ua} uA, beyond the {RESIDUAL_BOUND_UA:.2f} uA that a healthy DAC leaves")
    if bracket is None:
        raise NoBracket(message)

    # Both codes of the bracket then lie beyond the bound, further apart
    # than the widest step of a healthy DAC.
    raise DacStepOutOfRange(f"{message}, so codes {bracket[0]} and {bracket[1]} are more than "
                            f"{WIDEST_STEP_UA:g} uA apart")


def healthy_jump_ua(low, high):
    """Narrowest and widest trip change from code low to code high that a healthy DAC gives."""
    steps = high - low
    if low < 0 <= high:
        return ((steps - 1) * NARROWEST_GAIN_UA + NARROWEST_STEP_UA - JUMP_TOLERANCE_UA,
                (steps - 1) * WIDEST_GAIN_UA + WIDEST_STEP_UA + JUMP_TOLERANCE_UA)
    return steps * NARROWEST_GAIN_UA - JUMP_TOLERANCE_UA, steps * WIDEST_GAIN_UA + JUMP_TOLERANCE_UA


def check_dac_steps(trips, how):
    codes = sorted(trips)
    for index, low in enumerate(codes):
        for high in codes[index + 1:]:
            jump = trips[high] - trips[low]
            narrowest, widest = healthy_jump_ua(low, high)
            if not narrowest - 1e-9 <= jump <= widest + 1e-9:
                raise DacStepOutOfRange(
                    f"trip moves {jump:+.3f} uA from code {low} to code {high}, outside the {narrowest:+.2f} to "
                    f"{widest:+.2f} uA of a healthy DAC ({how})")


def span_trip(tester, code, predicted_ua, log):
    """One fine staircase centred on the trip that a healthy DAC gives at an end code."""
    measurement = run_staircase(tester, code, staircase(window_start(predicted_ua), FINE_STEP_UA), log)
    if not measurement.fit.inside:
        where = "above" if measurement.fit.side > 0 else "below"
        raise SpanOutOfRange(
            f"trip at end code {code} is {where} {measurement.amplitudes[0 if where == 'below' else -1]:g} uA, "
            f"more than {FINE_STEP_UA * (MAX_PULSES - 1) / 2:.2f} uA from the {predicted_ua:.3f} uA "
            f"that a DAC of {SPAN_UA} uA span gives")
    return measurement.fit.trip_ua


def check_bracket_step(trips, bracket):
    low, high = bracket
    step = abs(trips[high] - trips[low])
    if step > WIDEST_BRACKET_UA + 1e-9:
        raise BracketTooWide(
            f"trip steps {step:.3f} uA from code {low} to code {high}, wider than the {WIDEST_BRACKET_UA:.2f} uA "
            f"of a healthy DAC")


def fitted_slope(trips):
    codes = np.array(sorted(trips), dtype=float)
    values = np.array([trips[code] for code in sorted(trips)])
    return float(np.polyfit(codes, values, 1)[0])


def check_slope(slope, how):
    if not SLOPE_MIN_UA <= slope <= SLOPE_MAX_UA:
        raise SlopeOutOfRange(
            f"trip slope {slope:.3f} uA a code ({how}) is outside {SLOPE_MIN_UA:g} to {SLOPE_MAX_UA:g} uA")


def check_span(trips):
    span = trips[CODE_MAX] - trips[CODE_MIN]
    if abs(span - SPAN_UA) > SPAN_TOLERANCE_UA + 1e-9:
        raise SpanOutOfRange(
            f"trip moves {span:.3f} uA from code {CODE_MIN} to code {CODE_MAX}, outside "
            f"{SPAN_UA - SPAN_TOLERANCE_UA:g} to {SPAN_UA + SPAN_TOLERANCE_UA:g} uA")
    return span


def nearest_code(trips, target_ua):
    # Equal distances go to the code nearer the middle of the range, and to
    # 0 over -1, so that the written code keeps trim range on both sides.
    return min(trips, key=lambda code: (round(abs(trips[code] - target_ua), 9), abs(code + 0.5), code < 0))


def check_order(trips):
    codes = sorted(trips)
    highest = codes[0]
    for code in codes[1:]:
        if trips[code] < trips[highest] - ORDER_TOLERANCE_UA - 1e-9:
            raise BracketOutOfOrder(
                f"trip falls from {trips[highest]:.3f} uA at code {highest} to {trips[code]:.3f} uA "
                f"at code {code}, more than {ORDER_TOLERANCE_UA:g} uA")
        if trips[code] > trips[highest]:
            highest = code


def find_bracket(trips, target_ua):
    """Adjacent measured codes on either side of the target, rising first."""
    pairs = [(code, code + 1) for code in sorted(trips) if code + 1 in trips]
    rising = [(low, high) for low, high in pairs if trips[low] < target_ua <= trips[high]]
    falling = [(low, high) for low, high in pairs if trips[high] < target_ua <= trips[low]]
    return (rising + falling)[0] if rising or falling else None


def range_end(trips, target_ua):
    """The end code when every measured trip is on its side of the target and that end is measured."""
    codes = sorted(trips)
    if codes[-1] == CODE_MAX and all(trips[code] < target_ua for code in codes):
        return CODE_MAX
    if codes[0] == CODE_MIN and all(trips[code] >= target_ua for code in codes):
        return CODE_MIN
    return None


def nearest_integer(value):
    return math.floor(value + 0.5)


def next_code(trips, target_ua):
    """Next code to measure and its predicted trip, by interpolation on the trips so far."""
    codes = sorted(trips)

    # crossing between two measured codes
    for low, high in zip(codes, codes[1:]):
        if (trips[low] < target_ua) != (trips[high] < target_ua):
            slope = (trips[high] - trips[low]) / (high - low)
            if slope > 0:
                guess = low + (target_ua - trips[low]) / slope
            else:
                guess = (low + high) / 2
            code = int(np.clip(nearest_integer(guess), low + 1, high - 1))
            return code, trips[low] + max(slope, 0.0) * (code - low)

    # every trip on one side
    # Neighbouring codes can read a slope outside the limits on a healthy DAC
    # (the sign-bit step and two fine steps of reading), so only codes at
    # least SLOPE_MIN_CODES apart are refused, and nearer ones clipped.
    if len(codes) > 1:
        slope = (trips[codes[-1]] - trips[codes[0]]) / (codes[-1] - codes[0])
        if codes[-1] - codes[0] >= SLOPE_MIN_CODES:
            check_slope(slope, f"codes {codes[0]} to {codes[-1]}")
        slope = float(np.clip(slope, SLOPE_MIN_UA, SLOPE_MAX_UA))
    else:
        slope = CODE_STEP_UA
    if trips[codes[0]] < target_ua:
        start = codes[-1]
        code = min(max(nearest_integer(start + (target_ua - trips[start]) / slope), start + 1), CODE_MAX)
    else:
        start = codes[0]
        code = max(min(nearest_integer(start - (trips[start] - target_ua) / slope), start - 1), CODE_MIN)
    return code, trips[start] + slope * (code - start)
