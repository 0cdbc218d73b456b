#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_bench.py   Figures of the control port's routed layout
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = Path("results/sky130hd/control/base")
REPORTS = Path("reports/sky130hd/control/base")
LOGS = Path("logs/sky130hd/control/base")

SECTION = re.compile(r"^corner (\S+) (.+)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group .+$")
ENDPOINT = re.compile(
    r"^(\S.*?) \((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
TABLE_HEADER = ("Required", "Endpoint", "----")
ROUTE_ERRORS = "detailedroute__route__drc_errors"


class BenchError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

def split_sections(text):
    """Section bodies of the corner report, keyed by (corner, kind)."""
    sections = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        match = SECTION.match(lines[index].strip())
        if match and index > 0 and lines[index - 1].startswith("====="):
            key = (match.group(1), match.group(2))
            if key in sections:
                raise BenchError(f"section '{lines[index].strip()}' appears twice")
            body = []
            index += 2
            while index < len(lines) and not lines[index].startswith("====="):
                body.append(lines[index])
                index += 1
            sections[key] = body
            continue
        index += 1
    return sections


def worst_slack(body, title):
    """Least slack over the endpoint table of one section."""
    slacks = []
    for line in body:
        text = line.strip()
        if not text or GROUP.match(text) or text.startswith(TABLE_HEADER):
            continue
        match = ENDPOINT.match(text)
        if not match:
            raise BenchError(f"{title}: unparsed line '{text}'")
        slacks.append(float(match.group(5)))
    if not slacks:
        raise BenchError(f"{title}: no endpoint")
    return min(slacks)


def corner_slacks(path, corners=CORNERS):
    sections = split_sections(read_text(path))
    figures = {}
    for corner in corners:
        for kind, name in (("max", "setup"), ("min", "hold")):
            key = (corner, kind)
            if key not in sections:
                raise BenchError(f"{path}: no section 'corner {corner} {kind}'")
            figures[f"{name}_slack_{corner}_ns"] = worst_slack(
                sections[key], f"{path}, corner {corner} {kind}")
    return figures


# ------------------------------------------------------------------------------
# DRC, routing and LVS
# ------------------------------------------------------------------------------

def drc_violations(count_path, database_path):
    if not database_path.is_file():
        raise BenchError(f"no DRC database {database_path}")
    text = read_text(count_path).strip()
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{count_path}: unparsed count '{text}'")
    return int(text)


def route_violations(metrics_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise BenchError(f"{metrics_path}: {error}")
    value = metrics.get(ROUTE_ERRORS)
    if isinstance(value, bool) or not isinstance(value, int):
        raise BenchError(f"{metrics_path}: no integer {ROUTE_ERRORS}")
    return value


def lvs_mismatch(path):
    """0 when netgen matched the layout with the routed netlist, else 1."""
    text = read_text(path)
    results = re.findall(r"^Final result:\s*\n?\s*(.+)$", text, re.MULTILINE)
    if not results:
        raise BenchError(f"{path}: no final result")
    result = results[-1].strip()
    if "Property errors were found" in text:
        return 1
    if result.startswith(("Circuits match uniquely", "Circuits match correctly")):
        return 0
    if "do not match" in result or "mismatch" in result.lower():
        return 1
    raise BenchError(f"{path}: unparsed final result '{result}'")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(work):
    values = corner_slacks(work / REPORTS / "6_corners.rpt")
    values["drc_violations"] = drc_violations(
        work / REPORTS / "6_drc_count.rpt", work / REPORTS / "6_drc.lyrdb")
    values["route_violations"] = route_violations(work / LOGS / "5_2_route.json")
    values["lvs_mismatch"] = lvs_mismatch(work / "lvs" / "lvs.out")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=Path("build/flow"),
                        help="the flow's work folder")
    args = parser.parse_args()
    try:
        values = figures(args.work)
    except BenchError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
