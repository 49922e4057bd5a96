import argparse
import re
import sys
from pathlib import Path

from hulrx.errors import MeasurementError
from hulrx.figures import print_figures

ORFS_FOLDERS = ("sky130hd", "hulrx_seq", "base")

_PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")
_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$")
_FINAL_COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")


class FlowReportError(MeasurementError):
    """A flow report that is missing or does not read as the tool writes it."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def _number(token, path, what):
    if not _NUMBER.fullmatch(token):
        raise FlowReportError(f"{path}: {what} {token!r} is not a number")
    return float(token)


def _decimals(token):
    mantissa = token.lower().partition("e")[0]
    return len(mantissa.partition(".")[2])


def path_slacks(path):
    """(path type, slack in ns) of every path in a report_checks report."""
    slacks = []
    path_type = None
    for line in _text(path).splitlines():
        found = _PATH_TYPE.match(line)
        if found:
            if path_type is not None:
                raise FlowReportError(f"{path}: a {path_type} path has no slack line")
            path_type = found.group(1)
            continue
        found = _SLACK.match(line)
        if found:
            if path_type is None:
                raise FlowReportError(f"{path}: a slack line belongs to no path")
            token, verdict = found.groups()
            slack = _number(token, path, "slack")
            # A violation that rounds to zero is held one printed unit below it,
            # so that it can never read as met.
            if verdict == "VIOLATED" and slack >= 0:
                if slack > 0:
                    raise FlowReportError(f"{path}: slack {token} is marked VIOLATED")
                slack = -(10.0 ** -_decimals(token))
            if verdict == "MET" and slack < 0:
                raise FlowReportError(f"{path}: slack {token} is marked MET")
            slacks.append((path_type, slack))
            path_type = None
    if path_type is not None:
        raise FlowReportError(f"{path}: a {path_type} path has no slack line")
    return slacks


def worst_slack(path):
    """Worst setup or hold slack in ns of a report with max and min paths."""
    slacks = path_slacks(path)
    for wanted in ("max", "min"):
        if not any(path_type == wanted for path_type, _ in slacks):
            raise FlowReportError(f"{path}: no {wanted} path")
    return min(slack for _, slack in slacks)


def route_violations(log, drc_report):
    """Routing DRC count: the detailed router's last count and the markers it wrote."""
    counts = _ROUTE_VIOLATIONS.findall(_text(log))
    if not counts:
        raise FlowReportError(f"{log}: no count of routing violations")
    markers = sum(1 for line in _text(drc_report).splitlines() if line.strip().startswith("violation type:"))
    return max(int(counts[-1]), markers)


def antenna_violations(log):
    """Nets and pins that break the antenna rule, from check_antennas."""
    counts = {}
    for _, count, kind in _ANTENNA.findall(_text(log)):
        if kind in counts:
            raise FlowReportError(f"{log}: two antenna checks")
        counts[kind] = int(count)
    if set(counts) != {"net", "pin"}:
        raise FlowReportError(f"{log}: no antenna counts of nets and pins")
    return counts["net"] + counts["pin"]


def final_violations(report):
    """Sum of the violation counts of the flow's final report."""
    text = _text(report)
    total = 0
    for name in _FINAL_COUNTS:
        found = re.findall(rf"^{name} violation count (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowReportError(f"{report}: no single {name} violation count")
        count = _number(found[0], report, f"{name} violation count")
        if count < 0 or count != int(count):
            raise FlowReportError(f"{report}: {name} violation count {found[0]} is not a count")
        total += int(count)
    return total


def design_area(log):
    """Cell area in um^2 from report_design_area."""
    found = [_AREA.match(line) for line in _text(log).splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise FlowReportError(f"{log}: no single design area line")
    return _number(found[0].group(1), log, "design area")


def total_power(log):
    """Total power in W from the Total row of report_power."""
    rows = [line.split() for line in _text(log).splitlines() if line.startswith("Total ")]
    if len(rows) != 1 or len(rows[0]) != 6:
        raise FlowReportError(f"{log}: no single Total row of report_power")
    power = _number(rows[0][4], log, "total power")
    if power <= 0:
        raise FlowReportError(f"{log}: total power {rows[0][4]} is not positive")
    return power


def figures(work):
    work = Path(work)
    logs = work.joinpath("logs", *ORFS_FOLDERS)
    reports = work.joinpath("reports", *ORFS_FOLDERS)
    violations = (
        route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
        + antenna_violations(work / "typical.log")
        + final_violations(reports / "6_finish.rpt")
    )
    return {
        "slack_slow_ns": worst_slack(work / "timing_slow.rpt"),
        "slack_fast_ns": worst_slack(work / "timing_fast.rpt"),
        "violations": violations,
        "power_uw": total_power(work / "typical.log") * 1e6,
        "area_um2": design_area(work / "typical.log"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulrx.flow_report", description="Figures of the sequencer's flow.")
    parser.add_argument("work", help="work folder of flow/run.sh")
    arguments = parser.parse_args(argv)

    return print_figures("hulrx.flow_report", lambda: figures(arguments.work))


if __name__ == "__main__":
    sys.exit(main())
