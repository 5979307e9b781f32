import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402


def test_known_answer():
    figures = flow.parse_sta((CASES / "flow_sta_slow.log").read_text())
    assert figures["setup"] == pytest.approx(1.5015)
    assert figures["hold"] == pytest.approx(0.7728)
    assert figures["pulse_required"] == pytest.approx(0.5301)
    assert figures["pulse_actual"] == pytest.approx(0.7650)
    assert figures["pulse_slack"] == pytest.approx(0.2349)
    assert figures["pulse_level"] == "high"


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    by_corner = {corner: flow.parse_sta((CASES / f"flow_sta_{corner}.log").read_text()) for corner in order}
    assert flow.worst(by_corner, "setup") == (pytest.approx(1.5015), "slow")
    assert flow.worst(by_corner, "hold") == (pytest.approx(0.1829), "fast")
    assert flow.worst(by_corner, "pulse_slack") == (pytest.approx(0.2349), "slow")


@pytest.mark.parametrize("case, message", [
    ("flow_sta_no_pulse_width.log", "no clock pulse width check"),
    ("flow_sta_unconstrained.log", "no constrained path"),
])
def test_refused_reports(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_sta((CASES / case).read_text())


def test_refuses_truncated_report():
    text = (CASES / "flow_sta_slow.log").read_text()
    with pytest.raises(flow.FlowError, match="worst slack min"):
        flow.parse_sta(text.replace("worst slack min 0.7728\n", ""))


def test_route_counts():
    assert flow.route_violations(CASES / "flow_route_clean.json") == {"drc": 0, "antenna": 0}
    assert flow.route_violations(CASES / "flow_route_violations.json") == {"drc": 3, "antenna": 1}


@pytest.mark.parametrize("case, message", [
    ("flow_route_no_count.json", "no integer detailedroute__route__drc_errors"),
    ("flow_sta_slow.log", "unreadable"),
    ("no_such_metrics.json", "no route metrics"),
])
def test_route_refusals(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(CASES / case)


def test_corner_libraries():
    libraries = flow.corner_libraries()
    assert libraries == {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def test_corner_libraries_missing(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export SLOW_LIB_FILES = $(KIT_LIB_DIR)/slow.lib\n")
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.corner_libraries(config)
