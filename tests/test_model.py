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
def test_admittance_point_and_parallel_rc_recover_a_known_pair():
    resistance, capacitance, frequency = 230.0, 0.27e-12, 3e9
    y = 1 / resistance + 2j * math.pi * frequency * capacitance
    z = 1 / y
    point = measure.admittance_point(z.real, z.imag, frequency)
    r, c = measure.parallel_rc(point, frequency)
    assert r == pytest.approx(resistance, rel=1e-9)
    assert c == pytest.approx(capacitance, rel=1e-9)


def test_admittance_point_refuses_garbled_impedance():
    with pytest.raises(MeasureError):
        measure.admittance_point(float("nan"), 0.0, 1e6)
    with pytest.raises(MeasureError):
        measure.admittance_point(0.0, 0.0, 1e6)
    with pytest.raises(MeasureError):
        measure.admittance_point(-100.0, 5.0, 1e6)


LOOP = (10e6, 100e6)
NODE = 3e9


def regulated_points(gm_cg=0.73e-3, a_amp=4.96, tau_amp=0.66e-9, c_in=0.296e-12):
    return {f: measure.input_admittance(gm_cg, a_amp, tau_amp, c_in, f) for f in (*LOOP, NODE)}


def test_input_fit_recovers_a_regulated_input():
    gm_cg, a_amp, tau_amp, c_in = measure.input_fit(regulated_points(), LOOP, NODE)
    assert gm_cg == pytest.approx(0.73e-3, rel=1e-6)
    assert a_amp == pytest.approx(4.96, rel=1e-6)
    assert tau_amp == pytest.approx(0.66e-9, rel=1e-6)
    assert c_in == pytest.approx(0.296e-12, rel=1e-6)


def test_regulated_input_is_inductive_below_the_crossover():
    points = regulated_points()
    r_10, c_10 = measure.parallel_rc(points[10e6], 10e6)
    r_100, c_100 = measure.parallel_rc(points[100e6], 100e6)
    assert r_10 == pytest.approx(1 / (0.73e-3 * 5.96), rel=0.01)
    assert r_100 > r_10
    assert c_10 < -1.5e-12
    assert c_10 < c_100 < 0


def test_input_fit_refuses_missing_or_unusable_points():
    points = regulated_points()
    del points[100e6]
    with pytest.raises(MeasureError):
        measure.input_fit(points, LOOP, NODE)
    with pytest.raises(MeasureError):
        measure.input_fit(regulated_points(), LOOP[::-1], NODE)
    capacitive = {f: 1 / 230.0 + 2j * math.pi * f * 0.3e-12 for f in (*LOOP, NODE)}
    with pytest.raises(MeasureError):
        measure.input_fit(capacitive, LOOP, NODE)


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
    assert measure.bisect_log(lambda x: x * x, 1e-3, 3.0, 0.25) == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.bisect_log(lambda x: x, 0.0, 1.0, 0.5)


# DEAD TIME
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


def typical_parameters(**changes):
    values = dict(gm_cg=0.73e-3, a_amp=4.96, tau_amp=0.66e-9, c_in=0.296e-12, i_cg_max=300e-6, i_trip=14.8e-6,
                  i_hyst=1.9e-6, c_x=70e-15, v_m=0.92, v_high=1.1, v_slope_high=0.076, v_slope_low=0.052,
                  v_gain=0.3, tau_gate=0.25e-9)
    values.update(changes)
    return model_bench.Parameters(**values)


def test_model_card_names_every_parameter():
    parameters = typical_parameters(c_x=98e-15, shaper=0)
    card = parameters.card()
    source = (ROOT / "model" / "comparator.va").read_text()
    for name in ("gm_cg", "a_amp", "tau_amp", "c_in", "i_cg_max", "i_trip", "i_hyst", "c_x", "v_m", "v_high",
                 "v_slope_high", "v_slope_low", "v_gain", "tau_gate", "q_kick", "tau_store", "tau_kick", "tau_shaper",
                 "t_low", "t_high"):
        assert f" {name}=" in card
        assert f"parameter real {name} " in source
    assert " shaper=0" in card and "parameter integer shaper " in source
    lines = model_bench.parameter_lines(parameters)
    assert "c_x_ff = 98.0000" in lines
    assert "shaper = 0.0000" in lines
    assert not any(line.startswith("t_low_ns") for line in lines)
    assert "t_low_ns = 2.6000" in model_bench.parameter_lines(typical_parameters(shaper=1))
    assert f"r_in_ohm = {1 / (0.73e-3 * 5.96):.4f}" in lines


# TRIP FIT
class OffsetModel:
    """Stands in for the model runs: its ramp trips 0.45 uA under i_trip and releases 0.6 uA over i_trip - i_hyst."""

    def __init__(self):
        self.runs = 0

    def ramp(self, parameters):
        self.runs += 1
        return parameters.i_trip - 0.45e-6, parameters.i_trip - parameters.i_hyst + 0.6e-6


def test_fit_trip_moves_the_model_onto_the_transistors_ramp():
    target = {"i_trip": 15.2e-6, "i_release": 13.1e-6}
    parameters = typical_parameters(i_trip=15.2e-6, i_hyst=2.1e-6)
    model = OffsetModel()
    model_bench.fit_trip(model, parameters, target)
    trip, release = model.ramp(parameters)
    assert trip == pytest.approx(15.2e-6, abs=1e-9)
    assert release == pytest.approx(13.1e-6, abs=1e-9)
    assert parameters.i_trip == pytest.approx(15.65e-6, abs=1e-9)
    assert parameters.i_hyst == pytest.approx(3.15e-6, abs=1e-9)
    assert model.runs <= model_bench.TRIP_ITERATIONS + 1


def ramp_trace(trip_ua, release_ua, level=0.9, high=1.8):
    time = np.linspace(0, model_bench.RAMP_END_NS * 1e-9, 65001)
    start, top, end = (model_bench.RAMP_START_NS * 1e-9, model_bench.RAMP_TOP_NS * 1e-9,
                       model_bench.RAMP_END_NS * 1e-9)
    t_trip = start + trip_ua / model_bench.RAMP_TOP_UA * (top - start)
    t_release = top + (model_bench.RAMP_TOP_UA - release_ua) / (
        model_bench.RAMP_TOP_UA - model_bench.RAMP_END_UA) * (end - top)
    raw = np.where((time > t_trip) & (time < t_release), 0.0, high)
    return time, raw


def test_ramp_figures_read_trip_and_release():
    time, raw = ramp_trace(14.8, 12.9)
    trip, release = model_bench.ramp_figures(time, raw, 0.9)
    assert trip == pytest.approx(14.8e-6, abs=0.01e-6)
    assert release == pytest.approx(12.9e-6, abs=0.01e-6)


def test_ramp_figures_refuse_a_ramp_that_never_trips():
    time, raw = ramp_trace(14.8, 12.9)
    with pytest.raises(MeasureError):
        model_bench.ramp_figures(time, np.full_like(raw, 1.8), 0.9)
    late = np.where(time > model_bench.RAMP_TOP_NS * 1e-9 + 1e-7, 0.0, 1.8)
    with pytest.raises(MeasureError):
        model_bench.ramp_figures(time, late, 0.9)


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


# HIT SHAPER IN THE MODEL
def test_low_intervals_pair_each_fall_with_its_rise():
    time = np.linspace(0, 20e-9, 2001)
    hit = np.where(((time > 2e-9) & (time < 5e-9)) | ((time > 9e-9) & (time < 10.5e-9)), 0.0, 1.8)
    intervals = measure.low_intervals(time, hit, 0.9)
    assert len(intervals) == 2
    assert intervals[0][0] == pytest.approx(2e-9, abs=2e-11)
    assert intervals[0][1] - intervals[0][0] == pytest.approx(3e-9, abs=2e-11)
    assert intervals[1][1] - intervals[1][0] == pytest.approx(1.5e-9, abs=2e-11)
    held = np.where(time > 15e-9, 0.0, 1.8)
    with pytest.raises(MeasureError):
        measure.low_intervals(time, held, 0.9)


@pytest.fixture(scope="module")
def model_runner(tmp_path_factory):
    """One libngspice with the model loaded, since the library cannot load it twice in one process."""
    osdi = ROOT / "build" / "model" / "comparator.osdi"
    if not osdi.is_file():
        raise AssertionError(f"missing {osdi}; run make model")
    directory = tmp_path_factory.mktemp("model")
    runner = model_bench.open_runner(osdi, log_path=directory / "ngspice.log")
    runner.directory = directory
    yield runner
    runner.simulator.close()


def shaper_run(runner, starts_ns, t_low_ns, t_high_ns, amplitude_ua=64.0, stop_ns=80.0):
    """hit_n of the model alone for 64 uA pulses at the given starts."""
    parameters = typical_parameters(t_low=t_low_ns * 1e-9, t_high=t_high_ns * 1e-9, shaper=1)
    lines = ["* model shaper test", ".param vdd=1.8", "vsupply vdd 0 1.8", "vvref vref 0 0.5",
             "cdetector in 0 2p", "ncomparator in vref hit_n vdd 0 comparator_model", parameters.card(),
             "chit hit_n 0 12f"]
    for index, start in enumerate(starts_ns):
        lines.append(f"vpulse{index} pulse{index} 0 pwl(0 0 {start}n 0 {start + 2}n {amplitude_ua} "
                     f"{start + 5}n {amplitude_ua} {start + 7}n 0)")
        lines.append(f"gpulse{index} in 0 pulse{index} 0 1u")
    lines += [".option method=gear", ".end"]
    runner.load(lines, str(runner.directory / "shaper.sp"))
    time, traces = runner.transient(stop_ns, 0.01, ["hit_n"])
    return time, traces["hit_n"]


def test_model_shaper_gives_one_clock_pulse_a_fall(model_runner):
    time, hit = shaper_run(model_runner, [10.0], 3.0, 3.0)
    intervals = measure.low_intervals(time, hit, 0.9)
    assert len(intervals) == 1
    assert intervals[0][1] - intervals[0][0] == pytest.approx(3.0e-9, abs=0.1e-9)


def test_model_shaper_serves_a_pending_fall_after_the_high_time(model_runner):
    # Pulses 9 ns apart fall twice at the gain stage; a 12 ns period holds the second.
    time, hit = shaper_run(model_runner, [10.0, 19.0], 6.0, 6.0)
    intervals = measure.low_intervals(time, hit, 0.9)
    assert len(intervals) == 2
    assert intervals[1][0] - intervals[0][0] == pytest.approx(12.0e-9, abs=0.15e-9)
    assert intervals[1][0] - intervals[0][1] >= 6.0e-9 - 0.05e-9


def test_model_shaper_loses_only_a_third_fall_in_one_period(model_runner):
    time, hit = shaper_run(model_runner, [10.0, 19.0, 28.0], 10.0, 10.0, stop_ns=90.0)
    assert len(measure.low_intervals(time, hit, 0.9)) == 2
    time, hit = shaper_run(model_runner, [10.0, 19.0, 40.0], 10.0, 10.0, stop_ns=90.0)
    assert len(measure.low_intervals(time, hit, 0.9)) == 3


# MODEL'S OWN TRIP
class ModelRamp:
    """The model alone on the bench's slow ramp, as the bench's model runs see it."""

    def __init__(self, runner):
        self.runner = runner

    def ramp(self, parameters):
        bench = model_bench
        lines = ["* model ramp test", ".param vdd=1.8", "vsupply vdd 0 1.8", "vvref vref 0 0.5",
                 "cdetector in 0 2p", "ncomparator in vref hit_n vdd 0 comparator_model", parameters.card(),
                 "chit hit_n 0 12f",
                 f"vramp ramp 0 pwl(0 0 {bench.RAMP_START_NS}n 0 {bench.RAMP_TOP_NS}n {bench.RAMP_TOP_UA} "
                 f"{bench.RAMP_END_NS}n {bench.RAMP_END_UA})",
                 "gramp in 0 ramp 0 1u", ".option method=gear", ".end"]
        self.runner.load(lines, str(self.runner.directory / "ramp.sp"))
        time, traces = self.runner.transient(bench.RAMP_END_NS, bench.RAMP_STEP_NS, [bench.MODEL_RAW_NODE])
        return bench.ramp_figures(time, traces[bench.MODEL_RAW_NODE], 0.5)


# With a large v_gain the first inverter integrates so little overdrive on the
# ramp that the trip comes about 0.1 uA late, which the fit takes out.
def test_model_trips_and_releases_where_its_parameters_say(model_runner):
    for i_trip, i_hyst in ((14.8e-6, 1.9e-6), (16.5e-6, 2.4e-6)):
        parameters = typical_parameters(i_trip=i_trip, i_hyst=i_hyst, v_gain=0.02)
        trip, release = ModelRamp(model_runner).ramp(parameters)
        assert trip == pytest.approx(i_trip, abs=0.1e-6)
        assert release == pytest.approx(i_trip - i_hyst, abs=0.1e-6)


def test_fitted_model_trips_on_its_target(model_runner):
    target = {"i_trip": 15.35e-6, "i_release": 13.05e-6}
    model = ModelRamp(model_runner)
    parameters = model_bench.fit_trip(model, typical_parameters(i_trip=14.0e-6, i_hyst=1.0e-6), target)
    trip, release = model.ramp(parameters)
    assert trip == pytest.approx(15.35e-6, abs=0.02e-6)
    assert release == pytest.approx(13.05e-6, abs=0.02e-6)


# COMMON-GATE LIMIT
def test_limit_fit_finds_the_limit_that_returns_x_on_time():
    def x_return(i_cg_max):
        return -(7.5 + 1e-4 / i_cg_max)
    assert model_bench.limit_fit(x_return, -7.9) == pytest.approx(250e-6, rel=1e-3)
    assert model_bench.limit_fit(x_return, -8.5) == pytest.approx(100e-6, rel=1e-3)


def test_limit_fit_takes_no_limit_only_when_the_model_is_close_without_one():
    def x_return(i_cg_max):
        return -(7.5 + 1e-4 / i_cg_max)
    unlimited = x_return(model_bench.I_CG_MAX_HIGH)
    assert model_bench.limit_fit(x_return, unlimited + 0.01) == model_bench.I_CG_MAX_HIGH
    with pytest.raises(MeasureError):
        model_bench.limit_fit(x_return, unlimited + 0.2)


# PAIR LIMITS
def test_least_reaching_finds_the_limit_within_its_resolution():
    limit = measure.least_reaching(lambda spacing: 2 if spacing >= 6.636 else 1, 2.0, 16.0, 0.01, 1, 2)
    assert 6.636 <= limit < 6.646
    trip = measure.least_reaching(lambda amplitude: int(amplitude >= 17.38), 10.0, 32.0, 0.05, 0, 1)
    assert 17.38 <= trip < 17.43


def test_least_reaching_refuses_a_limit_outside_the_range_or_a_third_reading():
    with pytest.raises(MeasureError):
        measure.least_reaching(lambda spacing: 2, 2.0, 16.0, 0.01, 1, 2)
    with pytest.raises(MeasureError):
        measure.least_reaching(lambda spacing: 1, 2.0, 16.0, 0.01, 1, 2)
    with pytest.raises(MeasureError):
        measure.least_reaching(lambda spacing: 2 if spacing > 15 else 1 if spacing < 3 else 3, 2.0, 16.0,
                               0.01, 1, 2)


def test_pair_kinds_cover_both_orders_of_the_unequal_pair():
    import model_records
    kinds = model_records.pair_kinds(17.9)
    assert kinds["equal"] == (32.0, 32.0)
    assert kinds["near_then_large"] == (17.9, 64.0)
    assert kinds["large_then_near"] == (64.0, 17.9)
    assert kinds["overload"] == (320.0, 32.0)


def test_pair_bisection_lists_an_over_count_as_a_separated_pair(monkeypatch):
    import model_records
    readings = {}

    def pair_count(runner, first_ua, second_ua, spacing):
        readings[spacing] = 3 if abs(spacing - 6.55) < 0.004 else 2 if spacing > 6.55 else 1
        return readings[spacing]

    monkeypatch.setattr(model_records, "pair_count", pair_count)
    over_counts = []
    limit = model_records.pair_bisection(None, 320.0, 32.0, over_counts)
    assert 6.546 <= limit <= 6.56
    assert all(reading == 3 for _, reading in over_counts)
    assert len(over_counts) == sum(1 for value in readings.values() if value == 3)
    with pytest.raises(MeasureError):
        model_records.pair_bisection(None, 320.0, 32.0)


def test_bisect_bounded_stops_at_the_nearer_bound():
    assert measure.bisect_bounded(lambda x: x, 1.0, 4.0, 2.0) == pytest.approx(2.0, rel=1e-6)
    assert measure.bisect_bounded(lambda x: x, 1.0, 4.0, 9.0) == 4.0
    assert measure.bisect_bounded(lambda x: x, 1.0, 4.0, 0.5) == 1.0


# SHAPER BENCH
CASES = ROOT / "tests" / "cases"


def shaper_output(**changes):
    figures = {"least_period_ns": "5.2817", "least_high_ns": "1.6402", "least_low_ns": "3.4718"}
    figures.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in figures.items() if value is not None) + "\n"


def test_shaper_times_read_the_low_and_high_times():
    t_low, t_high = measure.shaper_times((CASES / "shaper_bench_output.log").read_text())
    assert t_low == pytest.approx(2.91725e-9, abs=1e-14)
    assert t_high == pytest.approx(3.93604e-9, abs=1e-14)


def test_shaper_times_keep_low_and_high_apart_in_either_order():
    assert measure.shaper_times(shaper_output(least_low_ns="1.3", least_high_ns="2.9")) == \
        pytest.approx((1.3e-9, 2.9e-9), abs=1e-13)
    assert measure.shaper_times(shaper_output(least_low_ns="2.9", least_high_ns="1.3")) == \
        pytest.approx((2.9e-9, 1.3e-9), abs=1e-13)


@pytest.mark.parametrize("changes", [
    {"least_high_ns": None},
    {"least_low_ns": None},
    {"least_high_ns": "1.64x"},
    {"least_low_ns": "nan"},
    {"least_low_ns": "0"},
    {"least_high_ns": "-1.2"},
    {"least_high_ns": "1e+09"},
])
def test_shaper_times_refuse_a_missing_garbled_or_unmeasured_figure(changes):
    with pytest.raises(MeasureError):
        measure.shaper_times(shaper_output(**changes))


def test_shaper_times_refuse_a_figure_printed_twice():
    with pytest.raises(MeasureError):
        measure.shaper_times(shaper_output() + "least_high_ns = 1.5\n")
    with pytest.raises(MeasureError):
        measure.shaper_times("")


def shaper_setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return model_bench.Setting(corner="tt_27C_1v80", temp_c=27.0, vdd_v=1.8, vref_v=0.5, ibias_a=10e-6,
                               header=header, netlist=netlist, directory=tmp_path)


def test_shaper_bench_deck_takes_the_corner_and_the_cells_after_its_title(tmp_path):
    setting = shaper_setting(tmp_path)
    lines = model_bench.shaper_bench_deck(setting, CASES / "shaper_bench_deck.sp")
    assert lines[0] == "Shaper bench case, one fall of raw_n"
    assert lines[1] == f".include {setting.header}"
    assert lines[2] == f".include {setting.netlist}"
    assert lines[3] == f".include {ROOT / 'circuits' / 'bias.sp'}"
    assert ".include /opt/pdk/absolute.spice" in lines
    assert "xdut raw_n hit_n nbias pbias vdd 0 hit_shaper" in lines


def test_shaper_bench_deck_refuses_a_deck_without_a_title_or_a_missing_one(tmp_path):
    setting = shaper_setting(tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.shaper_bench_deck(setting, CASES / "shaper_bench_no_title.sp")
    with pytest.raises(model_bench.BenchError):
        model_bench.shaper_bench_deck(setting, CASES / "no_such_deck.sp")


def test_shaper_bench_errors_pass_only_the_measures_that_may_fail():
    assert model_bench.shaper_bench_errors((CASES / "shaper_bench_output.log").read_text()) == []
    errors = model_bench.shaper_bench_errors("Error: measure  least  when(WHEN) : out of interval\n"
                                             "Error: unknown subckt: xdut raw_n hit_n hit_shaper\n")
    assert len(errors) == 2
