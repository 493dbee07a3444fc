import pytest

from benches import flow


def test_route_count_is_the_last(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0195] Start 1st optimization iteration.\nNumber of violations = 212.\n"
                   "Number of violations = 7.\nNumber of violations = 0.\n")
    assert flow.route_violations(log) == 0
    log.write_text("Number of violations = 0.\nNumber of violations = 3.\n")
    assert flow.route_violations(log) == 3


def test_route_log_without_a_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("detailed_route finished\n")
    with pytest.raises(SystemExit):
        flow.route_violations(log)


def test_drc_markers(tmp_path):
    report = tmp_path / "final_drc.rpt"
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: NS Metal\n  srcs: net3\n")
    assert flow.drc_markers(report) == 2
    report.write_text("")
    assert flow.drc_markers(report) == 0
    with pytest.raises(SystemExit):
        flow.drc_markers(tmp_path / "missing.rpt")
