"""Flow figure tests"""

from __future__ import annotations

import subprocess
import sys

import pytest

from conftest import ROOT

ROUTE_LOG = """\
detailed_route -output_drc reports/5_route_drc.rpt -droute_end_iter 64 -verbose 1
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 18.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
Total wire length = 1244 um.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found {antenna} pin violations.
"""

DRC_ENTRY = """\
violation type: Short
\tsrcs: net7 net9
\tbbox = ( 40.1, 52.2 ) - ( 40.3, 52.4 ) on Layer Metal2
"""

STA_LOG = """\
corner: {corner}
Startpoint: ready (rising edge-triggered flip-flop clocked by clk)
           -0.18    1.10   library setup time
setup_slack_ns = {setup}
hold_slack_ns = {hold}
"""


def write_case(folder, count=0, antenna=0, listed=None, slacks=(("slow", "0.0713", "0.0882"), ("fast", "0.4086", "0.0394"))):
    """Write a routing log, a DRC report and one timing log a corner."""
    route = folder / "5_2_route.log"
    route.write_text(ROUTE_LOG.format(count=count, antenna=antenna))
    drc = folder / "5_route_drc.rpt"
    drc.write_text(DRC_ENTRY * (count if listed is None else listed))
    logs = []
    for corner, setup, hold in slacks:
        log = folder / f"sta_{corner}.log"
        log.write_text(STA_LOG.format(corner=corner, setup=setup, hold=hold))
        logs.append(log)
    return route, drc, logs


def run(route, drc, logs):
    return subprocess.run(
        [sys.executable, "flow/figures.py", "--route-log", str(route), "--drc-report", str(drc), *map(str, logs)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def parse(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result, reason_part):
    assert result.returncode != 0, result.stdout
    assert result.stdout == ""
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("figures.py: error: "), result.stderr
    assert reason_part in last, last


# known reports

def test_known_figures(tmp_path):
    values = parse(run(*write_case(tmp_path)))
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(0.0713)
    assert values["hold_slack_ns"] == pytest.approx(0.0394)
    assert values["setup_slack_slow_ns"] == pytest.approx(0.0713)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0394)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(tmp_path, order):
    rows = {"slow": ("slow", "-0.120", "0.300"), "fast": ("fast", "0.250", "-0.015")}
    values = parse(run(*write_case(tmp_path, slacks=[rows[name] for name in order])))
    assert values["setup_slack_ns"] == pytest.approx(-0.120)
    assert values["hold_slack_ns"] == pytest.approx(-0.015)


def test_violations_add_antenna(tmp_path):
    values = parse(run(*write_case(tmp_path, count=2, antenna=1)))
    assert values["route_violations"] == 3


# garbled or missing reports

def test_garbled_slack(tmp_path):
    route, drc, logs = write_case(tmp_path)
    logs[1].write_text(logs[1].read_text().replace("hold_slack_ns = 0.0394", "hold_slack_ns = 0.03.94"))
    assert_fails(run(route, drc, logs), "not a number")


def test_untimed_slack(tmp_path):
    route, drc, logs = write_case(tmp_path, slacks=(("slow", "INF", "0.1"), ("fast", "0.2", "0.1")))
    assert_fails(run(route, drc, logs), "no path was timed")


def test_missing_hold(tmp_path):
    route, drc, logs = write_case(tmp_path)
    logs[0].write_text(logs[0].read_text().replace("hold_slack_ns = 0.0882\n", ""))
    assert_fails(run(route, drc, logs), "no hold slack")


def test_timing_error(tmp_path):
    route, drc, logs = write_case(tmp_path)
    logs[0].write_text("Error: sta.tcl, 12 cannot open 'results/6_final.v'.\n" + logs[0].read_text())
    assert_fails(run(route, drc, logs), "cannot open")


def test_one_corner(tmp_path):
    route, drc, logs = write_case(tmp_path)
    assert_fails(run(route, drc, logs[:1]), "two corners")


def test_same_corner_twice(tmp_path):
    route, drc, logs = write_case(tmp_path, slacks=(("slow", "0.1", "0.1"), ("slow", "0.2", "0.1")))
    assert_fails(run(route, drc, logs), "timed twice")


def test_unfinished_routing(tmp_path):
    route, drc, logs = write_case(tmp_path)
    route.write_text(route.read_text().replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    assert_fails(run(route, drc, logs), "did not complete")


def test_report_disagrees(tmp_path):
    assert_fails(run(*write_case(tmp_path, count=2, listed=0)), "lists 0 violations")


def test_missing_report(tmp_path):
    route, drc, logs = write_case(tmp_path)
    drc.unlink()
    assert_fails(run(route, drc, logs), "no such file")
