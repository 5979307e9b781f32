import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_bench  # noqa: E402


# FAKE SIMULATOR
class FakeSimulator:
    """Answers the bench's commands with an ideal comparator whose trip moves with temperature."""

    deck_temp_c = 85.0
    follows_temperature = True
    follows_supply = True

    def __init__(self, log_path=None):
        self.commands = []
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
        return 17.1 + 0.25 * code + 0.004 * (self.temp_c - 27.0)

    def transient(self):
        times = [0.0] + [trim_bench.read_time_ns(k) * 1e-9 for k in range(14)]
        count = 0
        counts = [0]
        for k in range(14):
            amplitude = self.parameters[f"a{k}"] * 1e6
            count += 1 if amplitude > 0 and amplitude >= self.trip_ua() else 0
            counts.append(min(count, 15))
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


def fake_includes(tmp_path):
    paths = []
    for name in ("frontend.sp", "counter.spice", "channel.sp"):
        path = tmp_path / name
        path.write_text("* stand-in\n")
        paths.append(path)
    return paths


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


# WHOLE RUN ON THE FAKE
def test_run_trims_at_27c_and_holds_at_the_corner(setting, tmp_path):
    figures, problems = trim_bench.run(setting, includes=fake_includes(tmp_path), simulator_type=FakeSimulator)
    assert problems == []
    assert (figures["trim_temp_c"], figures["trim_vdd_v"]) == (27.0, 1.8)
    assert (figures["hold_temp_c"], figures["hold_vdd_v"]) == (85.0, 1.7)
    assert figures["code"] == -4
    assert figures["error_ua"] == pytest.approx(0.1 + 0.004 * 58, abs=0.06)


def test_run_flags_a_temperature_that_did_not_move(setting, tmp_path):
    class StuckTemperature(FakeSimulator):
        follows_temperature = False

    figures, problems = trim_bench.run(setting, includes=fake_includes(tmp_path), simulator_type=StuckTemperature)
    assert figures["trim_temp_c"] == 85.0
    assert any("trim phase ran at 85 C" in problem for problem in problems)


def test_run_flags_a_supply_that_did_not_move(setting, tmp_path):
    class StuckSupply(FakeSimulator):
        follows_supply = False

    figures, problems = trim_bench.run(setting, includes=fake_includes(tmp_path), simulator_type=StuckSupply)
    assert any("hold phase ran at 1.8 V" in problem for problem in problems)


def test_hold_grid_covers_four_conditions(setting, tmp_path):
    figures, problems = trim_bench.run(setting, hold_grid=True, includes=fake_includes(tmp_path),
                                       simulator_type=FakeSimulator)
    assert problems == []
    assert {name for name in figures if name.startswith("error_") and name != "error_ua"} == {
        "error_0c_1v70_ua", "error_0c_1v90_ua", "error_85c_1v70_ua", "error_85c_1v90_ua"}


def test_main_exits_non_zero_on_missing_environment(monkeypatch):
    for name in trim_bench.REQUIRED:
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 1
