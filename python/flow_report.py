#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_report.py  routed sequencer: router violations and worst slacks
# ------------------------------------------------------------------------------
import argparse
import re
import sys

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
ENDPOINT = re.compile(r"^Endpoint: (\S+)")
DERATE = re.compile(r"^set_timing_derate\b.*-(early|late)\b.*?\s(\d+\.\d+)\s*$")
SECTIONS = ("setup", "hold", "checks", "limits", "derate")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Detailed router
# ------------------------------------------------------------------------------
def route_violations(text):
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line and "DRT-0199" in line:
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise ReportError(f"router line does not parse: {line.strip()}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the router log holds no violation count")
    if ROUTE_DONE not in text:
        raise ReportError("the router log does not reach the end of detailed routing")
    return counts[-1]


# ------------------------------------------------------------------------------
# OpenSTA report, one corner
# ------------------------------------------------------------------------------
def split_sections(text):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("corner "):
        raise ReportError("the timing report does not start with its corner")
    corner = lines[0].split()[1]
    sections = {}
    name = None
    for line in lines[1:]:
        if line.startswith("=== "):
            name = line[4:].strip()
            if name in sections:
                raise ReportError(f"section '{name}' appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    if "end" not in sections:
        raise ReportError("the timing report is cut short (no end mark)")
    for name in SECTIONS:
        if name not in sections:
            raise ReportError(f"the timing report has no '{name}' section")
    return corner, sections


def worst_path(lines, check):
    paths = []
    endpoint = None
    for line in lines:
        match = ENDPOINT.match(line)
        if match:
            if endpoint is not None:
                raise ReportError(f"{check}: a path to {endpoint} has no slack")
            endpoint = match.group(1)
            continue
        if "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"{check}: slack line does not parse: {line.strip()}")
            if endpoint is None:
                raise ReportError(f"{check}: a slack with no endpoint")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{check}: slack {slack} contradicts '{match.group(2)}'")
            paths.append((slack, endpoint))
            endpoint = None
    if endpoint is not None:
        raise ReportError(f"{check}: a path to {endpoint} has no slack")
    if not paths:
        raise ReportError(f"{check}: no timed path")
    return min(paths)


def check_derates(lines):
    factors = {"early": [], "late": []}
    for line in lines:
        if not line.strip():
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise ReportError(f"derate line does not parse: {line.strip()}")
        factors[match.group(1)].append(float(match.group(2)))
    if 0.95 not in factors["early"] or 1.05 not in factors["late"]:
        raise ReportError("the timer does not hold the 5% derates (early 0.95, late 1.05)")


def read_timing(text, corner):
    found, sections = split_sections(text)
    if found != corner:
        raise ReportError(f"the report for {corner} is for corner {found}")
    unchecked = [line.strip() for line in sections["checks"] if line.strip()]
    if unchecked:
        raise ReportError(f"check_setup at {corner}: {unchecked[0]}")
    check_derates(sections["derate"])
    result = {check: worst_path(sections[check], check) for check in CHECKS}
    result["violators"] = sum(1 for line in sections["limits"] if line.rstrip().endswith("(VIOLATED)"))
    return result


# ------------------------------------------------------------------------------
# Worst over corners
# ------------------------------------------------------------------------------
def worst_over_corners(timings):
    if not timings:
        raise ReportError("no corner given")
    worst = {}
    for check in CHECKS:
        corner = min(timings, key=lambda name: timings[name][check][0])
        slack, endpoint = timings[corner][check]
        worst[check] = (slack, corner, endpoint)
    return worst


def read_file(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{what} not readable: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="seq_flow figures from the router log and timing reports")
    parser.add_argument("--route", required=True, help="the detailed router's log")
    parser.add_argument("--sta", nargs=2, action="append", required=True, metavar=("CORNER", "REPORT"))
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read_file(args.route, "router log"))
        timings = {}
        for corner, path in args.sta:
            if corner in timings:
                raise ReportError(f"corner {corner} given twice")
            timings[corner] = read_timing(read_file(path, f"timing report for {corner}"), corner)
        worst = worst_over_corners(timings)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    for check in CHECKS:
        slack, corner, endpoint = worst[check]
        print(f"# {check} worst at {corner} (endpoint {endpoint})")
    for corner, timing in timings.items():
        values = ", ".join(f"{check} {timing[check][0]:.4f} ns" for check in CHECKS)
        print(f"# {corner}: {values}, {timing['violators']} slew, load or fanout violators")
    return 0


if __name__ == "__main__":
    sys.exit(main())
