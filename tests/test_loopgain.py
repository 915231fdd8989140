"""Bias loop-gain tests"""

from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import ROOT, run_script
from measure.loopgain import BREAK_NODE, break_loop, phase_margin, read_loop, worst_margin
from measure.waveform import MeasureError

FREQUENCY = np.geomspace(1e3, 1e11, 401)

NETLIST = """\
.subckt comla_drv in col emit iref vcc vddl gnd
XMH vddl iref bias gnd sg13_lv_nmos w=5e-6 l=0.13e-6 ng=1 m=1
XCI1 iref zero1 cap_cmim w=60e-6 l=60e-6 m=1
.ends
.subckt comla_out in1 col out iref vcc vddl gnd
XMH vddl iref bias gnd sg13_lv_nmos w=5e-6 l=0.13e-6 ng=1 m=1
.ends
"""


def two_pole(crossing_hz, pole_hz, sign=1.0):
    """K / (s (1 + s/p)) scaled to cross 1 at crossing_hz; its margin is 90 - atan(fc/p)."""
    s = 2j * math.pi * FREQUENCY
    wc, wp = 2 * math.pi * crossing_hz, 2 * math.pi * pole_hz
    gain = wc * math.sqrt(1 + (wc / wp) ** 2)
    return sign * gain / (s * (1 + s / wp))


# margin

@pytest.mark.parametrize("pole_hz, margin", [(300e6, 16.70), (1e9, 45.0), (1.7e9, 59.53), (4e9, 75.96)])
def test_known_margin(pole_hz, margin):
    crossing, found = phase_margin(FREQUENCY, two_pole(1e9, pole_hz))
    assert crossing == pytest.approx(1e9, rel=0.005)
    assert found == pytest.approx(margin, abs=0.2)


def test_crossing_scales():
    low, _ = phase_margin(FREQUENCY, two_pole(200e6, 2e9))
    high, _ = phase_margin(FREQUENCY, two_pole(400e6, 2e9))
    assert high / low == pytest.approx(2.0, rel=0.01)


def test_swapped_sign():
    _, right = phase_margin(FREQUENCY, two_pole(1e9, 1.7e9))
    _, swapped = phase_margin(FREQUENCY, two_pole(1e9, 1.7e9, sign=-1.0))
    assert right == pytest.approx(59.53, abs=0.2)
    assert swapped == pytest.approx(right - 180.0, abs=0.2)


def test_negative_at_low_frequency():
    # A thermal right-half-plane pole of the opened loop puts T near -100 at
    # low frequency, and the margin is still read at the unity crossing.
    s = 2j * math.pi * FREQUENCY
    wp = 2 * math.pi * 1e6
    loop = -100 / (1 - s / wp) / (1 + s / (2 * math.pi * 1e10))
    crossing, margin = phase_margin(FREQUENCY, loop)
    assert crossing == pytest.approx(100e6 * math.sqrt(1 - 1e-4), rel=0.01)
    assert margin == pytest.approx(math.degrees(math.atan(100) - math.atan(0.01)), abs=0.2)


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="does not fall below 1"):
        phase_margin(FREQUENCY, two_pole(1e12, 1e13))


def test_low_gain_fails():
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(FREQUENCY, 0.5 / (1 + 2j * math.pi * FREQUENCY / 1e9))


def test_garbled_frequencies_fail():
    loop = two_pole(1e9, 2e9)
    with pytest.raises(MeasureError, match="rising"):
        phase_margin(FREQUENCY[::-1], loop)
    with pytest.raises(MeasureError, match="NaN"):
        phase_margin(FREQUENCY, np.where(FREQUENCY > 1e8, np.nan, loop))
    with pytest.raises(MeasureError, match="equal length"):
        phase_margin(FREQUENCY[:-1], loop)


@pytest.mark.parametrize("margins", [{"drv": 58.0, "out": 71.0}, {"drv": 71.0, "out": 58.0}])
def test_worst_margin_either_order(margins):
    stage, margin = worst_margin(margins)
    assert margin == 58.0
    assert margins[stage] == 58.0


def test_worst_margin_needs_stages():
    with pytest.raises(MeasureError):
        worst_margin({})


# netlist

def test_break_one_cell():
    opened, gate = break_loop(NETLIST, "comla_drv")
    assert gate == "iref"
    lines = opened.splitlines()
    follower = lines.index(f"XMH vddl {BREAK_NODE} bias gnd sg13_lv_nmos w=5e-6 l=0.13e-6 ng=1 m=1")
    assert lines[follower + 1] == f"vloop {BREAK_NODE} iref dc 0 ac 1"
    assert lines[follower - 1].startswith(".subckt comla_drv")

    # leave the other cell closed
    assert opened.count(BREAK_NODE) == 2
    assert "XMH vddl iref bias gnd" in opened.split(".subckt comla_out")[1]


def test_break_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        break_loop(NETLIST, "comla_pa")


def test_break_missing_follower_fails():
    with pytest.raises(MeasureError, match="no xmh line and no NMOS"):
        break_loop(NETLIST.replace("XMH vddl iref bias gnd sg13_lv_nmos w=5e-6 l=0.13e-6 ng=1 m=1\nXCI1", "XCI1"), "comla_drv")


def test_break_extracted_fingers():
    extracted = NETLIST.replace(
        "XMH vddl iref bias gnd sg13_lv_nmos w=5e-6 l=0.13e-6 ng=1 m=1\nXCI1",
        "X271 bias iref vddl gnd sg13_lv_nmos w=2e-05 l=0.13u ng=4\n"
        "X20 clamp vddl iref iref sg13_hv_pmos w=2e-06 l=0.45u ng=1\n"
        "X283 vddl iref bias gnd sg13_lv_nmos w=2e-05 l=0.13u ng=4\nXCI1", 1)
    opened, gate = break_loop(extracted, "comla_drv")
    assert gate == "iref"
    lines = opened.splitlines()
    assert f"X271 bias {BREAK_NODE} vddl gnd sg13_lv_nmos w=2e-05 l=0.13u ng=4" in lines
    assert "X20 clamp vddl iref iref sg13_hv_pmos w=2e-06 l=0.45u ng=1" in lines
    second = lines.index(f"X283 vddl {BREAK_NODE} bias gnd sg13_lv_nmos w=2e-05 l=0.13u ng=4")
    assert lines[second + 1] == f"vloop {BREAK_NODE} iref dc 0 ac 1"
    assert opened.count("vloop") == 1


def test_break_extracted_gates_apart_fails():
    split = NETLIST.replace(
        "XMH vddl iref bias gnd sg13_lv_nmos w=5e-6 l=0.13e-6 ng=1 m=1\nXCI1",
        "X1 bias iref vddl gnd sg13_lv_nmos w=2e-05 l=0.13u ng=4\n"
        "X2 vddl other bias gnd sg13_lv_nmos w=2e-05 l=0.13u ng=4\nXCI1", 1)
    with pytest.raises(MeasureError, match="gates on iref, other"):
        break_loop(split, "comla_drv")


def test_break_twice_fails():
    opened, _ = break_loop(NETLIST, "comla_drv")
    with pytest.raises(MeasureError, match="already opened"):
        break_loop(opened, "comla_drv")
    doubled = NETLIST.replace("XCI1", "XMH vddl iref bias gnd sg13_lv_nmos w=5e-6 l=0.13e-6 ng=1 m=1\nXCI1", 1)
    with pytest.raises(MeasureError, match="2 xmh lines"):
        break_loop(doubled, "comla_drv")


# table

def write_loop(path, frequency, loop):
    rows = [" frequency loop loop"]
    rows += [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, loop)]
    path.write_text("\n".join(rows) + "\n")


def test_read_loop_round_trip(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, FREQUENCY, two_pole(1e9, 1.7e9))
    crossing, margin = phase_margin(*read_loop(path))
    assert crossing == pytest.approx(1e9, rel=0.005)
    assert margin == pytest.approx(59.53, abs=0.2)


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, FREQUENCY, two_pole(1e9, 1.7e9))
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:200] + [text[200].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(MeasureError, match="ragged"):
        read_loop(path)


def test_real_loop_column_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency loop\n 1e3 5.0\n 1e4 4.0\n 1e5 3.0\n")
    with pytest.raises(MeasureError, match="complex"):
        read_loop(path)


def test_script_needs_signoff():
    result = run_script("loopgain")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run this through signoff" in result.stderr
    assert (ROOT / "measure" / "loopgain.py").is_file()
