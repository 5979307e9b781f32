import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "benches" / "counter"))
import counter_bench  # noqa: E402


def test_known_answer():
    text = "hits = 15064\nreads = 2561\nfailures = 3\n- benches/counter/counter_tb.sv:129: Verilog $finish\n"
    assert counter_bench.figure(text, "failures") == 3
    assert counter_bench.figure(text, "hits") == 15064


@pytest.mark.parametrize("text, message", [
    ("reads = 2561\n", "found 0"),
    ("failures = 0\nfailures = 2\n", "found 2"),
    ("failures = x\n", "unreadable"),
    ("failures = -1\n", "unreadable"),
    ("failures = 1e3\n", "unreadable"),
])
def test_refusals(text, message):
    with pytest.raises(counter_bench.BenchError, match=message):
        counter_bench.figure(text, "failures")


def test_failed_command_raises(tmp_path):
    with pytest.raises(counter_bench.BenchError, match="exited with 1"):
        counter_bench.run(["false"], tmp_path / "false.log")
