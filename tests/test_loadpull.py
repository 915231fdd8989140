"""Load-pull tests"""

from __future__ import annotations

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, assert_fails
from measure.loadpull import (
    FREQUENCY,
    STEP_S,
    STOP_S,
    Coil,
    count_units,
    hand_load,
    measure_level,
    optimum_load,
    parse_coil,
    read_coils,
    spice_value,
    tuning_element,
)
from measure.waveform import MeasureError

LOADS = np.geomspace(14.0, 60.0, 8)
LOG_STEP = math.log(60.0 / 14.0) / 7

NETLIST = """\
* output stage coils
.subckt comla rfin rfout iref1 iref2 vcc vddl gnd
xout in2 c2 e2 rfout iref2 vcc vddl gnd comla_out
xle2 e2 gnd comla_coil l=15p rdc=0.0225
xlc2 vcc c2 comla_coil l=117p rdc=0.175
.ends comla
"""


def rolled_off(resistance, peak_ohm, peak_dbm=8.0):
    """Smooth output power against load, highest at peak_ohm."""
    return peak_dbm - 10 * np.log10(np.cosh(np.log(np.asarray(resistance) / peak_ohm)))


# optimum search

@pytest.mark.parametrize("peak_ohm", [19.0, 27.3, 33.0, 44.4])
def test_peak_off_grid(peak_ohm):
    ropt, best = optimum_load(LOADS, rolled_off(LOADS, peak_ohm))
    assert ropt == pytest.approx(peak_ohm, rel=0.01)
    assert abs(math.log(LOADS[best] / peak_ohm)) <= LOG_STEP / 2


def test_peak_in_descending_order():
    powers = rolled_off(LOADS, 31.0)
    ropt, best = optimum_load(LOADS[::-1], powers[::-1])
    assert ropt == pytest.approx(31.0, rel=0.01)
    assert LOADS[::-1][best] == LOADS[4]


@pytest.mark.parametrize("peak_ohm", [10.0, 14.0, 60.0, 90.0])
def test_peak_at_end_fails(peak_ohm):
    with pytest.raises(MeasureError, match="end of the sweep"):
        optimum_load(LOADS, rolled_off(LOADS, peak_ohm))


def test_unequal_neighbours_both_orders():
    # Neighbours 3 dB and 1 dB below the best point put the vertex a quarter
    # step in log R towards the higher neighbour.
    powers = [0.0, 2.0, 5.0, 8.0, 7.0, 3.0, 1.0, 0.0]
    ropt, best = optimum_load(LOADS, powers)
    assert best == 3
    assert ropt == pytest.approx(LOADS[3] * math.exp(LOG_STEP / 4), rel=1e-9)

    ropt, best = optimum_load(LOADS, powers[::-1])
    assert best == 4
    assert ropt == pytest.approx(LOADS[4] * math.exp(-LOG_STEP / 4), rel=1e-9)


def test_equal_neighbours_keep_the_grid_point():
    ropt, best = optimum_load(LOADS, [0.0, 2.0, 5.0, 8.0, 5.0, 3.0, 1.0, 0.0])
    assert (ropt, best) == (pytest.approx(LOADS[3], rel=1e-9), 3)


@pytest.mark.parametrize(
    "resistances, powers, reason",
    [
        ([14, 20], [1, 2], "at least 3"),
        ([14, 20, 30], [1, 2], "equal length"),
        ([14, 20, 20, 30], [1, 2, 3, 1], "given twice"),
        ([14, 0, 30], [1, 2, 1], "positive"),
        ([14, 20, 30], [1, float("nan"), 1], "NaN"),
    ],
)
def test_rejects_bad_sweeps(resistances, powers, reason):
    with pytest.raises(MeasureError, match=reason):
        optimum_load(resistances, powers)


# hand value

def test_hand_value():
    # The coils drop 13.7 mA x 0.1975 ohm = 2.70575 mV, so
    # V1 = 1.0 - 0.00270575 - 0.473 = 0.52429425 V and
    # R = 2 V1 / (2 x 13.7 mA) = 38.2696533 ohm.
    resistance, swing = hand_load(1.0, 0.473, 13.7e-3, 2 * 13.7e-3, 0.175, 0.0225)
    assert swing == pytest.approx(0.52429425, rel=1e-9)
    assert resistance == pytest.approx(38.2696533, rel=1e-8)


def test_hand_value_with_measured_swing():
    # The same V1 over a swing of 37.8 mA gives 2 x 0.52429425 / 0.0378 = 27.7404365 ohm.
    resistance, swing = hand_load(1.0, 0.473, 13.7e-3, 37.8e-3, 0.175, 0.0225)
    assert swing == pytest.approx(0.52429425, rel=1e-9)
    assert resistance == pytest.approx(27.7404365, rel=1e-8)


def test_units_on_the_collector():
    text = """\
.subckt comla_out in col emit out iref vcc vddl gnd
XQ3 col b3 emit gnd npn13G2 Nx=1
XQ2 col b2 emit gnd npn13G2 Nx=1
XQ1 col b1 emit gnd npn13G2 Nx=1
XQR cref bref emit gnd npn13G2 Nx=1
.ends
.subckt comla_drv in col emit iref vcc vddl gnd
XQ1 col base emit gnd npn13G2 Nx=1
.ends
"""
    assert count_units(text) == 3
    assert count_units(text, "comla_drv") == 1
    with pytest.raises(MeasureError, match="no subcircuit"):
        count_units(text, "comla_top")


def test_hand_value_without_swing_fails():
    with pytest.raises(MeasureError, match="no collector swing"):
        hand_load(1.0, 0.999, 13.7e-3, 27.4e-3, 0.175, 0.0225)
    with pytest.raises(MeasureError, match="not positive"):
        hand_load(1.0, 0.473, 0.0, 27.4e-3, 0.175, 0.0225)
    with pytest.raises(MeasureError, match="not positive"):
        hand_load(1.0, 0.473, 13.7e-3, 0.0, 0.175, 0.0225)


# coil values

@pytest.mark.parametrize(
    "text, value",
    [("117p", 117e-12), ("0.175", 0.175), ("15pH", 15e-12), ("2meg", 2e6), ("1.5K", 1.5e3), ("-3e-2m", -3e-5)],
)
def test_spice_value(text, value):
    assert spice_value(text, "test") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p15", "1.2.3", "nan"])
def test_spice_value_rejects(text):
    with pytest.raises(MeasureError, match="not a SPICE number"):
        spice_value(text, "test")


def test_coils_from_netlist():
    assert parse_coil(NETLIST, "xlc2", "test") == Coil(117e-12, 0.175)
    assert parse_coil(NETLIST, "xle2", "test") == Coil(15e-12, 0.0225)


def test_coil_continuation_and_spacing():
    text = "* split line\nXLC2 vcc c2 comla_coil\n+ l = 0.12n  rdc=0.2 ; trimmed\n"
    assert parse_coil(text, "xlc2", "test") == Coil(pytest.approx(120e-12), 0.2)


@pytest.mark.parametrize(
    "text, reason",
    [
        (NETLIST.replace("xlc2 vcc c2 comla_coil l=117p rdc=0.175\n", ""), "no xlc2 line"),
        (NETLIST.replace("* output stage coils", "xlc2 vcc c3 comla_coil l=1p rdc=0"), "placed 2 times"),
        (NETLIST.replace("l=117p rdc=0.175", "l=117p"), "no rdc"),
        (NETLIST.replace("vcc c2 comla_coil", "vcc c2 other_coil"), "comla_coil expected"),
        (NETLIST.replace("l=117p", "l=-117p"), "l=-117p"),
    ],
)
def test_bad_coil_lines_fail(text, reason):
    with pytest.raises(MeasureError, match=reason):
        parse_coil(text, "xlc2", "test")


def test_design_netlist_parses():
    collector, emitter = read_coils(ROOT / "netlist" / "comla.spice")
    for coil in (collector, emitter):
        assert 1e-12 <= coil.inductance <= 1e-9
        assert 0 <= coil.resistance < 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_coils(tmp_path / "comla.spice")


# collector tuning

def test_tuning_element():
    kind, value = tuning_element(10e-3, 60e9)
    assert kind == "inductor"
    assert value == pytest.approx(1 / (2 * math.pi * 60e9 * 10e-3), rel=1e-12)
    kind, value = tuning_element(-9.777e-3, 60e9)
    assert kind == "capacitor"
    assert value == pytest.approx(25.934e-15, rel=1e-4)
    with pytest.raises(MeasureError):
        tuning_element(0.0, 60e9)


# one drive level

def write_level(path, stop=STOP_S):
    """Transient table of a 0.3 V sine on 0.7 V VCE and a 0.2 V sine on the load."""
    time_s = np.arange(0.0, stop + STEP_S / 2, STEP_S)
    phase = 2 * np.pi * FREQUENCY * time_s
    rows = np.column_stack([
        time_s,
        0.2 * np.cos(phase + 0.3),
        0.7 - 0.3 * np.cos(phase),
        13.7e-3 + 5e-3 * np.cos(phase),
    ])
    with open(path, "w") as table:
        table.write("time v(load) vce icol\n")
        for row in rows:
            table.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_level_figures(tmp_path):
    write_level(tmp_path / "level.txt")
    power, knee, idle = measure_level(tmp_path / "level.txt", 25.0)
    assert power == pytest.approx(10 * math.log10(0.2**2 / 50 / 1e-3), abs=1e-3)
    assert knee == pytest.approx(0.4, abs=1e-4)
    assert idle == pytest.approx(13.7e-3, rel=1e-4)


def test_truncated_level_fails(tmp_path):
    write_level(tmp_path / "level.txt", stop=1.5e-9)
    with pytest.raises(MeasureError, match="truncated"):
        measure_level(tmp_path / "level.txt", 25.0)


# command line

def test_fails_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, "measure/loadpull.py"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert_fails(result, "loadpull", "not set")
