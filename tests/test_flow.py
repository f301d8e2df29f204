from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"

# route_clean.log, route_unfinished.log, slack_slow.rpt and report_final.log are cut from a run of
# flow/run.sh. The garbled files are edited copies of them, and the other route logs are made up here.


def test_route_violations_after_the_last_iteration():
    assert flow.route_violations(CASES / "route_clean.log") == 0


def test_route_violations_left_over(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(
        "[INFO DRT-0199]   Number of violations = 92.\n"
        "[INFO DRT-0199]   Number of violations = 17.\n"
        "[INFO DRT-0198] Complete detail routing.\n"
    )
    assert flow.route_violations(log) == 17


def test_unfinished_routing_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(CASES / "route_unfinished.log")


def test_route_log_without_a_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log)


def test_slack_report():
    assert flow.slack(CASES / "slack_slow.rpt") == (14.3138, 0.5259)


def test_negative_slack_is_kept(tmp_path):
    report = tmp_path / "slack_fast.rpt"
    report.write_text("setup_slack_ns = 3.2\nhold_slack_ns = -0.0412\n")
    assert flow.slack(report) == (3.2, -0.0412)


@pytest.mark.parametrize(
    "text",
    [
        "setup_slack_ns = 1.0\n",
        "hold_slack_ns = 1.0\n",
        "setup_slack_ns = 1.0\nhold_slack_ns = 1.0\nhold_slack_ns = 2.0\n",
        "setup_slack_ns = 1.0\nhold_slack_ns = INF\n",
        "setup_slack_ns = 1.0 ns\nhold_slack_ns = 1.0\n",
        "",
    ],
)
def test_incomplete_slack_report_fails(tmp_path, text):
    report = tmp_path / "slack.rpt"
    report.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.slack(report)


def test_unparsed_slack_line_fails():
    with pytest.raises(flow.FlowError, match="line not understood"):
        flow.slack(CASES / "slack_garbled.rpt")


def test_cell_usage_leaves_out_fill_cells():
    assert flow.cell_usage(CASES / "report_final.log") == (238, 2030.69)


def test_unparsed_cell_usage_line_fails():
    with pytest.raises(flow.FlowError, match="line not understood"):
        flow.cell_usage(CASES / "report_garbled.log")


def test_report_without_cell_usage_fails(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text("Design area 2031 um^2 56% utilization.\n")
    with pytest.raises(flow.FlowError, match="no cell type report"):
        flow.cell_usage(log)


@pytest.mark.parametrize("name", ["route_violations", "slack", "cell_usage"])
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(flow.FlowError, match="report missing"):
        getattr(flow, name)(tmp_path / "absent.rpt")


def test_missing_reports_in_a_build_folder_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="5_2_route.log: report missing"):
        flow.figures(tmp_path)
