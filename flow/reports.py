import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise ReportError(f"no {what} in the report")
    return int(counts[-1])


def route_violations(drc_report, route_log):
    # the route log's last count is the one after the final routing pass; the DRC report
    # lists the same violations one by one, and is empty when there are none
    logged = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != logged:
        raise ReportError(f"the route log counts {logged} violations, the DRC report lists {listed}")
    antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")
    return logged + antenna


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{text} is not a finite number")
    return value


def corner_slacks(report):
    # one OpenSTA session for one corner; its time unit must be the nanosecond
    complaint = re.search(r"^(Warning|Error|\[WARNING|\[ERROR).*$", report, re.MULTILINE)
    if complaint:
        raise ReportError(f"the timing session complained: {complaint.group(0)}")
    if not re.search(r"^\s*time 1ns\s*$", report, re.MULTILINE):
        raise ReportError("the timing report does not give its time unit as 1ns")
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"the timing report has {len(found)} worst {side} slacks, not one")
        try:
            slacks[side] = number(found[0])
        except ValueError:
            raise ReportError(f"worst {side} slack '{found[0]}' is not a number") from None
    return slacks["max"], slacks["min"]


def worst_slacks(reports, corners):
    """Worst setup and hold over the named corners; reports maps each corner to its session."""
    if not corners:
        raise ReportError("no corner was timed")
    missing = [corner for corner in corners if corner not in reports]
    if missing:
        raise ReportError(f"no timing report for corner {', '.join(missing)}")
    unknown = [corner for corner in reports if corner not in corners]
    if unknown:
        raise ReportError(f"a timing report for corner {', '.join(unknown)}, which the flow does not time")
    pairs = {corner: corner_slacks(reports[corner]) for corner in corners}
    return min(setup for setup, _ in pairs.values()), min(hold for _, hold in pairs.values()), pairs


def total_power_uw(final_report, corners):
    # report_power of each corner, in watts; the larger is taken
    heading = final_report.rfind("report_power\n")
    if heading < 0:
        raise ReportError("the final report has no report_power section")
    section = final_report[heading:]
    if "Power (Watts)" not in section:
        raise ReportError("the final report has no power table in watts")
    totals = {}
    for corner in corners:
        table = re.search(rf"^Corner: {corner}\s*$(.*?)^Total\s+(.*)$", section, re.MULTILINE | re.DOTALL)
        if not table:
            raise ReportError(f"the final report has no power at corner {corner}")
        if "Corner:" in table.group(1):
            raise ReportError(f"the power table of corner {corner} has no total")
        fields = table.group(2).split()
        if len(fields) < 4:
            raise ReportError(f"the power total of corner {corner} is cut short")
        try:
            totals[corner] = number(fields[3])
        except ValueError:
            raise ReportError(f"the power total of corner {corner} is not a number") from None
    return max(totals.values()) * 1e6


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def timing_paths(items):
    """CORNER=PATH arguments as a mapping; a corner named twice fails."""
    paths = {}
    for item in items:
        corner, separator, path = item.partition("=")
        if not separator or not corner or not path:
            raise ReportError(f"timing report '{item}' is not given as CORNER=PATH")
        if corner in paths:
            raise ReportError(f"corner {corner} has two timing reports")
        paths[corner] = path
    return paths


def figures(drc, route_log, final, timing, corners):
    violations = route_violations(read(drc), read(route_log))
    reports = {corner: read(path) for corner, path in timing_paths(timing).items()}
    setup, hold, pairs = worst_slacks(reports, corners)
    power = total_power_uw(read(final), corners)
    values = {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "power_uw": power,
    }
    for corner, (corner_setup, corner_hold) in pairs.items():
        values[f"setup_slack_{corner}_ns"] = corner_setup
        values[f"hold_slack_{corner}_ns"] = corner_hold
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--final", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--timing", nargs="+", required=True)
    arguments = parser.parse_args()
    try:
        values = figures(arguments.drc, arguments.route_log, arguments.final, arguments.timing, arguments.corners)
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values.pop('route_violations')}")
    print(f"power_uw = {values.pop('power_uw'):.1f}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
