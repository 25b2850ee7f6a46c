# ----------------------------------------------------------------------------
# test_logic_flow.py  Readers of the flow's route and corner reports
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from tiq import logic_flow
from tiq.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CORNERS = (CASES / "logic_flow_corners.rpt").read_text()
ROUTE = (CASES / "logic_flow_route.json").read_text()


def place_reports(work, corners=CORNERS, route=ROUTE):
    (work / "logs" / logic_flow.STAGES).mkdir(parents=True)
    (work / "reports" / logic_flow.STAGES).mkdir(parents=True)
    (work / "logs" / logic_flow.STAGES / "5_2_route.json").write_text(route)
    (work / "reports" / logic_flow.STAGES / "6_corners.rpt").write_text(corners)


# Known answers
def test_known_figures(tmp_path):
    place_reports(tmp_path)
    assert logic_flow.figures(tmp_path) == {"route_violations": 2, "slack_slow_ns": 0.8388, "slack_fast_ns": 0.15}


def test_worst_of_each_kind():
    slacks = logic_flow.path_slacks(CORNERS)
    assert slacks == {("slow", "max"): 5.8617, ("slow", "min"): 0.8388,
                      ("fast", "max"): 0.15, ("fast", "min"): 0.2328}


def test_violated_slack_is_negative():
    text = CORNERS.replace("0.8388   slack (MET)", "-0.0412   slack (VIOLATED)")
    assert logic_flow.corner_slack(logic_flow.path_slacks(text), "slow") == -0.0412


# Setup against hold, both ways round
@pytest.mark.parametrize("setup, hold, worst", [(0.3, 0.1, 0.1), (0.1, 0.3, 0.1)])
def test_worst_of_setup_and_hold(setup, hold, worst):
    slacks = {("slow", "max"): setup, ("slow", "min"): hold}
    assert logic_flow.corner_slack(slacks, "slow") == worst


# Missing and garbled reports
def test_missing_report(tmp_path):
    place_reports(tmp_path)
    (tmp_path / "reports" / logic_flow.STAGES / "6_corners.rpt").unlink()
    with pytest.raises(MeasureError, match="6_corners.rpt"):
        logic_flow.figures(tmp_path)


def test_missing_corner():
    fast = CORNERS.index("Startpoint: mid")
    with pytest.raises(MeasureError, match="corner fast"):
        logic_flow.corner_slack(logic_flow.path_slacks(CORNERS[:fast]), "fast")


def test_truncated_path():
    with pytest.raises(MeasureError, match="slack line"):
        logic_flow.path_slacks(CORNERS[:CORNERS.rindex("0.2328")])


def test_empty_report():
    with pytest.raises(MeasureError, match="no path"):
        logic_flow.path_slacks("No paths found.\n")


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": "n/a"}',
                                  '{"detailedroute__route__wirelength": 1988}',
                                  ROUTE[:40]])
def test_garbled_route_metrics(text):
    with pytest.raises(MeasureError):
        logic_flow.route_violations(text)
