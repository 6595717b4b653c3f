import shutil
from pathlib import Path

import pytest

from nowdq import flow
from nowdq.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def slow_log():
    return (CASES / "timing_slow.log").read_text()


# ROUTE VIOLATIONS

def test_violations_are_the_last_iteration_count():
    assert flow.route_violations((CASES / "route.log").read_text()) == 2


def test_violations_after_a_rise_are_the_last_count():
    text = (CASES / "route.log").read_text().replace("= 2.", "= 500.")
    assert flow.route_violations(text) == 500


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_route_log_that_stops_early_fails():
    text = (CASES / "route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="does not reach the end"):
        flow.route_violations(text)


def test_report_markers_are_counted():
    assert flow.report_markers((CASES / "route_drc.rpt").read_text()) == 2
    assert flow.report_markers("") == 0


# TIMING READ-BACK

def test_timing_figures_are_read_with_their_sign():
    values = flow.timing_figures(slow_log(), "slow")
    assert values["setup_slack_ns"] == pytest.approx(-0.204)
    assert values["hold_slack_ns"] == pytest.approx(0.0712)
    assert values["cell_area_um2"] == pytest.approx(90123.4)
    assert values["cells"] == 6012


def test_timing_of_another_corner_fails():
    with pytest.raises(FlowError, match="names corner slow"):
        flow.timing_figures(slow_log(), "fast")


@pytest.mark.parametrize("name", ["setup_slack_ns", "hold_slack_ns", "unconstrained_endpoints", "core_area_um2"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in slow_log().splitlines() if f" {name} " not in line)
    with pytest.raises(FlowError, match=name):
        flow.timing_figures(text, "slow")


def test_garbled_figure_fails():
    with pytest.raises(FlowError, match="hold_slack_ns is"):
        flow.timing_figures(slow_log().replace("hold_slack_ns 0.0712", "hold_slack_ns nan-ish"), "slow")


def test_figure_given_twice_fails():
    with pytest.raises(FlowError, match="given twice"):
        flow.timing_figures(slow_log() + "timing setup_slack_ns 1.0\n", "slow")


def test_untimed_design_fails():
    text = slow_log().replace("setup_slack_ns -0.2040", "setup_slack_ns 1.0000e+30")
    with pytest.raises(FlowError, match="no path was timed"):
        flow.timing_figures(text, "slow")


def test_check_setup_warnings_fail():
    text = slow_log().replace("setup_warnings 0", "setup_warnings 1")
    with pytest.raises(FlowError, match="warns 1 times"):
        flow.timing_figures(text, "slow")


def test_unconstrained_endpoints_fail():
    text = slow_log().replace("unconstrained_endpoints 0", "unconstrained_endpoints 3")
    with pytest.raises(FlowError, match="3 endpoints are unconstrained"):
        flow.timing_figures(text, "slow")


# RESULTS FOLDER

def results_tree(tmp_path, drc=True):
    base = ("ihp-sg13g2", "nowdq_ctrl", "base")
    logs = tmp_path.joinpath("logs", *base)
    reports = tmp_path.joinpath("reports", *base)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    if drc:
        shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    (tmp_path / "timing_slow.log").write_text(slow_log())
    fast = slow_log().replace("corner slow", "corner fast").replace("setup_slack_ns -0.2040", "setup_slack_ns 1.5000")
    (tmp_path / "timing_fast.log").write_text(fast)
    return tmp_path


def test_results_keep_each_corner_apart(tmp_path):
    violations, timing = flow.read_results(results_tree(tmp_path))
    assert violations == 2
    assert timing["slow"]["setup_slack_ns"] == pytest.approx(-0.204)
    assert timing["fast"]["setup_slack_ns"] == pytest.approx(1.5)


def test_report_that_disagrees_with_the_router_fails(tmp_path):
    with pytest.raises(FlowError, match="counts 2 violations and its report holds 0"):
        flow.read_results(results_tree(tmp_path, drc=False))


def test_missing_corner_fails(tmp_path):
    orfs = results_tree(tmp_path)
    (orfs / "timing_fast.log").unlink()
    with pytest.raises(FlowError, match="timing_fast.log"):
        flow.read_results(orfs)
