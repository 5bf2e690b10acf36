import pytest

from conftest import CASES
from novarail import flowreports
from novarail.errors import MeasureError

FLOW = CASES / "flow"


def read(name):
    return (FLOW / name).read_text()


def test_router_clean_run():
    assert flowreports.router_violations(read("route_clean.log"), "") == 0


def test_router_open_run_counts_the_last_iteration():
    assert flowreports.router_violations(read("route_open.log"), read("route_drc_open.rpt")) == 8


def test_router_log_and_report_must_agree():
    with pytest.raises(MeasureError, match="lists 8"):
        flowreports.router_violations(read("route_clean.log"), read("route_drc_open.rpt"))


def test_router_log_without_its_end_fails():
    text = read("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(MeasureError, match="end of routing"):
        flowreports.router_violations(text, "")
    with pytest.raises(MeasureError, match="no violation count"):
        flowreports.router_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_antenna_count():
    assert flowreports.antenna_violations(read("antennas.log")) == 3
    with pytest.raises(MeasureError, match="0 net violation counts"):
        flowreports.antenna_violations("[INFO ANT-0002] Found some net violations.\n")
    with pytest.raises(MeasureError, match="2 net violation counts"):
        flowreports.antenna_violations(read("antennas.log") * 2)


def test_sta_slack():
    assert flowreports.sta_slack(read("sta_slow.log"), "slow") == {"setup": 4.6289, "hold": 0.298}


@pytest.mark.parametrize("setup, hold, worst", [(4.6, -0.02, -0.02), (-0.3, 0.5, -0.3), (0.7, 0.2, 0.2)])
def test_worst_of_setup_and_hold(setup, hold, worst):
    assert flowreports.worst_slack({"setup": setup, "hold": hold}) == worst


def test_sta_wrong_corner_missing_or_garbled_fails():
    text = read("sta_slow.log")
    with pytest.raises(MeasureError, match="corner slow"):
        flowreports.sta_slack(text, "fast")
    with pytest.raises(MeasureError, match="no hold"):
        flowreports.sta_slack(text.replace("sta result slow hold 0.2980\n", ""), "slow")
    with pytest.raises(MeasureError, match="not a number"):
        flowreports.sta_slack(text.replace("setup 4.6289", "setup 4.6x"), "slow")
    with pytest.raises(MeasureError, match="nothing is timed"):
        flowreports.sta_slack(text.replace("setup 4.6289", "setup INF"), "slow")
    with pytest.raises(MeasureError, match="no timed endpoint"):
        flowreports.sta_slack(text.replace("endpoints 594", "endpoints 0"), "slow")


def test_drc_markers_by_rule():
    assert flowreports.drc_errors(read("drc_markers.lyrdb")) == {"M1.b": 2, "AFil.g": 1}
    assert flowreports.drc_errors(read("drc_clean.lyrdb")) == {}


def test_drc_report_cut_short_or_foreign_fails():
    with pytest.raises(MeasureError, match="not a KLayout report database"):
        flowreports.drc_errors(read("drc_cut.lyrdb"))
    with pytest.raises(MeasureError, match="root is"):
        flowreports.drc_errors("<lvs-database><items/></lvs-database>")
    text = read("drc_clean.lyrdb")
    without_rules = text[:text.index(" <categories>")] + " <categories>\n </categories>" + text[text.index(" <cells>") - 1:]
    with pytest.raises(MeasureError, match="no rule was run"):
        flowreports.drc_errors(without_rules)
