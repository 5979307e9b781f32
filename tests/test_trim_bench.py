import dataclasses
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_bench  # noqa: E402
from simulation import bench as bench_setup  # noqa: E402
from simulation import ngspice as ngspice_module  # noqa: E402
from simulation.ngspice import NgSpice, SimulationError  # noqa: E402


# FAKE SIMULATOR
class FakeSimulator:
    """Answers the bench's commands with an ideal comparator whose trip moves with temperature."""

    deck_temp_c = 85.0
    follows_temperature = True
    follows_supply = True
    supply_slope_ua_per_v = 0.0
    glitched_transients = ()

    def __init__(self, log_path=None):
        self.commands = []
        self.transients = 0
        self.parameters = {"vdd": 1.7}
        self.temp_c = self.deck_temp_c

    def load(self, lines):
        self.lines = lines

    def close(self):
        pass

    def command(self, text):
        self.commands.append(text)
        match = re.fullmatch(r"alterparam (\w+)=(\S+)", text)
        if match:
            self.parameters[match.group(1)] = float(match.group(2))
        elif text == "reset":
            self.temp_c = self.deck_temp_c
        elif text.startswith("set temp=") and self.follows_temperature:
            self.temp_c = float(text.split("=")[1])
        elif text.startswith("tran"):
            self.transient()

    def trip_ua(self):
        bits = [int(self.parameters[name]) for name in ("t4", "t3", "t2", "t1", "t0")]
        code = int("".join(map(str, bits)), 2)
        code -= 32 if code >= 16 else 0
        supply_v = self.parameters["vdd"] if self.follows_supply else 1.8
        return (17.1 + 0.25 * code + 0.004 * (self.temp_c - 27.0)
                + self.supply_slope_ua_per_v * (supply_v - 1.8))

    def transient(self):
        before_first = (trim_bench.pulse_start_ns(0) - trim_bench.READ_BEFORE_NEXT_NS) * 1e-9
        times = [0.0, before_first] + [trim_bench.read_time_ns(k) * 1e-9 for k in range(14)]
        count = 0
        counts = [0, 0]
        for k in range(14):
            amplitude = self.parameters[f"a{k}"] * 1e6
            count += 1 if amplitude > 0 and amplitude >= self.trip_ua() else 0
            counts.append(min(count, 15))
        self.transients += 1
        if self.transients in self.glitched_transients:
            counts[1] = 1  # a count read before the first pulse
        supply = self.parameters["vdd"] if self.follows_supply else 1.8
        self.vectors = {
            "time": np.array(times),
            "vdd": np.full(len(times), supply),
            "temperature": np.full(len(times), self.temp_c),
        }
        for bit in range(4):
            self.vectors[f"count{bit}"] = np.array([supply * ((value >> bit) & 1) for value in counts])

    def vector(self, name):
        return self.vectors[name]


@pytest.fixture
def setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 85\n.param vdd=1.7\n")
    netlist.write_text("* cells\n")
    environment = {
        "SIGNOFF_CORNER": "ss_85C_1v70", "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.7",
        "SIGNOFF_VREF": "0.5", "SIGNOFF_IBIAS": "1e-05", "SIGNOFF_SEED": "3",
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
    }
    return trim_bench.setting_from_environment(environment)


def fake_files(tmp_path):
    includes = []
    for name in ("frontend.sp", "channel.sp"):
        path = tmp_path / name
        path.write_text("* stand-in\n")
        includes.append(path)
    model = tmp_path / "counter_cosim.so"
    model.write_bytes(b"stand-in")
    return {"includes": includes, "counter_model": model}


# PHASE PLAN
def test_phases_follow_the_corner(setting):
    trim_phase, hold_phase = trim_bench.phases(setting)
    assert (trim_phase.temp_c, trim_phase.vdd_v) == (27.0, 1.8)
    assert (hold_phase.temp_c, hold_phase.vdd_v) == (85.0, 1.7)


def test_missing_environment_is_refused():
    with pytest.raises(trim_bench.BenchError, match="SIGNOFF_HEADER"):
        trim_bench.setting_from_environment({"SIGNOFF_CORNER": "tt_27C_1v80"})


def test_phase_problems():
    trim_phase = trim_bench.Phase("trim", 27.0, 1.8)
    assert trim_bench.phase_problems(trim_phase, 27.0, 1.8) == []
    assert len(trim_bench.phase_problems(trim_phase, 85.0, 1.8)) == 1
    assert len(trim_bench.phase_problems(trim_phase, 27.0, 1.7)) == 1


def test_temperature_is_set_after_reset():
    simulator = FakeSimulator()
    tester = trim_bench.ChannelTester(simulator)
    tester.set_phase(trim_bench.Phase("trim", 27.0, 1.8))
    tester.staircase(-3, [15.0 + 0.1 * k for k in range(14)])
    commands = simulator.commands
    assert commands.index("alterparam vdd=1.8") < commands.index("reset") < commands.index("set temp=27")
    assert commands.index("set temp=27") < next(i for i, text in enumerate(commands) if text.startswith("tran"))
    assert [text for text in commands if re.match(r"alterparam t\d=", text)] == [
        "alterparam t4=1", "alterparam t3=1", "alterparam t2=1", "alterparam t1=0", "alterparam t0=1"]
    assert tester.readback == [("trim", 27.0, 1.8)]


# DECK
def test_deck_starts_settled_and_counts_through_the_model(setting, tmp_path):
    files = fake_files(tmp_path)
    lines = trim_bench.deck(setting, **files)
    sources = [line for line in lines if re.match(r"(vsupply|vvref|iibias|vthr|vtrim)", line)]
    assert len(sources) == 12 and not any("pwl" in line for line in sources)
    assert ".option method=gear" in lines
    assert ".ic v(xchannel.xshaper.p)=0 v(xchannel.xshaper.l)=0" in lines
    assert f'.model counter_core d_cosim simulation="{files["counter_model"].resolve()}"' in lines
    assert not any("counter.spice" in line for line in lines)
    release_end = trim_bench.RESET_RELEASE_NS + trim_bench.PIN_EDGE_NS
    assert 0 < release_end < trim_bench.pulse_start_ns(0) - trim_bench.READ_BEFORE_NEXT_NS


def test_detector_pulses_have_their_corners_only():
    points = trim_bench.detector_points().split()
    assert points[:10] == ["0", "0", "20n", "0", "22n", "{a0}", "25n", "{a0}", "27n", "0"]
    assert points[-8:] == ["280n", "0", "282n", "{a13}", "285n", "{a13}", "287n", "0"]


def test_missing_counter_model_is_refused(setting, tmp_path):
    files = fake_files(tmp_path)
    files["counter_model"] = tmp_path / "no_such_model.so"
    with pytest.raises(trim_bench.BenchError, match="no_such_model.so"):
        trim_bench.deck(setting, **files)


def test_counter_word_reads_count3_as_the_top_bit():
    time = np.array([0.0, 1.0])
    supply = np.full(2, 1.8)
    bits = [np.full(2, level) for level in (1.8, 0.0, 1.8, 0.0)]
    assert trim_bench.counter_word(time, supply, bits, 0.5) == 10
    bits[2] = np.full(2, 0.9)
    with pytest.raises(SimulationError, match="count bit 2 at 0.900 V"):
        trim_bench.counter_word(time, supply, bits, 0.5)


# COUNTER MODEL ON NGSPICE
# hit_n falls at 20 + 20 k ns and rises 8 ns later. Inhibit covers the falls of pulses 5 and 6.
COUNTER_PULSES = 20
INHIBITED = (5, 6)


@pytest.fixture(scope="module")
def ngspice():
    if not trim_bench.COUNTER_MODEL.is_file():
        pytest.fail(f"{trim_bench.COUNTER_MODEL} is missing, so run make counter")
    simulator = NgSpice()
    simulator.command("set num_threads=1")
    return simulator


def counter_deck(model, vdd):
    hit = [f"0 {vdd}"]
    for k in range(COUNTER_PULSES):
        fall = 20 + 20 * k
        hit += [f"{fall}n {vdd}", f"{fall + 0.2:g}n 0", f"{fall + 8}n 0", f"{fall + 8.2:g}n {vdd}"]
    return [
        "* counter model check",
        f".param vdd={vdd}",
        *trim_bench.counter_lines(model),
        "vsupply vdd 0 {vdd}",
        f"vhit hit_n 0 pwl({' '.join(hit)})",
        "vinhibit inhibit 0 pwl(0 0 115n 0 115.2n {vdd} 150n {vdd} 150.2n 0)",
        "vrst rst_n 0 pwl(0 0 10n 0 10.2n {vdd})",
        "xcounter hit_n inhibit rst_n count3 count2 count1 count0 vdd 0 counter",
        ".end",
    ]


@pytest.mark.parametrize("vdd", [1.7, 1.9])
def test_counter_model_known_answer(ngspice, vdd):
    ngspice.load(counter_deck(trim_bench.COUNTER_MODEL, vdd))
    ngspice.command(f"tran 0.1n {20 * COUNTER_PULSES + 20}n")
    time = ngspice.vector("time")
    supply = ngspice.vector("vdd")
    bits = [ngspice.vector(f"count{bit}") for bit in (3, 2, 1, 0)]

    def count(at_ns):
        return trim_bench.counter_word(time, supply, bits, at_ns * 1e-9)

    # Reading while hit_n is still low catches a count on the rising edge, and
    # reading again before the next fall catches a count on both edges.
    expected = 0
    assert (count(5), count(15)) == (0, 0)
    for k in range(COUNTER_PULSES):
        if k not in INHIBITED:
            expected = min(expected + 1, 15)
        assert (count(24 + 20 * k), count(38 + 20 * k)) == (expected, expected), f"pulse {k}"


def test_garbled_counter_model_fails(ngspice, tmp_path):
    model = tmp_path / "counter_cosim.so"
    model.write_text("not a shared library\n")
    ngspice.load(counter_deck(model, 1.8))
    with pytest.raises(SimulationError, match="d_cosim failed to load"):
        ngspice.command("tran 0.1n 100n")


@pytest.mark.parametrize("line, voids", [
    ("Instance: acore   Message: d_cosim failed to load simulation binary counter_cosim.so.", True),
    ("Instance: acore   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.", True),
    ("Note: Transient op started", True),
    ("Note: Dynamic gmin stepping completed", False),
])
def test_output_lines_that_void_a_run(line, voids):
    assert bool(ngspice_module.ERROR_PATTERN.match(line)) == voids


# WHOLE RUN ON THE FAKE
def test_run_trims_at_27c_and_holds_at_the_corner(setting, tmp_path):
    figures, problems = trim_bench.run(setting, **fake_files(tmp_path), simulator_type=FakeSimulator)
    assert problems == []
    assert (figures["trim_temp_c"], figures["trim_vdd_v"]) == (27.0, 1.8)
    assert (figures["hold_temp_c"], figures["hold_vdd_v"]) == (85.0, 1.7)
    assert figures["code"] == -4
    assert figures["error_ua"] == pytest.approx(0.1 + 0.004 * 58, abs=0.06)


def test_run_flags_a_temperature_that_did_not_move(setting, tmp_path):
    class StuckTemperature(FakeSimulator):
        follows_temperature = False

    figures, problems = trim_bench.run(setting, **fake_files(tmp_path), simulator_type=StuckTemperature)
    assert figures["trim_temp_c"] == 85.0
    assert any("trim phase ran at 85 C" in problem for problem in problems)


def test_run_flags_a_supply_that_did_not_move(setting, tmp_path):
    class StuckSupply(FakeSimulator):
        follows_supply = False

    figures, problems = trim_bench.run(setting, **fake_files(tmp_path), simulator_type=StuckSupply)
    assert any("hold phase ran at 1.8 V" in problem for problem in problems)


def test_hold_grid_covers_four_conditions(setting, tmp_path):
    figures, problems = trim_bench.run(setting, hold_grid=True, **fake_files(tmp_path),
                                       simulator_type=FakeSimulator)
    assert problems == []
    assert {name for name in figures if name.startswith("error_") and name != "error_ua"} == {
        "error_0c_1v70_ua", "error_0c_1v90_ua", "error_85c_1v70_ua", "error_85c_1v90_ua"}


def test_grid_share_follows_the_corner_temperature():
    assert trim_bench.grid_share(85.0) == [(85.0, 1.7), (85.0, 1.9)]
    assert trim_bench.grid_share(0.0) == [(0.0, 1.7), (0.0, 1.9)]
    assert trim_bench.grid_share(27.0) == [(0.0, 1.7), (0.0, 1.9), (85.0, 1.7), (85.0, 1.9)]


class SupplySensitive(FakeSimulator):
    supply_slope_ua_per_v = -2.0  # trip 0.4 uA lower at 1.9 V than at 1.7 V


def test_corner_holds_its_share_of_the_grid(setting, tmp_path):
    figures, problems = trim_bench.run(setting, **fake_files(tmp_path), simulator_type=SupplySensitive)
    assert problems == []
    assert len(figures["grid_error_ua"]) == 2
    assert figures["grid_error_ua"][0] == figures["error_ua"] == figures["error_85c_1v70_ua"]
    assert figures["error_85c_1v90_ua"] - figures["error_85c_1v70_ua"] == pytest.approx(-0.4, abs=0.1)
    assert figures["staircases"] == figures["trim_staircases"] + 2


def test_typical_corner_holds_all_four_conditions(setting, tmp_path):
    typical = dataclasses.replace(setting, corner="tt_27C_1v80", temp_c=27.0, vdd_v=1.8)
    figures, problems = trim_bench.run(typical, **fake_files(tmp_path), simulator_type=SupplySensitive)
    assert problems == []
    assert figures["grid_error_ua"] == [figures[trim_bench.grid_name(*point)] for point in trim_bench.HOLD_GRID]
    assert figures["error_0c_1v90_ua"] - figures["error_0c_1v70_ua"] == pytest.approx(-0.4, abs=0.1)
    assert figures["error_85c_1v70_ua"] - figures["error_0c_1v70_ua"] == pytest.approx(0.34, abs=0.1)
    assert figures["staircases"] >= figures["trim_staircases"] + 5


def test_grid_errors_print_once_each(setting, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim_bench, "setting_from_environment", lambda environment: setting)
    monkeypatch.setattr(trim_bench, "INCLUDES", fake_files(tmp_path)["includes"])
    monkeypatch.setattr(trim_bench, "COUNTER_MODEL", fake_files(tmp_path)["counter_model"])
    monkeypatch.setattr(trim_bench, "NgSpice", SupplySensitive)
    assert trim_bench.main([]) == 0
    printed = re.findall(r"^grid_error_ua = (\S+)$", capsys.readouterr().out, re.MULTILINE)
    assert len(printed) == 2 and float(printed[0]) > float(printed[1])


def test_a_record_error_runs_the_part_once_more(setting, tmp_path):
    class GlitchInHold(FakeSimulator):
        glitched_transients = (7,)  # the grid hold at 85 C and 1.9 V, after five trim readings and the hold

    clean, _ = trim_bench.run(setting, **fake_files(tmp_path), simulator_type=FakeSimulator)
    figures, problems = trim_bench.run(setting, **fake_files(tmp_path), simulator_type=GlitchInHold)
    assert problems == []
    assert clean["record_retries"] == 0 and figures["record_retries"] == 1
    assert figures["code"] == clean["code"] and figures["grid_error_ua"] == clean["grid_error_ua"]
    record = json.loads((tmp_path / "staircases.json").read_text())
    assert [entry["result"] for entry in record if "result" in entry] == ["written", "written"]


def test_a_second_record_error_refuses_the_part(setting, tmp_path):
    class GlitchTwice(FakeSimulator):
        glitched_transients = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16)

    with pytest.raises(trim_bench.procedure.RecordError):
        trim_bench.run(setting, **fake_files(tmp_path), simulator_type=GlitchTwice)


def test_main_exits_non_zero_on_missing_environment(monkeypatch):
    for name in bench_setup.REQUIRED:
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 1


# FLAGS AND REFUSALS
def test_flags_and_dac_figures_are_printed(setting, tmp_path):
    figures, _ = trim_bench.run(setting, **fake_files(tmp_path), simulator_type=FakeSimulator)
    assert figures["flag_end_of_range"] == 0 and figures["flag_no_bracket"] == 0
    assert figures["flag_residual_unresolved"] == 0
    assert figures["dac_span_ua"] == pytest.approx(7.75, abs=0.11)
    assert figures["dac_slope_ua"] == pytest.approx(0.25, abs=0.01)
    assert figures["trim_readings"] <= 6


def test_end_code_flags_reach_the_figures_and_the_record(setting, tmp_path):
    class HighTrip(FakeSimulator):
        def trip_ua(self):
            return super().trip_ua() + 3.2  # 20.3 uA at code 0

    figures, _ = trim_bench.run(setting, **fake_files(tmp_path), simulator_type=HighTrip)
    assert figures["code"] == -16
    assert figures["flag_end_of_range"] == 1 and figures["flag_no_bracket"] == 1
    record = json.loads((tmp_path / "staircases.json").read_text())
    assert [entry["flags"] for entry in record if "result" in entry] == [["end_of_range", "no_bracket"]]


def test_refused_part_prints_its_refusal_and_fails(setting, tmp_path, monkeypatch, capsys):
    class DeadT3(FakeSimulator):
        def trip_ua(self):
            return super().trip_ua() - 2.0 * self.parameters["t3"]

    monkeypatch.setattr(trim_bench, "setting_from_environment", lambda environment: setting)
    monkeypatch.setattr(trim_bench, "INCLUDES", fake_files(tmp_path)["includes"])
    monkeypatch.setattr(trim_bench, "COUNTER_MODEL", fake_files(tmp_path)["counter_model"])
    monkeypatch.setattr(trim_bench, "NgSpice", DeadT3)
    assert trim_bench.main([]) == 1
    output = capsys.readouterr()
    assert re.search(r"^refused_\w+ = 1$", output.out, re.MULTILINE)
    record = json.loads((tmp_path / "staircases.json").read_text())
    assert [entry["result"] for entry in record if "result" in entry] == ["refused"]
