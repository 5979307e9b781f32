import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import centroids  # noqa: E402


def test_centroid_known_answer():
    positions = {"a": [("r", 0.0, 0.0), ("r", 4.0, 2.0)], "b": [("r", 10.0, 1.0)], "c": [("r", 1.0, 5.0)]}
    found = centroids.centroids(positions, {"ab": ["a", "b"], "c": ["c"]})
    assert found["ab"] == pytest.approx((14.0 / 3, 1.0))
    assert found["c"] == pytest.approx((1.0, 5.0))


def test_offset_sign_in_both_orders():
    assert centroids.offset((1.0, 2.0), (4.0, 6.0)) == pytest.approx((3.0, 4.0, 5.0))
    assert centroids.offset((4.0, 6.0), (1.0, 2.0)) == pytest.approx((-3.0, -4.0, 5.0))


def test_group_without_fingers_fails():
    with pytest.raises(ValueError, match="no drawn finger"):
        centroids.centroids({"a": [("r", 0.0, 0.0)]}, {"missing": ["b"]})


def test_palindrome():
    assert centroids.is_palindrome(list("LFLNLTLLTLNLFL"))
    assert not centroids.is_palindrome(list("LLLLTFKQNWDLLL"))
