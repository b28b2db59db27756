"""Flow bench report parsing"""

from pathlib import Path

import pytest
from script_module import load_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
flow = load_script("benches/flow.py", "flow_bench")


def corner(name):
    return flow.corner_figures(flow.read_report(CASES / f"flow_timing_{name}.rpt"))


def test_corner_figures_known_answer():
    figures = corner("slow")
    assert figures["setup_slack_ps"] == pytest.approx(501.30)
    assert figures["hold_slack_ps"] == pytest.approx(18.75)
    assert figures["area_um2"] == pytest.approx(1162.48)
    assert figures["fb_period_ps"] == pytest.approx(1085.0)
    assert corner("fast")["fb_period_ps"] == pytest.approx(530.0)


def test_worst_slacks_in_both_orders():
    slow, fast = corner("slow"), corner("fast")

    # Take setup from slow and hold from fast, whatever the order
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, hold = flow.worst_slacks(corners)
        assert setup == pytest.approx(501.30)
        assert hold == pytest.approx(4.20)


def test_negative_slack_keeps_its_sign():
    text = "fb_clk period 530.00 ps\nworst slack max -12.50\nworst slack min -3.00\ncell area 10.00 um2\n"
    figures = flow.corner_figures(text)
    assert figures["setup_slack_ps"] == pytest.approx(-12.5)
    assert figures["hold_slack_ps"] == pytest.approx(-3.0)


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_report(CASES / "flow_timing_absent.rpt")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        corner("garbled")


def test_truncated_report_fails():
    with pytest.raises(flow.FlowError):
        corner("truncated")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


def test_drc_markers_counted():
    assert flow.drc_markers(flow.read_report(CASES / "flow_route_drc.rpt")) == 2
    assert flow.drc_markers("") == 0


def test_last_antenna_check_counts():
    assert flow.antenna_violations(flow.read_report(CASES / "flow_route.log")) == 0
    assert flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 5 net violations.\n") == 5


def test_log_without_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_period_fails():
    text = "worst slack max 12.50\nworst slack min 3.00\ncell area 10.00 um2\n"
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


def test_worst_negative_slack_in_both_orders():
    slow = {"fb_period_ps": 1085.0, "setup_slack_ps": 40.0, "hold_slack_ps": -2.0, "area_um2": 1.0}
    fast = {"fb_period_ps": 530.0, "setup_slack_ps": -15.0, "hold_slack_ps": 6.0, "area_um2": 1.0}

    # Take the negative setup from fast and the negative hold from slow
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst_slacks(corners) == (pytest.approx(-15.0), pytest.approx(-2.0))


def test_rerun_without_pre_route_database_fails(tmp_path):
    (tmp_path / "results").mkdir()
    (tmp_path / "results" / "4_cts.sdc").write_text("")
    with pytest.raises(flow.FlowError, match="pre-route database"):
        flow.rerun_from_routing(tmp_path, tmp_path / "rerun")


def test_routing_violations_add_up(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text((CASES / "flow_route_drc.rpt").read_text())
    (logs / "5_2_route.log").write_text("[INFO ANT-0002] Found 3 net violations.\n")
    assert flow.routing_violations(reports, logs) == (2, 3)


def test_routing_violations_without_drc_report_fail(tmp_path):
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "5_2_route.log").write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flow.FlowError):
        flow.routing_violations(tmp_path / "reports", tmp_path / "logs")
