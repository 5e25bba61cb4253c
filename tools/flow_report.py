#!/usr/bin/env python3
"""Figures of the lane logic's ORFS run: route violations, worst slack over the corners, derate and fastest clock."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = Path("ihp-sg13g2/lane_ctrl/base")
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


class FlowReportError(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise FlowReportError(f"{where}: '{text}' is not a number")
    return float(text)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"can't read {path}: {error.strerror}") from None


def route_violations(log_path):
    """Violations left by the last detailed-routing pass in its log."""
    counts = [int(match.group(1)) for line in read(log_path).splitlines()
              if (match := VIOLATIONS.search(line))]
    if not counts:
        raise FlowReportError(f"{log_path}: no violation count from the detailed router")
    return counts[-1]


def corner_slack(report_path):
    """{corner: (setup, hold)} in ns from the per-corner report."""
    lines = [line.split() for line in read(report_path).splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_slack_ns", "hold_slack_ns"]:
        raise FlowReportError(f"{report_path}: missing the heading 'corner setup_slack_ns hold_slack_ns'")
    slack = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        where = f"{report_path} line {line_number}"
        if len(fields) != 3:
            raise FlowReportError(f"{where}: expected a corner and two slacks, got '{' '.join(fields)}'")
        corner, setup, hold = fields
        if corner in slack:
            raise FlowReportError(f"{where}: corner {corner} given twice")
        slack[corner] = (number(setup, where), number(hold, where))
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise FlowReportError(f"{report_path}: no slack for corner {', '.join(missing)}")
    return slack


def sdc_commands(sdc_path):
    """Commands of a written SDC, continuation lines joined."""
    text = read(sdc_path).replace("\\\n", " ")
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def option(words, name, where):
    if name not in words:
        return None
    index = words.index(name)
    if index + 1 >= len(words):
        raise FlowReportError(f"{where}: {name} has no value")
    return number(words[index + 1], where)


def derate_pct(sdc_path):
    """The smallest early and late derate, in percent."""
    early, late = [], []
    for command in sdc_commands(sdc_path):
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        where = f"{sdc_path}: '{command}'"
        values = [word for word in words[1:] if NUMBER.match(word)]
        if len(values) != 1:
            raise FlowReportError(f"{where}: expected one derate factor")
        factor = float(values[0])
        if "-early" in words:
            early.append((1 - factor) * 100)
        elif "-late" in words:
            late.append((factor - 1) * 100)
        else:
            raise FlowReportError(f"{where}: neither -early nor -late")
    if not early or not late:
        raise FlowReportError(f"{sdc_path}: needs set_timing_derate both -early and -late")
    return round(min(early + late), 6)


def fast_clock_mhz(sdc_path):
    """The highest clock frequency defined, generated clocks resolved through their source pin."""
    periods = {}
    generated = []
    for command in sdc_commands(sdc_path):
        where = f"{sdc_path}: '{command}'"
        words = command.split()
        if words[0] == "create_clock":
            period = option(words, "-period", where)
            if period is None or period <= 0:
                raise FlowReportError(f"{where}: no positive -period")
            target = command[command.rindex("["):] if "[" in command else ""
            periods[target] = period
        elif words[0] == "create_generated_clock":
            match = re.search(r"-source\s+(\[[^\]]*\])", command)
            if not match:
                raise FlowReportError(f"{where}: no -source")
            divide = option(words, "-divide_by", where) or 1
            multiply = option(words, "-multiply_by", where) or 1
            generated.append((match.group(1), divide / multiply, where))
    if not periods:
        raise FlowReportError(f"{sdc_path}: no create_clock")
    found = list(periods.values())
    for source, ratio, where in generated:
        if source not in periods:
            raise FlowReportError(f"{where}: no clock created on its source {source}")
        found.append(periods[source] * ratio)
    return round(1000 / min(found), 6)


def figures(work):
    work = Path(work)
    slack = corner_slack(work / "reports" / STAGE / "6_corners.rpt")
    sdc = work / "results" / STAGE / "6_final.sdc"
    return {
        "route_violations": route_violations(work / "logs" / STAGE / "5_2_route.log"),
        "setup_slack_ns": min(setup for setup, _ in slack.values()),
        "hold_slack_ns": min(hold for _, hold in slack.values()),
        "derate_pct": derate_pct(sdc),
        "fast_clock_mhz": fast_clock_mhz(sdc),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default=ROOT / "build/flow", type=Path,
                        help="the flow's WORK_HOME (default build/flow)")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
