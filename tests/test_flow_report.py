import shutil
from pathlib import Path

import pytest

from altcor import flow_report
from altcor.flow_report import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def work_home(tmp_path, route="clean", corners=None, sdc=None):
    """A flow folder laid out as the stock flow writes it, from the fixture texts."""
    paths = flow_report.flow_paths(tmp_path)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    if route is not None:
        shutil.copy(CASES / f"route_{route}.log", paths["route_log"])
        shutil.copy(CASES / f"route_{route}.rpt", paths["drc_report"])
    report = paths["corner_report"]
    report.write_text((CASES / "corners.rpt").read_text() if corners is None else corners)
    (report.parent / "constraint.sdc").write_text((CASES / "constraint.sdc").read_text() if sdc is None else sdc)
    return tmp_path, paths


def corner_text(slow_max, slow_min, fast_max, fast_min):
    return (
        "SDC constraint.sdc\n"
        f"worst slack slow max {slow_max}\n"
        f"worst slack slow min {slow_min}\n"
        f"worst slack fast max {fast_max}\n"
        f"worst slack fast min {fast_min}\n"
    )


# KNOWN ANSWERS

def test_clean_route_and_slack(tmp_path):
    work, _ = work_home(tmp_path)
    figures = flow_report.read_flow(work)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(57.7058)
    assert figures["hold_slack_ns"] == pytest.approx(0.1575)


def test_last_violation_count_is_taken(tmp_path):
    work, _ = work_home(tmp_path, route="dirty")
    assert flow_report.read_flow(work)["route_violations"] == 3


def test_main_prints_the_figures(tmp_path, capsys):
    work, _ = work_home(tmp_path)
    assert flow_report.main([str(work)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert lines == ["route_violations = 0", "setup_slack_ns = 57.7058", "hold_slack_ns = 0.1575"]


def test_negative_slack_keeps_its_sign(tmp_path):
    work, _ = work_home(tmp_path, corners=corner_text(-1.25, 0.5, 3.0, -0.042))
    figures = flow_report.read_flow(work)
    assert figures["setup_slack_ns"] == pytest.approx(-1.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.042)


# WORSE CORNER IN BOTH ORDERS

def test_worse_corner_slow_setup_fast_hold(tmp_path):
    work, _ = work_home(tmp_path, corners=corner_text(10.0, 0.8, 20.0, 0.4))
    figures = flow_report.read_flow(work)
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (10.0, 0.4)


def test_worse_corner_fast_setup_slow_hold(tmp_path):
    work, _ = work_home(tmp_path, corners=corner_text(20.0, 0.4, 10.0, 0.8))
    figures = flow_report.read_flow(work)
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (10.0, 0.4)


# MISSING OR GARBLED INPUT

def test_missing_route_log_fails(tmp_path):
    work, paths = work_home(tmp_path)
    paths["route_log"].unlink()
    with pytest.raises(FlowReportError, match="5_2_route.log: no such file"):
        flow_report.read_flow(work)


def test_missing_corner_report_fails_and_main_exits_non_zero(tmp_path, capsys):
    work, paths = work_home(tmp_path)
    paths["corner_report"].unlink()
    assert flow_report.main([str(work)]) == 1
    captured = capsys.readouterr()
    assert "7_corners.rpt: no such file" in captured.err
    assert "=" not in captured.out


def test_unfinished_route_fails(tmp_path):
    work, paths = work_home(tmp_path)
    text = paths["route_log"].read_text().replace("[INFO DRT-0198] Complete detail routing.\n", "")
    paths["route_log"].write_text(text)
    with pytest.raises(FlowReportError, match="did not complete"):
        flow_report.read_flow(work)


def test_garbled_violation_count_fails(tmp_path):
    work, paths = work_home(tmp_path)
    text = paths["route_log"].read_text().replace("violations = 0.", "violations = none.")
    paths["route_log"].write_text(text)
    with pytest.raises(FlowReportError, match="unparsed violation count"):
        flow_report.read_flow(work)


def test_report_disagreeing_with_the_log_fails(tmp_path):
    work, paths = work_home(tmp_path)
    shutil.copy(CASES / "route_dirty.rpt", paths["drc_report"])
    with pytest.raises(FlowReportError, match="3 violations listed, but the route log counts 0"):
        flow_report.read_flow(work)


def test_missing_corner_fails(tmp_path):
    text = "\n".join(line for line in corner_text(1, 2, 3, 4).splitlines() if " fast " not in line)
    work, _ = work_home(tmp_path, corners=text)
    with pytest.raises(FlowReportError, match="fast max, fast min"):
        flow_report.read_flow(work)


def test_missing_hold_line_fails(tmp_path):
    text = corner_text(1, 2, 3, 4).replace("worst slack slow min 2\n", "")
    work, _ = work_home(tmp_path, corners=text)
    with pytest.raises(FlowReportError, match="no worst slack for slow min"):
        flow_report.read_flow(work)


def test_garbled_slack_line_fails(tmp_path):
    work, _ = work_home(tmp_path, corners=corner_text(1, "0.1x5", 3, 4))
    with pytest.raises(FlowReportError, match="unparsed slack"):
        flow_report.read_flow(work)


def test_unconstrained_corner_fails(tmp_path):
    work, _ = work_home(tmp_path, corners=corner_text(1, 2, "100000000000000001988462483865600.0000", 4))
    with pytest.raises(FlowReportError, match="no constrained path at fast max"):
        flow_report.read_flow(work)


def test_repeated_corner_fails(tmp_path):
    work, _ = work_home(tmp_path, corners=corner_text(1, 2, 3, 4) + "worst slack slow max 0.5\n")
    with pytest.raises(FlowReportError, match="slow max given twice"):
        flow_report.read_flow(work)


def test_constraints_without_the_derate_fail(tmp_path):
    sdc = (CASES / "constraint.sdc").read_text().replace("-late 1.05", "-late 1.0")
    work, _ = work_home(tmp_path, sdc=sdc)
    with pytest.raises(FlowReportError, match="set_timing_derate -late 1.05"):
        flow_report.read_flow(work)
