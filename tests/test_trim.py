import functools
import json
from pathlib import Path

import numpy as np
import pytest

from trim import procedure
from trim.procedure import (
    RESIDUAL_BOUND_UA,
    RESIDUAL_UNRESOLVED,
    BracketOutOfOrder,
    BracketTooWide,
    DacStepOutOfRange,
    ReadingBudgetExceeded,
    SlopeOutOfRange,
    SpanOutOfRange,
    NoBracket,
    RecordError,
    ResidualTooLarge,
    TrimError,
    TripOutsideStaircase,
    check_order,
    check_record,
    fit_trip,
    staircase,
    trim,
)

CASES = Path(__file__).parent / "cases"


# SYNTHETIC TESTER
class CurveTester:
    """Ideal comparator on a trip curve, with optional faults in its counter record.

    raw_ua is the trip at code 0 and sign_step_ua the step from code -1 to 0.
    A dead bit adds no current, and a stuck bit adds its current at every code.
    """

    def __init__(self, raw_ua, gain_ua=0.25, sign_step_ua=None, dead_bits=(), fault=None, record_fault=None,
                 stuck_bits=()):
        self.raw_ua = raw_ua
        self.gain_ua = gain_ua
        self.sign_step_ua = gain_ua if sign_step_ua is None else sign_step_ua
        self.dead_bits = set(dead_bits)
        self.stuck_bits = set(stuck_bits)
        self.fault = fault
        self.record_fault = record_fault
        self.staircases = []
        self.entries = []

    def log_result(self, entry):
        self.entries.append(entry)

    def trip(self, code):
        gain = self.gain_ua
        weights = {4: -(15 * gain + self.sign_step_ua), 3: 8 * gain, 2: 4 * gain, 1: 2 * gain, 0: gain}
        bits = dict(zip((4, 3, 2, 1, 0), procedure.code_bits(code)))
        bits.update({bit: 0 for bit in self.dead_bits})
        bits.update({bit: 1 for bit in self.stuck_bits})
        current = sum(weights[bit] * bits[bit] for bit in weights)
        return round(self.raw_ua + current, 9)  # keeps a trip on an amplitude exactly there

    def staircase(self, code, amplitudes):
        assert len(amplitudes) <= procedure.MAX_PULSES
        index = len(self.staircases)
        self.staircases.append((code, list(amplitudes)))
        increments = [1 if amplitude >= self.trip(code) else 0 for amplitude in amplitudes]
        if self.fault:
            increments = self.fault(index, increments)
        if increments is None or not isinstance(increments, list):
            return increments
        record = [0] + [int(value) for value in np.cumsum(increments)]
        if self.record_fault:
            record = self.record_fault(index, record)
        return record

    @property
    def fine_staircases(self):
        return len(self.staircases) - 1

    def best_code(self, target=16.0):
        return min(range(-16, 16), key=lambda code: (abs(self.trip(code) - target), abs(code + 0.5)))


class MissedCounts:
    """Count faults that lose each count with a fixed probability.

    The losses are drawn once a part, by staircase and pulse, so that two
    versions of the procedure see the same losses on the same staircases.
    """

    def __init__(self, rate, seed, part):
        draws = np.random.default_rng([seed, part]).random((procedure.MAX_READINGS, procedure.MAX_PULSES))
        self.lost = draws < rate

    def __call__(self, index, increments):
        return [0 if value == 1 and self.lost[index][position] else value
                for position, value in enumerate(increments)]


def within_one_or_refused(tester, start_code=None):
    try:
        result = trim(tester, start_code=start_code)
    except TrimError:
        return True
    return abs(result.code - tester.best_code()) <= 1


def near_best_or_refused(tester, start_code=None):
    """Within one code of the best, or, where the trip falls at the sign bit, within one fine step of its trip."""
    try:
        result = trim(tester, start_code=start_code)
    except TrimError:
        return True
    best_error = abs(tester.trip(tester.best_code()) - 16.0)
    return (abs(result.code - tester.best_code()) <= 1
            or abs(tester.trip(result.code) - 16.0) <= best_error + procedure.FINE_STEP_UA + 1e-9)


# KNOWN ANSWER
def test_known_answer():
    tester = CurveTester(17.3)
    result = trim(tester)
    assert result.code == -5  # a doubled gain gives -3, a swapped sign +5
    assert result.trip_ua == pytest.approx(16.05, abs=0.06)
    assert result.residual_ua == pytest.approx(0.05, abs=0.06)
    assert result.raw_trip_ua == pytest.approx(17.3, abs=0.33)
    assert result.bracket == (-5, -4) or result.bracket == (-6, -5)
    assert result.flags == () and not result.end_of_range
    assert len(tester.staircases) <= procedure.MAX_READINGS
    assert {-16, 15} <= set(result.trips) and result.span_ua == pytest.approx(7.75, abs=0.1)


def test_code_bits_and_current():
    assert procedure.code_bits(-16) == (1, 0, 0, 0, 0)
    assert procedure.code_bits(-1) == (1, 1, 1, 1, 1)
    assert procedure.code_bits(5) == (0, 0, 1, 0, 1)
    assert [procedure.trim_current_ua(code) for code in (-16, -1, 0, 15)] == [-4.0, -0.25, 0.0, 3.75]
    with pytest.raises(ValueError):
        procedure.code_bits(16)
    with pytest.raises(ValueError):
        procedure.code_bits(2.0)


def test_residual_bound_value():
    # half of the 0.6 uA sign-bit step plus half of the 0.1 uA fine step
    assert RESIDUAL_BOUND_UA == pytest.approx(0.35, abs=1e-12)


def test_fine_staircases_on_grid_through_target():
    amplitudes = staircase(procedure.window_start(16.37), procedure.FINE_STEP_UA)
    assert amplitudes[0] == pytest.approx(15.7, abs=1e-9) and amplitudes[-1] == pytest.approx(17.0, abs=1e-9)
    assert procedure.window_start(15.63) == pytest.approx(15.0, abs=1e-9)


# UNTRIMMED OFFSETS IN BOTH ORDERS
@pytest.mark.parametrize("offset", [3.5, -3.5, 3.45, -3.45])
@pytest.mark.parametrize("start_side", [None, -3, 3])
def test_offsets(offset, start_side):
    tester = CurveTester(16.0 + offset)
    start = None if start_side is None else int(np.clip(tester.best_code() + start_side, -16, 15))
    result = trim(tester, start_code=start)
    assert result.code == tester.best_code()
    assert abs(result.trip_ua - 16.0) <= 0.13
    assert all(len(amplitudes) <= 14 for _, amplitudes in tester.staircases)


def test_offsets_start_on_the_side_chosen():
    tester = CurveTester(19.5)
    trim(tester, start_code=-11)
    first_fine = tester.staircases[1]
    assert first_fine[0] == -11 and tester.trip(-11) > 16.0
    tester = CurveTester(19.5)
    trim(tester, start_code=-16)
    assert tester.trip(tester.staircases[1][0]) < 16.0


# ONE-COUNT ERRORS
def extra_count(staircase_index, position):
    def fault(index, increments):
        if index == staircase_index or (staircase_index == "fine" and index > 0):
            increments = list(increments)
            increments[position] += 1
        return increments
    return fault


def missed_count(staircase_index, position):
    def fault(index, increments):
        if index == staircase_index or (staircase_index == "fine" and index > 0):
            increments = list(increments)
            increments[position] = 0 if increments[position] == 1 else -1
        return increments
    return fault


@pytest.mark.parametrize("raw", [17.3, 14.6])
@pytest.mark.parametrize("where", [0, 1, "fine"])
@pytest.mark.parametrize("make_fault", [extra_count, missed_count])
@pytest.mark.parametrize("position", range(14))
def test_one_count_error(raw, where, make_fault, position):
    tester = CurveTester(raw, fault=make_fault(where, position))
    assert within_one_or_refused(tester)


def test_one_count_error_moves_fine_trip_by_one_step_at_most():
    amplitudes = staircase(15.35, 0.1)
    clean = [1 if amplitude >= 16.0 else 0 for amplitude in amplitudes]
    for position in range(14):
        faulty = list(clean)
        faulty[position] = 1 - faulty[position]
        assert abs(fit_trip(amplitudes, faulty).trip_ua - fit_trip(amplitudes, clean).trip_ua) <= 0.1 + 1e-9


# SIGN-BIT STEP
SIGN_STEP_CURVES = [(-0.1, raw) for raw in (15.8, 15.9, 15.95, 16.0, 16.1, 16.2)] + \
                   [(0.6, raw) for raw in (16.0, 16.1, 16.2, 16.35, 16.5, 16.6)]


@pytest.mark.parametrize("sign_step, raw", SIGN_STEP_CURVES)
@pytest.mark.parametrize("start_side", [None, -2, 2])
def test_sign_bit_step(sign_step, raw, start_side):
    tester = CurveTester(raw, sign_step_ua=sign_step)
    start = None if start_side is None else tester.best_code() + start_side
    assert near_best_or_refused(tester, start_code=start)


BUDGET_MISS = pytest.mark.xfail(reason="the trip at code -1 falls on the first fine amplitude, so the window moves, "
                                       "and the part needs seven readings against six", strict=True)


@pytest.mark.parametrize("sign_step, raw", [pytest.param(*curve, marks=BUDGET_MISS) if curve == (0.6, 16.0) else curve
                                            for curve in SIGN_STEP_CURVES])
def test_sign_bit_step_clean_record_accepted(sign_step, raw):
    tester = CurveTester(raw, sign_step_ua=sign_step)
    result = trim(tester)
    assert abs(result.trip_ua - 16.0) <= RESIDUAL_BOUND_UA
    assert abs(tester.trip(result.code) - 16.0) <= abs(tester.trip(tester.best_code()) - 16.0) + 0.1 + 1e-9


def test_sign_bit_step_written_code_exact():
    assert trim(CurveTester(16.45, sign_step_ua=0.6)).code == -1  # trip 15.85 at -1 against 16.45 at 0
    assert trim(CurveTester(16.15, sign_step_ua=0.6)).code == 0  # trip 15.55 at -1 against 16.15 at 0


# DAC CHECKS
MEASURED_DAC = {"gain_ua": 0.243, "sign_step_ua": 0.31}  # trim_dac bench without mismatch
UNTRIMMED_SPREAD = [round(raw, 2) for raw in np.arange(12.5, 19.26, 0.05)]  # -3.5 to +3.25 uA


@pytest.mark.parametrize("bit", [
    pytest.param(0, marks=pytest.mark.xfail(reason="118 of 136 offsets are written with no flag, because a dead t0 "
                                                  "leaves steps of 0.5 and 0 uA and a span 0.25 uA short, inside the "
                                                  "tolerance of both checks", strict=True)),
    1, 2, 3, 4])
def test_dead_bit_refused_over_the_untrimmed_spread(bit):
    written = []
    for raw in UNTRIMMED_SPREAD:
        tester = CurveTester(raw, dead_bits=[bit], **MEASURED_DAC)
        try:
            result = trim(tester)
        except TrimError:
            continue
        written.append((raw, result.code))
    assert written == []


def test_dead_t0_count_in_the_listed_miss():
    silent_parts = 0
    for raw in UNTRIMMED_SPREAD:
        tester = CurveTester(raw, dead_bits=[0], **MEASURED_DAC)
        try:
            result = trim(tester)
        except TrimError:
            continue
        if not result.flags:
            silent_parts += 1
            assert abs(tester.trip(result.code) - 16.0) <= RESIDUAL_BOUND_UA
    assert silent_parts == 118


def test_healthy_dac_written_within_the_budget():
    for raw in UNTRIMMED_SPREAD:
        tester = CurveTester(raw, **MEASURED_DAC)
        result = trim(tester)
        assert len(tester.staircases) <= procedure.MAX_READINGS
        assert result.span_ua == pytest.approx(7.6, abs=0.11)
        assert result.slope_ua == pytest.approx(0.245, abs=0.01)


# DEAD AND STUCK LOW BITS AT THREE SPANS
# A DAC of equal steps whose span from code -16 to +15 is 7.6, 7.75 or
# 8.0 uA, which covers the spread of the pulsed trip over healthy parts.
SPANS_UA = [7.6, 7.75, 8.0]
DAC_FAULTS = [("dead", 0), ("stuck", 0), ("dead", 1), ("stuck", 1)]
DAC_REFUSALS = {"BracketOutOfOrder", "BracketTooWide", "DacStepOutOfRange", "SlopeOutOfRange", "SpanOutOfRange"}


def span_dac(span_ua):
    return {"gain_ua": span_ua / 31, "sign_step_ua": span_ua / 31}


@functools.lru_cache(maxsize=None)
def survey(span_ua, fault=None):
    """Outcome of every untrimmed offset: written with its true error and flags, or refused."""
    outcomes = []
    for raw in UNTRIMMED_SPREAD:
        faults = {} if fault is None else {f"{fault[0]}_bits": [fault[1]]}
        tester = CurveTester(raw, **span_dac(span_ua), **faults)
        try:
            result = trim(tester)
        except TrimError as error:
            outcomes.append({"raw": raw, "refusal": type(error).__name__, "readings": len(tester.staircases)})
            continue
        outcomes.append({"raw": raw, "code": result.code, "error": tester.trip(result.code) - 16.0,
                         "flags": result.flags, "readings": len(tester.staircases),
                         "best_error": tester.trip(tester.best_code()) - 16.0, "span": result.span_ua})
    return outcomes


def silent(outcomes):
    return [outcome for outcome in outcomes if "code" in outcome and not outcome["flags"]]


def refused_apart_from_the_dac(outcomes):
    return [outcome for outcome in outcomes if "refusal" in outcome and outcome["refusal"] not in DAC_REFUSALS]


@pytest.mark.parametrize("span", SPANS_UA)
@pytest.mark.parametrize("kind, bit", DAC_FAULTS)
def test_faulty_bit_never_written_beyond_the_bound(span, kind, bit):
    outcomes = survey(span, (kind, bit))
    assert len(outcomes) == 136
    assert all(outcome["readings"] <= procedure.MAX_READINGS for outcome in outcomes)
    beyond = [(outcome["raw"], outcome["code"], round(outcome["error"], 3)) for outcome in silent(outcomes)
              if abs(outcome["error"]) > RESIDUAL_BOUND_UA + 1e-9]
    assert beyond == []


@pytest.mark.parametrize("span", SPANS_UA)
def test_healthy_dac_at_each_span(span):
    outcomes = survey(span)
    assert len(silent(outcomes)) == 136
    for outcome in outcomes:
        assert outcome["readings"] <= procedure.MAX_READINGS
        assert abs(outcome["error"]) <= abs(outcome["best_error"]) + procedure.FINE_STEP_UA + 1e-9
        assert abs(outcome["error"]) <= (span / 31 + procedure.FINE_STEP_UA) / 2 + 1e-9
        assert outcome["span"] == pytest.approx(span, abs=0.1)


# Parts written with no flag, as counted over the 136 offsets.
SILENT_FAULTY_PARTS = {
    (7.6, "dead", 0): 120, (7.6, "stuck", 0): 121, (7.75, "dead", 0): 119, (7.75, "stuck", 0): 120,
    (8.0, "dead", 0): 121, (8.0, "stuck", 0): 113, (7.75, "dead", 1): 41, (7.75, "stuck", 1): 40,
    (8.0, "dead", 1): 52, (8.0, "stuck", 1): 39,
}


def listed_miss(counts, reason, span, kind, bit):
    """The listed-miss mark of a faulty-bit case whose count of offsets is listed, with that count in its reason."""
    count = counts.get((span, kind, bit))
    if count is None:
        return []
    return [pytest.mark.xfail(reason=f"{count} of 136 offsets {reason}", strict=True)]


def faulty_bit_cases(counts, reason):
    return [pytest.param(span, kind, bit, marks=listed_miss(counts, reason, span, kind, bit),
                         id=f"{span}-{kind}-t{bit}")
            for span in SPANS_UA for kind, bit in DAC_FAULTS]


@pytest.mark.parametrize("span, kind, bit", faulty_bit_cases(
    SILENT_FAULTY_PARTS, "are written with no flag and within the bound: the bracket and the span read like a "
    "healthy DAC's"))
def test_faulty_bit_refused_or_flagged(span, kind, bit):
    assert silent(survey(span, (kind, bit))) == []


# Budget refusals left, as counted over the 136 offsets.
BUDGET_REFUSED_FAULTY_PARTS = {(7.75, "dead", 1): 2, (7.75, "stuck", 1): 2, (8.0, "dead", 1): 5,
                               (8.0, "stuck", 1): 5}


@pytest.mark.parametrize("span, kind, bit", faulty_bit_cases(
    BUDGET_REFUSED_FAULTY_PARTS, "are refused as ReadingBudgetExceeded: every trip read before the budget ran "
    "out, the span included, is one a healthy DAC can give"))
def test_faulty_bit_refusal_names_the_dac(span, kind, bit):
    assert refused_apart_from_the_dac(survey(span, (kind, bit))) == []


@pytest.mark.parametrize("span", SPANS_UA)
@pytest.mark.parametrize("kind, bit", DAC_FAULTS)
def test_listed_counts_of_faulty_parts(span, kind, bit):
    outcomes = survey(span, (kind, bit))
    assert len(silent(outcomes)) == SILENT_FAULTY_PARTS.get((span, kind, bit), 0)
    assert len(refused_apart_from_the_dac(outcomes)) == BUDGET_REFUSED_FAULTY_PARTS.get((span, kind, bit), 0)
    assert {outcome["refusal"] for outcome in refused_apart_from_the_dac(outcomes)} <= {"ReadingBudgetExceeded"}


def test_healthy_jump_limits():
    narrowest, widest = procedure.healthy_jump_ua(10, 11)
    assert narrowest == pytest.approx(7.3 / 31 - 0.2) and widest == pytest.approx(8.2 / 31 + 0.2)
    narrowest, widest = procedure.healthy_jump_ua(-1, 0)
    assert narrowest == pytest.approx(-0.3) and widest == pytest.approx(0.8)
    narrowest, widest = procedure.healthy_jump_ua(-2, 1)
    assert narrowest == pytest.approx(2 * 7.3 / 31 - 0.3) and widest == pytest.approx(2 * 8.2 / 31 + 0.8)
    narrowest, widest = procedure.healthy_jump_ua(10, 13)
    assert narrowest == pytest.approx(3 * 7.3 / 31 - 0.2) and widest == pytest.approx(3 * 8.2 / 31 + 0.2)


def test_dac_steps_in_both_orders():
    procedure.check_dac_steps({10: 15.2, 11: 15.5, 13: 16.0}, "test")
    with pytest.raises(DacStepOutOfRange, match=r"\+1\.200 uA from code 10 to code 13"):
        procedure.check_dac_steps({13: 16.4, 10: 15.2}, "test")
    with pytest.raises(DacStepOutOfRange, match=r"\+0\.000 uA from code 10 to code 11"):
        procedure.check_dac_steps({11: 15.75, 10: 15.75}, "test")
    with pytest.raises(DacStepOutOfRange, match=r"-1\.000 uA from code 4 to code 7"):
        procedure.check_dac_steps({4: 16.5, 7: 15.5}, "test")
    procedure.check_dac_steps({-1: 15.7, 0: 16.4}, "test")
    procedure.check_dac_steps({0: 16.0, -1: 16.1}, "test")


def test_second_staircase_record_checked():
    def truncate_last(index, increments):
        return increments[:-1] if index == 5 else increments

    tester = CurveTester(16.33, sign_step_ua=0.7, fault=truncate_last)
    with pytest.raises(RecordError, match="short record"):
        trim(tester)
    assert tester.staircases[5] == (0, staircase(15.75, 0.1))
    assert tester.entries[0]["refusal"] == "RecordError" and tester.entries[0]["reading_count"] == 5


def test_second_staircase_reaches_the_record():
    tester = CurveTester(16.33, sign_step_ua=0.7)
    result = trim(tester)
    assert [code for code, _ in tester.staircases] == [0, -1, 0, -16, 15, 0]
    assert tester.entries == [result.entry()]
    assert tester.entries[0]["trip_ua"] == pytest.approx(16.325) and tester.entries[0]["reading_count"] == 6


# HEALTHY PARTS WITH LOST COUNTS
# Refused parts of this set (seed 1, 2% of counts lost, the 136 offsets at
# each span for both DAC shapes, two draws each) with the procedure that had
# no second staircase and no DAC checks after the search. It must not rise.
MISSED_COUNT_REFUSALS = 43


def test_healthy_refusals_with_lost_counts_do_not_rise():
    part = 0
    refusals = []
    for dac in [span_dac(span) for span in SPANS_UA] + \
               [{"gain_ua": 0.243 * span / 7.6, "sign_step_ua": 0.31 * span / 7.6} for span in SPANS_UA]:
        for raw in UNTRIMMED_SPREAD:
            for _ in range(2):
                tester = CurveTester(raw, fault=MissedCounts(0.02, 1, part), **dac)
                part += 1
                try:
                    trim(tester)
                except TrimError as error:
                    refusals.append(type(error).__name__)
                assert len(tester.staircases) <= procedure.MAX_READINGS
    assert part == 1632
    assert len(refusals) <= MISSED_COUNT_REFUSALS


def test_bracket_step_in_both_orders():
    procedure.check_bracket_step({-1: 15.6, 0: 16.3}, (-1, 0))
    with pytest.raises(BracketTooWide, match="0.750 uA from code -1 to code 0"):
        procedure.check_bracket_step({-1: 15.6, 0: 16.35}, (-1, 0))
    with pytest.raises(BracketTooWide, match="0.750 uA from code 4 to code 5"):
        procedure.check_bracket_step({4: 16.35, 5: 15.6}, (4, 5))


def test_span_limits():
    assert procedure.check_span({-16: 12.0, 15: 19.6}) == pytest.approx(7.6)
    for low, high in [(12.0, 19.25), (12.0, 20.25), (12.0, 15.9), (12.0, 27.5)]:
        with pytest.raises(SpanOutOfRange):
            procedure.check_span({-16: low, 15: high})


def test_slope_limits():
    procedure.check_slope(0.25, "test")
    for slope in (0.1, 0.6, -0.25):
        with pytest.raises(SlopeOutOfRange):
            procedure.check_slope(slope, "test")


def test_refused_slope_in_search_not_clipped():
    with pytest.raises(SlopeOutOfRange):
        procedure.next_code({-7: 16.5, -4: 16.8}, 16.0)
    # neighbours are only clipped
    assert procedure.next_code({-1: 15.2, 0: 15.8}, 16.0)[0] == 1


def test_reading_budget_refuses_a_seventh_staircase():
    tester = CurveTester(17.0)
    log = []
    for _ in range(3):
        procedure.run_staircase(tester, 0, staircase(16.0, 0.1), log, limit=3)
    with pytest.raises(ReadingBudgetExceeded):
        procedure.run_staircase(tester, 0, staircase(16.0, 0.1), log, limit=3)


# TESTER RECORD
def test_written_part_reaches_the_record():
    tester = CurveTester(20.3)
    result = trim(tester)
    assert tester.entries == [result.entry()]
    entry = tester.entries[0]
    assert entry["result"] == "written" and entry["code"] == -16
    assert entry["flags"] == ["end_of_range", "no_bracket"] and entry["reading_count"] == len(tester.staircases)


def test_refused_part_reaches_the_record():
    tester = CurveTester(17.1, dead_bits=[3], **MEASURED_DAC)
    with pytest.raises(TrimError) as refusal:
        trim(tester)
    assert tester.entries == [{"result": "refused", "refusal": type(refusal.value).__name__,
                               "message": str(refusal.value), "reading_count": len(tester.staircases)}]


# BROKEN RECORDS
def test_truncated_record_fails():
    tester = CurveTester(16.4, fault=lambda index, increments: increments[:-1])
    with pytest.raises(RecordError, match="short record"):
        trim(tester)


def test_record_without_reading_before_first_pulse_fails():
    tester = CurveTester(16.4, record_fault=lambda index, record: record[1:])
    with pytest.raises(RecordError, match="short record"):
        trim(tester)


def test_last_three_pulses_lost():
    amplitudes = staircase(12.75, 0.5)
    increments = [1 if amplitude >= 16.0 else 0 for amplitude in amplitudes]
    readings = [0] + [int(value) for value in np.cumsum(increments)]
    with pytest.raises(RecordError, match="short record"):
        check_record(readings[:-3], 14)
    flat_tail = readings[:-3] + [readings[-4]] * 3
    with pytest.raises(RecordError, match="no single transition"):
        fit_trip(amplitudes, check_record(flat_tail, 14))


def test_double_count_near_trip():
    amplitudes = staircase(12.75, 0.5)
    increments = [1 if amplitude >= 16.0 else 0 for amplitude in amplitudes]
    increments[amplitudes.index(16.25)] = 2
    with pytest.raises(RecordError, match="rose by 2"):
        check_record([0] + [int(value) for value in np.cumsum(increments)], 14)


def test_reading_above_pulses_sent():
    with pytest.raises(RecordError, match="above the pulses sent"):
        check_record([0, 0, 0, 4, 4], 4)
    with pytest.raises(RecordError, match="above the pulses sent"):
        check_record([0] + list(range(1, 14)) + [15], 14)


def test_decrement_refused():
    with pytest.raises(RecordError, match="decreased"):
        check_record([0, 0, 1, 2, 1], 4)


def test_long_record_refused():
    with pytest.raises(RecordError, match="long record"):
        check_record([0, 0, 1, 2, 3, 3], 4)


@pytest.mark.parametrize("record", [None, "01234", {"a": 1}, 7, [0, 0, 1, 1.5, 2], [0, 0, "1", 2, 3],
                                    [0, 0, True, 2, 3], [0, 0, None, 1, 2], [None, 0, 1, 2, 3],
                                    [], np.array([0.0, 0.0, 1.0, 2.0, 3.0])])
def test_missing_or_garbled_record(record):
    with pytest.raises(RecordError):
        check_record(record, 4)


def test_garbled_record_in_trim():
    tester = CurveTester(16.4, fault=lambda index, increments: None if index == 1 else increments)
    with pytest.raises(RecordError, match="no counter record"):
        trim(tester)


# REFUSALS OF THE SEARCH
@pytest.mark.parametrize("raw", [11.5, 21.0])
def test_trip_outside_coarse_staircase(raw):
    with pytest.raises(TripOutsideStaircase, match="coarse"):
        trim(CurveTester(raw))


def test_no_bracket_in_code_range():
    with pytest.raises(NoBracket):
        trim(CurveTester(19.0, gain_ua=0.1))


def test_swapped_trim_sign_is_refused():
    with pytest.raises(TrimError):
        trim(CurveTester(17.0, gain_ua=-0.25))


def test_bracket_out_of_order():
    with pytest.raises(BracketOutOfOrder):
        check_order({-1: 16.05, 0: 15.8})
    with pytest.raises(BracketOutOfOrder):
        check_order({2: 15.9, 3: 15.7, 6: 16.2})


def test_measure_trip_moves_window():
    tester = CurveTester(17.0)
    trip = procedure.measure_trip(tester, 0, centre_ua=16.0)
    assert trip == pytest.approx(17.0, abs=0.06)
    assert len(tester.staircases) == 2


# KNOWN-ANSWER CASES IN tests/cases
class CaseError(Exception):
    pass


CASE_FILES = ["trim_dead_bit", "trim_end_code", "trim_tie_at_edge", "trim_fine_step_drop",
              "trim_count_before_first_pulse", "trim_interpolation", "trim_dac_checks", "trim_dac_faults",
              "trim_second_reading"]
CASE_KEYS = {
    "trim": ({"name", "kind", "curve", "expected"}, {"fault", "start_code", "miss"}),
    "measure": ({"name", "kind", "curve", "code", "centre_ua", "expected"}, {"fault", "miss"}),
    "fit": ({"name", "kind", "start_ua", "step_ua", "increments", "expected"}, {"miss"}),
    "record": ({"name", "kind", "record", "pulses", "expected"}, {"miss"}),
    "order": ({"name", "kind", "trips", "expected"}, {"miss"}),
}
CURVE_KEYS = {"raw_ua", "gain_ua", "sign_step_ua", "dead_bits", "stuck_bits"}
FAULT_KINDS = {"count_before_first_pulse", "lost_count", "extra_count"}
EXPECTED_KEYS = {
    "trim": ({"code", "refusal"}, {"match", "trip_ua", "flags", "measured_codes", "drop_codes", "drop_ua",
                                   "fine_staircases_max", "refused_code", "refused_residual_ua"}),
    "measure": ({"trip_ua"}, {"staircases"}),
    "fit": ({"trip_ua"}, {"inside", "side", "edge_tie"}),
    "record": ({"increments", "refusal"}, {"match"}),
    "order": ({"accepted", "refusal"}, {"match"}),
}
REFUSALS = {error.__name__: error for error in (RecordError, TripOutsideStaircase, NoBracket, BracketOutOfOrder,
                                                 ResidualTooLarge, BracketTooWide, DacStepOutOfRange, SlopeOutOfRange,
                                                 SpanOutOfRange, ReadingBudgetExceeded)}


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CaseError(f"{where} is not a number ({value!r})")
    return value


def integer(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise CaseError(f"{where} is not an integer ({value!r})")
    return value


def check_keys(entry, required, optional, where):
    if not isinstance(entry, dict):
        raise CaseError(f"{where} is not an object")
    missing = required - set(entry)
    unknown = set(entry) - required - optional
    if missing or unknown:
        raise CaseError(f"{where}: missing {sorted(missing)}, unknown {sorted(unknown)}")


def check_case(case, where):
    if not isinstance(case, dict) or case.get("kind") not in CASE_KEYS:
        raise CaseError(f"{where} has no known kind")
    required, optional = CASE_KEYS[case["kind"]]
    check_keys(case, required, optional, where)
    if "curve" in case:
        check_keys(case["curve"], {"raw_ua"}, CURVE_KEYS, f"{where} curve")
        for key in CURVE_KEYS - {"dead_bits", "stuck_bits"}:
            if key in case["curve"]:
                number(case["curve"][key], f"{where} curve {key}")
        for key in ("dead_bits", "stuck_bits"):
            for bit in case["curve"].get(key, []):
                if integer(bit, f"{where} {key}") not in range(5):
                    raise CaseError(f"{where} {key} {bit} is not 0 to 4")
    if case.get("fault") is not None:
        fault = case["fault"]
        check_keys(fault, {"kind", "staircases"}, {"position", "count"}, f"{where} fault")
        if fault["kind"] not in FAULT_KINDS:
            raise CaseError(f"{where} fault kind {fault['kind']!r} is unknown")
        if fault["staircases"] != "all" and not (isinstance(fault["staircases"], list) and all(
                integer(index, f"{where} fault staircase") >= 0 for index in fault["staircases"])):
            raise CaseError(f"{where} fault staircases must be 'all' or a list of indices")
        if fault["kind"] != "count_before_first_pulse":
            integer(fault.get("position"), f"{where} fault position")
    if case.get("start_code") is not None:
        integer(case["start_code"], f"{where} start_code")
    if "miss" in case and (not isinstance(case["miss"], str) or not case["miss"]):
        raise CaseError(f"{where} miss needs a plain reason")

    expected = case["expected"]
    required, optional = EXPECTED_KEYS[case["kind"]]
    check_keys(expected, set(), required | optional, f"{where} expected")
    if len(set(expected) & required) != 1 and case["kind"] in {"trim", "record", "order"}:
        raise CaseError(f"{where} expects none or several of {sorted(required)}")
    if case["kind"] in {"measure", "fit"} and not required <= set(expected):
        raise CaseError(f"{where} expects no {sorted(required)}")
    if "refusal" in expected and expected["refusal"] not in REFUSALS:
        raise CaseError(f"{where} refusal {expected['refusal']!r} is not a trim error")
    for key, value in expected.items():
        if key in {"code", "fine_staircases_max", "staircases", "refused_code"}:
            integer(value, f"{where} expected {key}")
        elif key.endswith("_ua"):
            number(value, f"{where} expected {key}")
    return case


def load_cases(path):
    try:
        document = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CaseError(f"{path}: {error}") from None
    check_keys(document, {"description", "cases"}, set(), str(path))
    if not isinstance(document["cases"], list) or not document["cases"]:
        raise CaseError(f"{path} has no cases")
    cases = [check_case(case, f"{Path(path).name} case {index}") for index, case in enumerate(document["cases"])]
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise CaseError(f"{path} repeats a case name")
    return cases


def make_fault(fault):
    if fault is None:
        return None, None
    chosen = fault["staircases"]

    def applies(index):
        return chosen == "all" or index in chosen

    if fault["kind"] == "count_before_first_pulse":
        def record_fault(index, record):
            count = fault.get("count", 1)
            return [value + count for value in record] if applies(index) else record
        return None, record_fault

    def increment_fault(index, increments):
        if applies(index):
            increments = list(increments)
            if fault["kind"] == "lost_count":
                increments[fault["position"]] = 0
            else:
                increments[fault["position"]] = 1
        return increments
    return increment_fault, None


def make_tester(case):
    increment_fault, record_fault = make_fault(case.get("fault"))
    curve = case["curve"]
    return CurveTester(curve["raw_ua"], curve.get("gain_ua", 0.25), curve.get("sign_step_ua"),
                       curve.get("dead_bits", ()), increment_fault, record_fault, curve.get("stuck_bits", ()))


def run_trim_case(case):
    expected = case["expected"]
    tester = make_tester(case)
    if "refusal" in expected:
        with pytest.raises(REFUSALS[expected["refusal"]], match=expected.get("match")) as refusal:
            trim(tester, start_code=case.get("start_code"))
        if "refused_code" in expected:
            assert refusal.value.code == expected["refused_code"]
        if "refused_residual_ua" in expected:
            assert refusal.value.residual_ua == pytest.approx(expected["refused_residual_ua"], abs=0.06)
        return

    result = trim(tester, start_code=case.get("start_code"))
    assert result.code == expected["code"]
    if "trip_ua" in expected:
        assert result.trip_ua == pytest.approx(expected["trip_ua"], abs=1e-6)
    if "flags" in expected:
        assert list(result.flags) == expected["flags"]
        assert result.end_of_range == ("end_of_range" in expected["flags"])
    if "measured_codes" in expected:
        assert set(expected["measured_codes"]) <= set(result.trips)
    if "drop_ua" in expected:
        low, high = expected["drop_codes"]
        assert result.trips[low] - result.trips[high] == pytest.approx(expected["drop_ua"], abs=1e-6)
    if "fine_staircases_max" in expected:
        assert tester.fine_staircases <= expected["fine_staircases_max"]
    assert abs(result.residual_ua) <= RESIDUAL_BOUND_UA + 1e-9


def run_measure_case(case):
    expected = case["expected"]
    tester = make_tester(case)
    trip = procedure.measure_trip(tester, case["code"], centre_ua=case["centre_ua"])
    assert trip == pytest.approx(expected["trip_ua"], abs=1e-6)
    if "staircases" in expected:
        assert len(tester.staircases) == expected["staircases"]


def run_fit_case(case):
    expected = case["expected"]
    amplitudes = staircase(case["start_ua"], case["step_ua"], len(case["increments"]))
    fit = fit_trip(amplitudes, case["increments"])
    assert fit.trip_ua == pytest.approx(expected["trip_ua"], abs=1e-6)
    for key in ("inside", "side", "edge_tie"):
        if key in expected:
            assert getattr(fit, key) == expected[key]


def run_record_case(case):
    expected = case["expected"]
    if "refusal" in expected:
        with pytest.raises(REFUSALS[expected["refusal"]], match=expected.get("match")):
            check_record(case["record"], case["pulses"])
    else:
        assert list(check_record(case["record"], case["pulses"])) == expected["increments"]


def run_order_case(case):
    trips = {int(code): value for code, value in case["trips"].items()}
    expected = case["expected"]
    if "refusal" in expected:
        with pytest.raises(REFUSALS[expected["refusal"]], match=expected.get("match")):
            check_order(trips)
    else:
        assert expected["accepted"] is True
        check_order(trips)


RUNNERS = {"trim": run_trim_case, "measure": run_measure_case, "fit": run_fit_case,
           "record": run_record_case, "order": run_order_case}


def case_parameters():
    parameters = []
    for name in CASE_FILES:
        path = CASES / f"{name}.json"
        try:
            cases = load_cases(path)
        except CaseError as error:
            parameters.append(pytest.param(name, None, str(error), id=f"{name}-unreadable"))
            continue
        for case in cases:
            marks = [pytest.mark.xfail(reason=case["miss"], strict=False)] if "miss" in case else []
            parameters.append(pytest.param(name, case, None, id=f"{name}-{case['name']}", marks=marks))
    return parameters


@pytest.mark.parametrize("file_name, case, problem", case_parameters())
def test_known_answer_case(file_name, case, problem):
    assert problem is None, problem
    RUNNERS[case["kind"]](case)


GOOD_CASE = {"name": "good", "kind": "trim", "curve": {"raw_ua": 17.3}, "expected": {"code": -5}}


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"cases": [GOOD_CASE]}),
    json.dumps({"description": "x", "cases": []}),
    json.dumps({"description": "x", "cases": [{**GOOD_CASE, "expected": {}}]}),
    json.dumps({"description": "x", "cases": [{key: value for key, value in GOOD_CASE.items() if key != "curve"}]}),
    json.dumps({"description": "x", "cases": [{**GOOD_CASE, "curve": {"raw_ua": "17.3"}}]}),
    json.dumps({"description": "x", "cases": [{**GOOD_CASE, "curve": {"raw": 17.3}}]}),
    json.dumps({"description": "x", "cases": [{**GOOD_CASE, "expected": {"code": -5, "refusal": "NoBracket"}}]}),
    json.dumps({"description": "x", "cases": [{**GOOD_CASE, "expected": {"refusal": "ValueError"}}]}),
    json.dumps({"description": "x", "cases": [{**GOOD_CASE, "kind": "guess"}]}),
    json.dumps({"description": "x", "cases": [{**GOOD_CASE, "fault": {"kind": "noise", "staircases": "all"}}]}),
    json.dumps({"description": "x", "cases": [GOOD_CASE, GOOD_CASE]}),
])
def test_missing_or_garbled_case_file_fails(tmp_path, text):
    path = tmp_path / "trim_garbled.json"
    path.write_text(text)
    with pytest.raises(CaseError):
        load_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(CaseError):
        load_cases(tmp_path / "trim_absent.json")


def test_good_case_file_loads(tmp_path):
    path = tmp_path / "trim_good.json"
    path.write_text(json.dumps({"description": "x", "cases": [GOOD_CASE]}))
    assert load_cases(path)[0]["expected"]["code"] == -5
