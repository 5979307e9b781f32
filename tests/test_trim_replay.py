import json
from pathlib import Path

import pytest

from trim import procedure
from trim.replay import ReplayError, ReplayTester, load_case, trim_phase

CASES = Path(__file__).parent / "cases"
DEAD_BIT_RUN = CASES / "trim_dead_bit_transistor.json"


def dead_bit_runs():
    try:
        case = load_case(DEAD_BIT_RUN)
    except ReplayError as error:
        return [pytest.param(None, str(error), id="unreadable")]
    return [pytest.param(run, None, id=run["corner"]) for run in case["runs"]]


@pytest.mark.parametrize("run, problem", dead_bit_runs())
def test_transistor_run_with_t3_dead_is_refused(run, problem):
    assert problem is None, problem
    tester = ReplayTester(run["staircases"])
    with pytest.raises(procedure.TrimError) as refusal:
        procedure.trim(tester)
    assert run["result"]["result"] == "refused"
    assert type(refusal.value).__name__ == run["result"]["refusal"]
    assert len(tester.asked) == run["result"]["reading_count"] <= procedure.MAX_READINGS
    assert run["result"]["refusal"] in {"BracketTooWide", "DacStepOutOfRange", "SlopeOutOfRange", "SpanOutOfRange"}


STAIRCASE = {"code": 0, "amplitudes_ua": [16.0, 16.1], "readings": [0, 0, 1]}


def test_replay_answers_recorded_staircases_only():
    tester = ReplayTester([STAIRCASE])
    assert tester.staircase(0, [16.0, 16.1]) == [0, 0, 1]
    with pytest.raises(ReplayError, match="not recorded"):
        tester.staircase(1, [16.0, 16.1])
    with pytest.raises(ReplayError, match="not recorded"):
        tester.staircase(0, [16.1, 16.0])


@pytest.mark.parametrize("staircases", [
    [],
    [{"code": 0, "amplitudes_ua": [16.0], "readings": [0, "x"]}],
    [{"code": 0, "readings": [0, 1]}],
    [STAIRCASE, {**STAIRCASE, "readings": [0, 1, 1]}],
])
def test_garbled_staircases_fail(staircases):
    with pytest.raises(ReplayError):
        ReplayTester(staircases)


@pytest.mark.parametrize("record", [
    "not json",
    json.dumps({"phase": "trim"}),
    json.dumps([{"phase": "hold", **STAIRCASE}]),
    json.dumps([{"phase": "trim", **STAIRCASE}]),
    json.dumps([{"phase": "trim", **STAIRCASE}, {"phase": "trim", "result": "written"},
                {"phase": "trim", "result": "written"}]),
])
def test_garbled_run_record_fails(tmp_path, record):
    path = tmp_path / "staircases.json"
    path.write_text(record)
    with pytest.raises(ReplayError):
        trim_phase(path)


def test_run_record_keeps_trim_phase_only(tmp_path):
    path = tmp_path / "staircases.json"
    path.write_text(json.dumps([{"phase": "trim", **STAIRCASE}, {"phase": "trim", "result": "refused"},
                                {"phase": "hold", **STAIRCASE, "code": 3}]))
    staircases, result = trim_phase(path)
    assert staircases == [STAIRCASE] and result == {"result": "refused"}


@pytest.mark.parametrize("text", ["", "{}", json.dumps({"description": "x", "generator": "y", "runs": []}),
                                  json.dumps({"description": "x", "generator": "y", "runs": [{"corner": "tt"}]})])
def test_garbled_case_file_fails(tmp_path, text):
    path = tmp_path / "case.json"
    path.write_text(text)
    with pytest.raises(ReplayError):
        load_case(path)
