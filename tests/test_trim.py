import numpy as np
import pytest

from trim import procedure
from trim.procedure import (
    BracketOutOfOrder,
    NoBracket,
    RecordError,
    TrimError,
    TripOutsideStaircase,
    check_order,
    check_record,
    fit_trip,
    staircase,
    trim,
)


# SYNTHETIC TESTER
class CurveTester:
    """Ideal comparator on a trip curve, with optional faults in its counter record."""

    def __init__(self, raw_ua, gain_ua=0.25, sign_step_ua=0.0, fault=None):
        self.raw_ua = raw_ua
        self.gain_ua = gain_ua
        self.sign_step_ua = sign_step_ua
        self.fault = fault
        self.staircases = []

    def trip(self, code):
        return self.raw_ua + self.gain_ua * code + (self.sign_step_ua if code >= 0 else 0.0)

    def staircase(self, code, amplitudes):
        assert len(amplitudes) <= procedure.MAX_PULSES
        self.staircases.append((code, list(amplitudes)))
        increments = [1 if amplitude >= self.trip(code) else 0 for amplitude in amplitudes]
        if self.fault:
            increments = self.fault(len(self.staircases) - 1, increments)
        if increments is None or not isinstance(increments, list):
            return increments
        return [int(value) for value in np.cumsum(increments)] if increments else []

    def best_code(self, target=16.0):
        return min(range(-16, 16), key=lambda code: abs(self.trip(code) - target))


def within_one_or_refused(tester, start_code=None):
    try:
        result = trim(tester, start_code=start_code)
    except TrimError:
        return True
    return abs(result.code - tester.best_code()) <= 1


# KNOWN ANSWER
def test_known_answer():
    tester = CurveTester(17.3)
    result = trim(tester)
    assert result.code == -5  # a doubled gain gives -3, a swapped sign +5
    assert result.trip_ua == pytest.approx(16.05, abs=0.06)
    assert result.raw_trip_ua == pytest.approx(17.3, abs=0.33)
    assert result.bracket == (-5, -4) or result.bracket == (-6, -5)
    assert len(tester.staircases) <= 5


def test_code_bits_and_current():
    assert procedure.code_bits(-16) == (1, 0, 0, 0, 0)
    assert procedure.code_bits(-1) == (1, 1, 1, 1, 1)
    assert procedure.code_bits(5) == (0, 0, 1, 0, 1)
    assert [procedure.trim_current_ua(code) for code in (-16, -1, 0, 15)] == [-4.0, -0.25, 0.0, 3.75]
    with pytest.raises(ValueError):
        procedure.code_bits(16)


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
@pytest.mark.parametrize("sign_step", [-0.1, 0.6])
@pytest.mark.parametrize("raw", [15.9, 16.0, 16.1, 16.2, 16.35])
@pytest.mark.parametrize("start_side", [None, -2, 2])
def test_sign_bit_step(sign_step, raw, start_side):
    tester = CurveTester(raw, sign_step_ua=sign_step)
    start = None if start_side is None else tester.best_code() + start_side
    assert within_one_or_refused(tester, start_code=start)


def test_sign_bit_step_written_code_exact():
    tester = CurveTester(16.1, sign_step_ua=0.6)
    assert trim(tester).code == -1  # trip 15.85 at -1 against 16.7 at 0


# BROKEN RECORDS
def test_truncated_record_fails():
    tester = CurveTester(16.4, fault=lambda index, increments: increments[:-1])
    with pytest.raises(RecordError, match="short record"):
        trim(tester)


def test_last_three_pulses_lost():
    amplitudes = staircase(12.75, 0.5)
    increments = [1 if amplitude >= 16.0 else 0 for amplitude in amplitudes]
    readings = [int(value) for value in np.cumsum(increments)]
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
        check_record([int(value) for value in np.cumsum(increments)], 14)


def test_reading_above_pulses_sent():
    with pytest.raises(RecordError, match="above the pulses sent"):
        check_record([0, 0, 4, 4], 4)
    with pytest.raises(RecordError, match="above the pulses sent"):
        check_record([15] * 14, 14)


def test_decrement_refused():
    with pytest.raises(RecordError, match="decreased"):
        check_record([0, 1, 2, 1], 4)


@pytest.mark.parametrize("record", [None, "0123", {"a": 1}, 7, [0, 1, 1.5, 2], [0, "1", 2, 3],
                                    [0, True, 2, 3], [0, None, 1, 2]])
def test_missing_or_garbled_record(record):
    with pytest.raises(RecordError):
        check_record(record, 4)


def test_garbled_record_in_trim():
    tester = CurveTester(16.4, fault=lambda index, increments: None if index == 1 else increments)
    with pytest.raises(RecordError, match="no counter record"):
        trim(tester)


# REFUSALS OF THE SEARCH
@pytest.mark.parametrize("raw", [11.5, 20.5])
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
        check_order({-1: 16.05, 0: 15.8}, 16.0)
    with pytest.raises(BracketOutOfOrder):
        check_order({2: 15.9, 3: 15.7, 6: 16.2}, 16.0)


def test_measure_trip_moves_window():
    tester = CurveTester(17.0)
    trip = procedure.measure_trip(tester, 0, centre_ua=16.0)
    assert trip == pytest.approx(17.0, abs=0.06)
    assert len(tester.staircases) == 2
