import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402


# CROSSINGS
def triangle():
    time = np.linspace(0, 4e-9, 401)
    values = np.interp(time, [0, 2e-9, 4e-9], [0.0, 2.0, 0.0])
    return time, values


def test_crossing_finds_each_edge():
    time, values = triangle()
    assert measure.crossing(time, values, 1.0, "rise") == pytest.approx(1e-9, abs=1e-13)
    assert measure.crossing(time, values, 1.0, "fall") == pytest.approx(3e-9, abs=1e-13)
    assert measure.crossing(time, values, 0.5, "fall", after=2e-9) == pytest.approx(3.5e-9, abs=1e-13)


def test_crossing_against_a_trace_level():
    time, values = triangle()
    level = np.full(time.shape, 1.5)
    assert measure.crossing(time, values, level, "rise") == pytest.approx(1.5e-9, abs=1e-13)


def test_crossing_refuses_a_missing_edge_and_garbled_traces():
    time, values = triangle()
    with pytest.raises(MeasureError):
        measure.crossing(time, values, 3.0, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(time, values, 1.0, "up")
    garbled = values.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        measure.crossing(time, garbled, 1.0, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(time[:-1], values, 1.0, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(time[::-1], values, 1.0, "rise")


def test_falling_edges_counts_each_fall():
    time = np.linspace(0, 9, 901)
    values = np.where((time % 4) < 2, 1.0, 0.0)
    edges = measure.falling_edges(time, values, 0.5)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(2.0, abs=0.02)
    assert edges[1] == pytest.approx(6.0, abs=0.02)


# BLOCK FIGURES
def test_admittance_recovers_parallel_rc():
    resistance, capacitance, frequency = 230.0, 0.27e-12, 3e9
    y = 1 / resistance + 2j * math.pi * frequency * capacitance
    z = 1 / y
    r, c = measure.admittance(z.real, z.imag, frequency)
    assert r == pytest.approx(resistance, rel=1e-9)
    assert c == pytest.approx(capacitance, rel=1e-9)


def test_admittance_refuses_garbled_impedance():
    with pytest.raises(MeasureError):
        measure.admittance(float("nan"), 0.0, 1e6)
    with pytest.raises(MeasureError):
        measure.admittance(0.0, 0.0, 1e6)
    with pytest.raises(MeasureError):
        measure.admittance(-100.0, 5.0, 1e6)


def test_clamp_slopes_recover_an_exponential_law():
    v_m, knee, slope_high, slope_low = 0.9, 0.5e-6, 0.06, 0.045
    i_trip, i_firing = 15e-6, 35e-6
    v_idle = v_m + slope_high * math.log(i_trip / knee)
    v_half = v_idle - slope_high * math.log(2)
    v_low = v_m - slope_low * math.log(i_firing / knee)
    high, low, found_knee = measure.clamp_slopes(v_idle, v_half, v_low, v_m, i_trip, i_firing)
    assert high == pytest.approx(slope_high, rel=1e-9)
    assert low == pytest.approx(slope_low, rel=1e-9)
    assert found_knee == pytest.approx(knee, rel=1e-9)


def test_clamp_slopes_refuse_levels_out_of_order():
    with pytest.raises(MeasureError):
        measure.clamp_slopes(1.1, 1.05, 0.95, 0.9, 15e-6, 35e-6)
    with pytest.raises(MeasureError):
        measure.clamp_slopes(1.05, 1.1, 0.75, 0.9, 15e-6, 35e-6)
    with pytest.raises(MeasureError):
        measure.clamp_slopes(1.1, 1.05, 0.75, 0.9, 15e-6, -1e-6)


def test_ramp_current_and_bisect():
    assert measure.ramp_current(3e-6, 1e-6, 5e-6, 0.0, 20.0) == pytest.approx(10.0)
    assert measure.ramp_current(3e-6, 1e-6, 5e-6, 20.0, 0.0) == pytest.approx(10.0)
    assert measure.ramp_current(2e-6, 1e-6, 5e-6, 20.0, 0.0) == pytest.approx(15.0)
    assert measure.bisect(lambda x: x * x, 0.0, 4.0, 2.0) == pytest.approx(math.sqrt(2), rel=1e-6)
    with pytest.raises(MeasureError):
        measure.bisect(lambda x: x, 0.0, 1.0, 2.0)


# DEAD TIME
def test_pair_limit_is_the_first_spacing_after_the_last_single():
    spacings = [4.0, 5.0, 6.0, 7.0, 8.0]
    assert measure.pair_limit(spacings, [1, 1, 2, 1, 2]) == 8.0
    assert measure.pair_limit(spacings, [1, 1, 1, 2, 2]) == 7.0


def test_pair_limit_refuses_a_bad_record():
    with pytest.raises(MeasureError):
        measure.pair_limit([4.0, 5.0], [1, 3])
    with pytest.raises(MeasureError):
        measure.pair_limit([4.0, 5.0], [2, 2])
    with pytest.raises(MeasureError):
        measure.pair_limit([4.0, 5.0], [1, 1])
    with pytest.raises(MeasureError):
        measure.pair_limit([5.0, 4.0], [1, 2])
    with pytest.raises(MeasureError):
        measure.pair_limit([], [])


def test_dead_time_laws():
    rate, tau = 10e6, 6.65e-9
    assert measure.nonparalysable(rate, tau) == pytest.approx(10e6 / 1.0665, rel=1e-9)
    assert measure.paralysable(rate, tau) == pytest.approx(10e6 * math.exp(-0.0665), rel=1e-9)
    assert measure.paralysable(100e6, tau) < measure.nonparalysable(100e6, tau)


# WINDOWS AND TRAINS
def test_window_totals_keep_saturated_windows_apart():
    assert measure.window_totals([3, 15, 4, 0]) == (7, 1)
    assert measure.window_totals([15, 15]) == (0, 2)
    with pytest.raises(MeasureError):
        measure.window_totals([3, 16])
    with pytest.raises(MeasureError):
        measure.window_totals([3, -1])
    with pytest.raises(MeasureError):
        measure.window_totals([3, 2.5])


def test_poisson_train_rate_and_seed():
    starts = measure.poisson_starts(10e6, 20000, seed=7)
    assert starts[0] == 0.0
    assert np.all(np.diff(starts) > 0)
    assert len(starts) / starts[-1] == pytest.approx(10e6, rel=0.03)
    assert np.array_equal(starts, measure.poisson_starts(10e6, 20000, seed=7))
    with pytest.raises(MeasureError):
        measure.poisson_starts(0.0, 10, seed=1)


def test_trapezoid_sum_adds_overlapping_pulses():
    times, values = measure.trapezoid_sum([0.0, 3e-9], [32.0, 20.0], 2e-9, 3e-9, 2e-9, pedestal=3.0)
    at = lambda t: float(np.interp(t, times, values))  # noqa: E731
    assert at(0.0) == pytest.approx(3.0)
    assert at(2e-9) == pytest.approx(35.0)
    assert at(4e-9) == pytest.approx(32.0 + 10.0 + 3.0)
    assert at(6e-9) == pytest.approx(16.0 + 20.0 + 3.0)
    assert at(20e-9) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.trapezoid_sum([0.0], [1.0, 2.0], 2e-9, 3e-9, 2e-9)


# BENCH
def test_response_delay_from_threshold_to_half_supply():
    time = np.linspace(0, 40e-9, 4001)
    pulse = np.interp(time, [10e-9, 12e-9, 15e-9, 17e-9], [0, 32, 32, 0], left=0, right=0)
    hit = np.where(time < 13e-9, 1.8, 0.0)
    traces = {"pulse1": pulse, "pulse2": np.zeros_like(time), "ramp": np.zeros_like(time),
              "vdd": np.full_like(time, 1.8), "hit_n": hit}
    delay, start = model_bench.response_delay(time, traces, "hit_n")
    assert start == pytest.approx(11e-9, abs=1e-12)
    assert delay == pytest.approx(2.0, abs=0.02)


def test_response_delay_refuses_a_channel_that_never_fires():
    time = np.linspace(0, 40e-9, 4001)
    pulse = np.interp(time, [10e-9, 12e-9, 15e-9, 17e-9], [0, 32, 32, 0], left=0, right=0)
    traces = {"pulse1": pulse, "pulse2": np.zeros_like(time), "ramp": np.zeros_like(time),
              "vdd": np.full_like(time, 1.8), "hit_n": np.full_like(time, 1.8)}
    with pytest.raises(MeasureError):
        model_bench.response_delay(time, traces, "hit_n")


def test_bench_refuses_a_missing_environment():
    with pytest.raises(model_bench.BenchError):
        model_bench.setting_from_environment({"SIGNOFF_CORNER": "tt_27C_1v80"})
    environment = {name: "1" for name in model_bench.REQUIRED}
    environment["SIGNOFF_HEADER"] = "/nonexistent/header.spice"
    with pytest.raises(model_bench.BenchError):
        model_bench.setting_from_environment(environment)


def test_model_card_names_every_parameter():
    parameters = model_bench.Parameters(
        r_in=230.0, c_in=0.27e-12, i_trip=14.8e-6, i_hyst=2.2e-6, c_x=98e-15, v_m=0.92, v_high=1.1,
        v_slope_high=0.076, v_slope_low=0.052, tau_gate=0.26e-9)
    card = parameters.card()
    source = (ROOT / "model" / "comparator.va").read_text()
    for name in ("r_in", "c_in", "i_trip", "i_hyst", "c_x", "v_m", "v_high", "v_slope_high",
                 "v_slope_low", "tau_gate"):
        assert f" {name}=" in card
        assert f"parameter real {name} " in source
    lines = model_bench.parameter_lines(parameters)
    assert "r_in_ohm = 230.0000" in lines
    assert "c_x_ff = 98.0000" in lines


def test_model_uses_no_discrete_time_functions():
    source = (ROOT / "model" / "comparator.va").read_text()
    for name in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "slew"):
        assert f"{name}(" not in source


# COUNTER READOUT
def test_counter_word_reads_each_bit_with_its_weight():
    assert measure.counter_word([1.8, 0.0, 0.0, 1.8], 1.8) == 9
    assert measure.counter_word([0.0, 1.8, 1.8, 0.0], 1.8) == 6
    with pytest.raises(MeasureError):
        measure.counter_word([0.0, 0.9, 0.0, 0.0], 1.8)
    with pytest.raises(MeasureError):
        measure.counter_word([0.0, 0.0, 0.0], 1.8)
    with pytest.raises(MeasureError):
        measure.counter_word([0.0, float("nan"), 0.0, 0.0], 1.8)


def test_reset_gaps_close_windows_only_in_wide_gaps():
    starts = [0.0, 10.0, 20.0, 60.0, 70.0, 75.0, 120.0]
    assert measure.reset_gaps(starts, 7.0, 2, 12.0, 3.0) == [2, 5]
    assert measure.reset_gaps(starts, 7.0, 1, 12.0, 3.0) == [2, 5]
    assert measure.reset_gaps(starts, 7.0, 4, 12.0, 3.0) == [5]
    with pytest.raises(MeasureError):
        measure.reset_gaps([5.0, 1.0], 7.0, 2, 12.0, 3.0)


# MODEL AND COUNTER
def test_counter_sequence_expects_saturation_and_holds():
    import model_counter
    plan = model_counter.sequence()
    expected = [reading for _, reading, _ in plan.checks]
    assert expected[0] == 0
    assert expected[-1] == 15
    assert max(expected) == 15
    assert all(b >= a for a, b in zip(expected, expected[1:]))
    inhibited = [reading for _, reading, what in plan.checks if "under inhibit" in what]
    assert len(set(inhibited)) == 1
    assert len(plan.starts) == len(plan.amplitudes)


def test_counter_failures_name_each_wrong_reading():
    import model_counter
    checks = [(10.0, 0, "reset"), (20.0, 1, "pulse"), (30.0, 1, "below")]
    assert model_counter.failures([0, 1, 1], checks) == []
    assert len(model_counter.failures([0, 2, 1], checks)) == 1
    assert len(model_counter.failures([1, 0, 1], checks)) == 2
    with pytest.raises(MeasureError):
        model_counter.failures([0, 1], checks)


# COUNT LOSS
def test_law_errors_take_the_worst_row_in_either_order():
    import model_records
    rows = [{"counted_fraction": 0.90, "nonparalysable": 0.95, "paralysable": 0.91},
            {"counted_fraction": 0.50, "nonparalysable": 0.60, "paralysable": 0.49}]
    for ordered in (rows, rows[::-1]):
        errors = model_records.law_errors(ordered)
        assert errors["nonparalysable"] == pytest.approx(0.10)
        assert errors["paralysable"] == pytest.approx(0.01)


def test_reset_plan_reads_every_window_before_its_reset():
    import model_records
    starts = np.array([40.0, 100.0, 160.0, 220.0, 280.0, 340.0, 400.0, 460.0, 520.0, 580.0]) * 1e-9
    points, reads, windows, stop = model_records.reset_plan(starts)
    assert sum(windows) == len(starts)
    assert windows[0] == model_records.WINDOW_PULSES
    assert len(reads) == len(windows)
    assert all(b > a for a, b in zip(reads, reads[1:]))
    assert reads[-1] < stop
    first_read = reads[0]
    eighth_end = starts[7] + model_records.PULSE_LENGTH_NS * 1e-9
    assert eighth_end < first_read < starts[8]
