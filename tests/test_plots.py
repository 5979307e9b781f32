import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"


def test_transfer_known_values():
    data = plots.read_table(CASES / "transfer.txt", 2)
    assert data.shape == (3, 2)
    assert data[2, 0] == 2.0
    assert data[1, 1] == pytest.approx(1.98408, abs=1e-5)


def test_transfer_with_wrong_column_count_fails():
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_table(CASES / "transfer.txt", 8)


def test_garbled_transfer_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0.0 1.0\n1.0 nope\n")
    with pytest.raises(plots.PlotError, match="garbled.txt:2"):
        plots.read_table(path, 2)


def test_missing_and_empty_inputs_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_table(tmp_path / "absent.txt", 2)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(plots.PlotError, match="no data"):
        plots.read_table(tmp_path / "empty.txt", 2)


def test_temperature_curves_sorted_by_temperature_per_process():
    curves = plots.delay_against_temperature(CASES / "values_temperature.csv")
    assert set(curves) == {("tt", 1.8), ("ss", 1.7)}
    assert curves[("tt", 1.8)] == [(0.0, 2.173), (85.0, 2.285)]
    assert curves[("ss", 1.7)] == [(0.0, 2.623), (125.0, 2.832)]


def test_unreadable_place_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nresponse,tt_27C_1v80,2.1,ns,schematic\n")
    with pytest.raises(plots.PlotError, match="unreadable place"):
        plots.delay_against_temperature(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nresponse,tt_27C_1v80 temp=0.0,fast,ns,schematic\n")
    with pytest.raises(plots.PlotError, match="column value"):
        plots.delay_against_temperature(path)
