import argparse
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATES = (("early", 0.95), ("late", 1.05))
SLACK_LIMIT_NS = 1e6         # OpenSTA prints about 1e30 where no path is constrained

ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
SLACK_LINE = re.compile(r"^worst slack\s")
SDC_LINE = re.compile(r"^SDC\s+(\S+)\s*$")


class FlowReportError(RuntimeError):
    pass


def flow_paths(work):
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {
        "route_log": work / "logs" / tail / "5_2_route.log",
        "drc_report": work / "reports" / tail / "5_route_drc.rpt",
        "corner_report": work / "reports" / tail / "7_corners.rpt",
    }


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    return path.read_text(errors="replace")


# DETAILED ROUTING

def route_violations(route_log, drc_report):
    """Violations left by the detailed router: the log's last count, checked against the report's entries."""
    text = read_text(route_log)
    if not ROUTE_DONE.search(text):
        raise FlowReportError(f"{route_log}: detailed routing did not complete")
    counts = [line for line in text.splitlines() if "DRT-0199" in line]
    if not counts:
        raise FlowReportError(f"{route_log}: no violation count (DRT-0199)")
    match = ROUTE_COUNT.search(counts[-1])
    if not match or not match.group(1).isdigit():
        raise FlowReportError(f"{route_log}: unparsed violation count: {counts[-1].strip()}")
    count = int(match.group(1))

    entries = sum(1 for line in read_text(drc_report).splitlines() if DRC_ENTRY.match(line))
    if entries != count:
        raise FlowReportError(f"{drc_report}: {entries} violations listed, but the route log counts {count}")
    return count


# CORNER SLACK

def check_derate(sdc_path):
    text = read_text(sdc_path)
    for edge, value in DERATES:
        pattern = rf"^\s*set_timing_derate\s+-{edge}\s+{value}\s*$"
        if not re.search(pattern, text, re.MULTILINE):
            raise FlowReportError(f"{sdc_path}: no 'set_timing_derate -{edge} {value}'")


def corner_slacks(corner_report):
    """Worst slack of each corner, {corner: {"max": ns, "min": ns}}, after checking that the report's SDC carries the derate."""
    corner_report = Path(corner_report)
    slacks, sdc = {}, None
    for line in read_text(corner_report).splitlines():
        if SDC_LINE.match(line):
            sdc = Path(SDC_LINE.match(line).group(1))
            continue
        if not SLACK_LINE.match(line):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[3] not in ("max", "min"):
            raise FlowReportError(f"{corner_report}: unparsed line: {line.strip()}")
        corner, delay = fields[2], fields[3]
        try:
            value = float(fields[4])
        except ValueError:
            raise FlowReportError(f"{corner_report}: unparsed slack: {line.strip()}") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise FlowReportError(f"{corner_report}: no constrained path at {corner} {delay} ({fields[4]})")
        if delay in slacks.setdefault(corner, {}):
            raise FlowReportError(f"{corner_report}: {corner} {delay} given twice")
        slacks[corner][delay] = value

    if sdc is None:
        raise FlowReportError(f"{corner_report}: no SDC line")
    check_derate(sdc if sdc.is_absolute() else corner_report.parent / sdc)
    missing = [f"{corner} {delay}" for corner in CORNERS for delay in ("max", "min")
               if delay not in slacks.get(corner, {})]
    if missing:
        raise FlowReportError(f"{corner_report}: no worst slack for {', '.join(missing)}")
    return {corner: slacks[corner] for corner in CORNERS}


def worst(slacks, delay):
    return min(slacks[corner][delay] for corner in CORNERS)


# MAIN

def read_flow(work):
    paths = flow_paths(work)
    errors, figures = [], {}
    try:
        figures["route_violations"] = route_violations(paths["route_log"], paths["drc_report"])
    except FlowReportError as error:
        errors.append(str(error))
    try:
        slacks = corner_slacks(paths["corner_report"])
        figures["setup_slack_ns"] = worst(slacks, "max")
        figures["hold_slack_ns"] = worst(slacks, "min")
        figures["corners"] = slacks
    except FlowReportError as error:
        errors.append(str(error))
    if errors:
        raise FlowReportError("\n".join(errors))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altcor.flow_report")
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        figures = read_flow(args.work)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner, slack in figures["corners"].items():
        print(f"{corner} corner: setup {slack['max']:.4f} ns, hold {slack['min']:.4f} ns")
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
