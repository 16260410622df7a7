#!/usr/bin/env python3
"""Worst slack and violation count of the sequencer's routed result."""

import json
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
DESIGN = pathlib.Path("ihp-sg13g2") / "sequencer" / "base"


class FlowError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FlowError(f"no {path.name} in {path.parent}") from None


def single(text, name, where):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{where}: expected one '{name} = ...' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{where}: {name} is {values[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {name} is {values[0]}")
    return value


def slack(work, corner):
    """Worst setup and hold slack in ns from one corner's OpenSTA log."""
    path = work / f"slack_{corner}.log"
    text = read(path)
    found = re.findall(r"^corner = (\S+)$", text, re.MULTILINE)
    if found != [corner]:
        raise FlowError(f"{path.name} is not the report of the {corner} corner")
    return single(text, "setup_slack_ns", path.name), single(text, "hold_slack_ns", path.name)


def routing_violations(reports, logs):
    """Detailed router's violations, from its report and its metrics, which must agree."""
    text = read(reports / "5_route_drc.rpt")
    counted = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    try:
        metrics = json.loads(read(logs / "5_2_route.json"))
        reported = metrics["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise FlowError("5_2_route.json gives no detailedroute__route__drc_errors") from None
    if not isinstance(reported, int) or reported != counted:
        raise FlowError(f"5_route_drc.rpt lists {counted} violations, the router's metrics {reported!r}")
    return counted


def drc_violations(reports):
    """KLayout DRC markers counted by the flow, checked against its marker database."""
    text = read(reports / "6_drc_count.rpt").strip()
    if not text.isdigit():
        raise FlowError(f"6_drc_count.rpt holds {text!r}, not a count")
    markers = read(reports / "6_drc.lyrdb").count("<value>")
    if markers != int(text):
        raise FlowError(f"6_drc_count.rpt says {text}, 6_drc.lyrdb holds {markers} markers")
    return markers


def figures(work):
    work = pathlib.Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    slacks = {corner: slack(work, corner) for corner in CORNERS}
    routing = routing_violations(reports, logs)
    drc = drc_violations(reports)
    return slacks, routing, drc


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: figures.py WORK_FOLDER")
    try:
        slacks, routing, drc = figures(argv[0])
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for corner, (setup, hold) in slacks.items():
        print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"routing violations {routing}, DRC markers {drc}")
    print(f"worst_slack_ns = {min(min(pair) for pair in slacks.values()):.3f}")
    print(f"violations = {routing + drc}")


if __name__ == "__main__":
    main()
