import pytest

from scripts import ROOT, load

flow = load("flow_run", "flow/run.py")

CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "flow_timing_slow.txt").read_text()
FAST = (CASES / "flow_timing_fast.txt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route_log.txt").read_text()


def test_reads_known_slacks():
    setup, hold = flow.read_slacks(SLOW)
    assert setup == pytest.approx(396.098)
    assert hold == pytest.approx(0.4388)


def test_worst_over_corners_in_both_orders():
    assert flow.worst_slacks([SLOW, FAST]) == pytest.approx((396.098, 0.1289))
    assert flow.worst_slacks([FAST, SLOW]) == pytest.approx((396.098, 0.1289))


def test_negative_slack_is_the_worst():
    failing = FAST.replace("worst slack min 0.1289", "worst slack min -0.2500")
    assert flow.worst_slacks([SLOW, failing]) == pytest.approx((396.098, -0.25))
    assert flow.worst_slacks([failing, SLOW]) == pytest.approx((396.098, -0.25))


@pytest.mark.parametrize("text", [
    SLOW.replace("worst slack min 0.4388\n", ""),
    SLOW.replace("worst slack max 396.0980\n", ""),
    SLOW.replace("0.4388\n", "0.4#38\n", 1),
    SLOW.replace("396.0980", "INF"),
    SLOW + "worst slack min 0.5000\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.ReportError):
        flow.read_slacks(text)


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slacks([])


def test_counts_known_violations():
    assert flow.count_violations(DRC, ROUTE_LOG) == 3


def test_clean_route_counts_zero():
    log = ROUTE_LOG.replace("[INFO DRT-0180]", "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0180]")
    assert flow.count_violations("", log) == 0


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow.ReportError, match="3 violations"):
        flow.count_violations(DRC, ROUTE_LOG.replace("violations = 3.", "violations = 0."))
    with pytest.raises(flow.ReportError):
        flow.count_violations("", ROUTE_LOG)


@pytest.mark.parametrize("report, log", [
    ("Segmentation fault\n", ROUTE_LOG),
    (DRC.replace("violation type:", "violation:"), ROUTE_LOG),
    (DRC, ROUTE_LOG.replace("DRT-0199", "DRT-0000")),
    (DRC, ROUTE_LOG.replace("violations = 3.", "violations = three.")),
])
def test_garbled_route_report_fails(report, log):
    with pytest.raises(flow.ReportError):
        flow.count_violations(report, log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read_text(tmp_path / "5_route_drc.rpt")
