"""Flow figures from the routing log, the DRC report and the timing logs"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
CORNER = re.compile(r"^corner: (\S+)$")
SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)$")
ERROR = re.compile(r"^(error|Error|\[ERROR)")

# A slack this large means that no path was timed
SLACK_LIMIT_NS = 100.0


class FlowError(Exception):
    pass


def read_text(path: Path) -> str:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise FlowError(f"{path}: cannot read ({exc})") from None
    return text


def route_violations(route_log: Path, drc_report: Path) -> int:
    """Violations left by detailed routing, and antenna violations after it."""
    text = read_text(route_log)
    if ROUTE_DONE not in text:
        raise FlowError(f"{route_log}: detailed routing did not complete")
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowError(f"{route_log}: no violation count")
    drc = int(counts[-1])

    # Take the antenna check that follows the last routing iteration
    tail = text[text.rfind("DRT-0199"):]
    antenna = ANTENNA_COUNT.findall(tail)
    if not antenna:
        raise FlowError(f"{route_log}: no antenna check after routing")
    antenna_nets = int(antenna[-1])

    listed = len(DRC_ENTRY.findall(read_text(drc_report)))
    if listed != drc:
        raise FlowError(f"{drc_report}: lists {listed} violations, the routing log counts {drc}")
    return drc + antenna_nets


def corner_slacks(sta_log: Path) -> tuple[str, dict[str, float]]:
    """Corner name and worst setup and hold slack from one timing log."""
    corner = None
    slacks: dict[str, float] = {}
    for number, line in enumerate(read_text(sta_log).splitlines(), 1):
        where = f"{sta_log}:{number}"
        if ERROR.match(line):
            raise FlowError(f"{where}: {line.strip()}")
        match = CORNER.match(line)
        if match:
            if corner is not None:
                raise FlowError(f"{where}: a second corner line")
            corner = match.group(1)
            continue
        match = SLACK.match(line)
        if match:
            kind, field = match.groups()
            if kind in slacks:
                raise FlowError(f"{where}: {kind} slack printed twice")
            try:
                value = float(field)
            except ValueError:
                raise FlowError(f"{where}: {kind} slack {field!r} is not a number") from None
            if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
                raise FlowError(f"{where}: {kind} slack {field!r} means no path was timed")
            slacks[kind] = value
        elif line.startswith(("setup_slack", "hold_slack")):
            raise FlowError(f"{where}: unparsed slack line {line!r}")
    if corner is None:
        raise FlowError(f"{sta_log}: no corner line")
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowError(f"{sta_log}: no {kind} slack")
    return corner, slacks


def figures(route_log: Path, drc_report: Path, sta_logs: list[Path]) -> list[tuple[str, float]]:
    violations = route_violations(route_log, drc_report)
    per_corner = {}
    for log in sta_logs:
        corner, slacks = corner_slacks(log)
        if corner in per_corner:
            raise FlowError(f"{log}: corner {corner} timed twice")
        per_corner[corner] = slacks
    if len(per_corner) < 2:
        raise FlowError("need the timing logs of at least two corners")

    rows = [("route_violations", violations)]
    for kind in ("setup", "hold"):
        rows.append((f"{kind}_slack_ns", min(s[kind] for s in per_corner.values())))
    for corner, slacks in per_corner.items():
        for kind in ("setup", "hold"):
            rows.append((f"{kind}_slack_{corner}_ns", slacks[kind]))
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="figures.py", description=__doc__)
    parser.add_argument("--route-log", type=Path, required=True)
    parser.add_argument("--drc-report", type=Path, required=True)
    parser.add_argument("sta_logs", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        rows = figures(args.route_log, args.drc_report, args.sta_logs)
    except FlowError as exc:
        print(f"figures.py: error: {exc}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
