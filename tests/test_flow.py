import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from hulrx import flow_report
from hulrx.flow_report import FlowReportError

FLOW = CASES / "flow"
MET = FLOW / "timing_met.rpt"


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


def test_known_report_gives_every_slack():
    assert flow_report.path_slacks(MET) == [
        ("max", 24.4194),
        ("max", 22.3461),
        ("min", 5.6286),
        ("min", 0.8568),
    ]
    assert flow_report.worst_slack(MET) == pytest.approx(0.8568, abs=1e-9)


def test_violated_path_gives_negative_slack(tmp_path):
    report = edited(tmp_path, MET, "0.8568   slack (MET)", "-0.4321   slack (VIOLATED)")
    assert flow_report.worst_slack(report) == pytest.approx(-0.4321, abs=1e-9)


def test_violation_rounded_to_zero_stays_negative(tmp_path):
    report = edited(tmp_path, MET, "0.8568   slack (MET)", "-0.0000   slack (VIOLATED)")
    assert flow_report.worst_slack(report) == pytest.approx(-1e-4, abs=1e-12)


@pytest.mark.parametrize(
    "line, message",
    [
        ("-0.8568   slack (MET)", "is marked MET"),
        ("0.4321   slack (VIOLATED)", "is marked VIOLATED"),
        ("0.85.68   slack (MET)", "is not a number"),
        ("nan   slack (MET)", "is not a number"),
    ],
)
def test_garbled_slack_fails(tmp_path, line, message):
    report = edited(tmp_path, MET, "0.8568   slack (MET)", line)
    with pytest.raises(FlowReportError, match=message):
        flow_report.worst_slack(report)


def test_report_without_hold_paths_fails(tmp_path):
    text = MET.read_text()
    report = tmp_path / "max_only.rpt"
    report.write_text(text[: text.index("Path Type: min")].rsplit("Startpoint:", 1)[0])
    with pytest.raises(FlowReportError, match="no min path"):
        flow_report.worst_slack(report)


def test_truncated_report_fails(tmp_path):
    text = MET.read_text()
    report = tmp_path / "truncated.rpt"
    report.write_text(text[: text.rindex("data required time")])
    with pytest.raises(FlowReportError, match="has no slack line"):
        flow_report.worst_slack(report)


def test_report_without_paths_fails(tmp_path):
    report = tmp_path / "empty.rpt"
    report.write_text("No paths found.\n")
    with pytest.raises(FlowReportError, match="no max path"):
        flow_report.worst_slack(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="is missing"):
        flow_report.worst_slack(tmp_path / "timing_slow.rpt")


def test_route_violations_take_the_last_iteration(tmp_path):
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert flow_report.route_violations(FLOW / "route.log", empty) == 0
    assert flow_report.route_violations(FLOW / "route.log", FLOW / "route_drc_two.rpt") == 2

    no_count = edited(tmp_path, FLOW / "route.log", "Number of violations", "Number of shapes")
    with pytest.raises(FlowReportError, match="no count of routing violations"):
        flow_report.route_violations(no_count, empty)
    with pytest.raises(FlowReportError, match="is missing"):
        flow_report.route_violations(FLOW / "route.log", tmp_path / "absent.rpt")


def test_antenna_violations(tmp_path):
    assert flow_report.antenna_violations(FLOW / "typical.log") == 0
    log = edited(tmp_path, FLOW / "typical.log", "Found 0 net", "Found 3 net")
    log = edited(tmp_path, log, "Found 0 pin", "Found 4 pin")
    assert flow_report.antenna_violations(log) == 7

    no_pins = edited(tmp_path, FLOW / "typical.log", "[INFO ANT-0001] Found 0 pin violations.", "", "no_pins.log")
    with pytest.raises(FlowReportError, match="no antenna counts"):
        flow_report.antenna_violations(no_pins)


def test_final_report_counts(tmp_path):
    assert flow_report.final_violations(FLOW / "finish.rpt") == 0
    report = edited(tmp_path, FLOW / "finish.rpt", "hold violation count 0", "hold violation count 2")
    report = edited(tmp_path, report, "max slew violation count 0", "max slew violation count 1")
    assert flow_report.final_violations(report) == 3

    garbled = edited(tmp_path, FLOW / "finish.rpt", "setup violation count 0", "setup violation count x", "x.rpt")
    with pytest.raises(FlowReportError, match="is not a number"):
        flow_report.final_violations(garbled)
    missing = edited(tmp_path, FLOW / "finish.rpt", "setup violation count 0", "", "missing.rpt")
    with pytest.raises(FlowReportError, match="no single setup violation count"):
        flow_report.final_violations(missing)


def test_power_and_area():
    assert flow_report.total_power(FLOW / "typical.log") == pytest.approx(2.4831e-05, rel=1e-9)
    assert flow_report.design_area(FLOW / "typical.log") == 701


def test_garbled_power_fails(tmp_path):
    log = edited(tmp_path, FLOW / "typical.log", "2.4831e-05 100.0%", "2.4831e-0x 100.0%")
    with pytest.raises(FlowReportError, match="is not a number"):
        flow_report.total_power(log)
    log = edited(tmp_path, FLOW / "typical.log", "Total ", "Sum   ", "no_total.log")
    with pytest.raises(FlowReportError, match="no single Total row"):
        flow_report.total_power(log)


def work_folder(tmp_path):
    work = tmp_path / "work"
    logs = work.joinpath("logs", *flow_report.ORFS_FOLDERS)
    reports = work.joinpath("reports", *flow_report.ORFS_FOLDERS)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(MET, work / "timing_slow.rpt")
    edited(work, MET, "0.8568   slack (MET)", "0.1082   slack (MET)", "timing_fast.rpt")
    shutil.copy(FLOW / "typical.log", work / "typical.log")
    shutil.copy(FLOW / "route.log", logs / "5_2_route.log")
    shutil.copy(FLOW / "route_drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(FLOW / "finish.rpt", reports / "6_finish.rpt")
    return work


def run_report(work):
    return subprocess.run(
        [sys.executable, "-m", "hulrx.flow_report", str(work)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_command_prints_every_figure(tmp_path):
    result = run_report(work_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "slack_slow_ns = 0.8568",
        "slack_fast_ns = 0.1082",
        "violations = 2",
        "power_uw = 24.831",
        "area_um2 = 701",
    ]


def test_command_without_a_report_prints_nothing(tmp_path):
    work = work_folder(tmp_path)
    (work / "timing_fast.rpt").unlink()
    result = run_report(work)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "timing_fast.rpt is missing" in result.stderr
