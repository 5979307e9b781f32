import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PAIR_DECK = ROOT / "benches" / "pair.sp"
SHAPES = ROOT / "tests" / "cases" / "pair_rule_shapes.sp"


def rule_block():
    """The pair deck's predicted-count block, as the deck runs it."""
    text = PAIR_DECK.read_text()
    start = text.index("    * PREDICTED COUNT")
    end = text.index("    if (count lt low_count)")
    return text[start:end]


def allowed_counts(tmp_path, shapes, node="r{k}"):
    """Least and greatest count that the rule allows for each drawn shape of raw_n."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on the PATH")
    block = rule_block().replace("xdut.raw_n", node.format(k="$k"))
    lines = SHAPES.read_text().splitlines() + [
        ".control", "set num_threads=1", "tran 10p 20n 0 10p",
        "foreach k " + " ".join(str(k) for k in shapes),
        "  let points = length(time)", block.rstrip("\n"),
        '  echo "shape $k: allowed $&low_count to $&high_count"', "end", ".endc", ".end"]
    deck = tmp_path / "rule.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    if re.search(r"^error", output, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError("ngspice: " + output[-500:])
    found = {int(k): (int(low), int(high))
             for k, low, high in re.findall(r"^shape (\d+): allowed (\d+) to (\d+)$", output, re.MULTILINE)}
    if sorted(found) != sorted(shapes):
        raise RuntimeError("the rule printed shapes " + str(sorted(found)))
    return found


def test_pair_rule_counts_clean_falls_and_allows_either_count_near_the_edges(tmp_path):
    assert allowed_counts(tmp_path, [1, 2, 3, 4, 5, 6]) == {
        1: (2, 2), 2: (1, 2), 3: (1, 2), 4: (1, 2), 5: (1, 1), 6: (1, 2)}


def test_pair_rule_treats_a_narrow_dip_alike_in_either_place(tmp_path):
    assert allowed_counts(tmp_path, [3, 7]) == {3: (1, 2), 7: (1, 2)}


def test_pair_rule_fails_on_a_missing_node(tmp_path):
    with pytest.raises(RuntimeError):
        allowed_counts(tmp_path, [1], node="missing{k}")
