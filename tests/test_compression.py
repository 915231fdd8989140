"""Compression point tests"""

from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import CASES, assert_cases_current, assert_fails, figures, make_cases, run_script
from measure.compression import one_db_point
from measure.waveform import MeasureError, harmonic

F = 60e9
T = 1 / F
R = 50.0


def dbm(amplitude):
    """Power in dBm of a sine of this peak amplitude across R."""
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * R) / 1e-3)


def test_hand_sweep():
    # With 20 dB of gain the compression is 0, 0, 0.5 and 2 dB, which puts
    # 1 dB a third of the way from 0 to 5 dBm.
    pin = [-10.0, -5.0, 0.0, 5.0]
    pout = [10.0, 15.0, 19.5, 23.0]
    ip, op = one_db_point(pin, pout)
    assert ip == pytest.approx(5 / 3, abs=1e-12)
    assert op == pytest.approx(19.5 + 3.5 / 3, abs=1e-12)
    assert op == pytest.approx(ip + 20 - 1, abs=1e-12)


def test_exact_point_and_gain_expansion():
    # The gain expands first and then a sweep point sits exactly at 1 dB.
    # After the first point the compression is -0.2, 0.5, 1.0 and 1.0 dB,
    # which puts 1 dB at 3 dBm.
    ip, op = one_db_point([0, 1, 2, 3, 4], [10, 11.2, 11.5, 12, 13])
    assert (ip, op) == (pytest.approx(3.0), pytest.approx(12.0))


@pytest.mark.parametrize(
    "pin, pout, reason",
    [
        ([0, 1], [10, 9], "at least 3"),
        ([0, 1, 1], [10, 11, 10], "not strictly increasing"),
        ([0, 2, 1], [10, 12, 10], "not strictly increasing"),
        ([0, 1, 2, 3], [10, 11, 12, 12.5], "never reaches 1 dB"),
        ([0, 1, float("nan")], [10, 11, 5], "NaN"),
    ],
)
def test_rejects_bad_sweeps(pin, pout, reason):
    with pytest.raises(MeasureError, match=reason):
        one_db_point(pin, pout)


# synthetic tanh amplifier

LIMIT = 1.0  # output limit A in V
GAIN = 10.0  # small-signal voltage gain g, 20 dB


def tanh_fundamental(drive):
    """Fundamental amplitude of A tanh(g a sin(x) / A) by fine quadrature over x."""
    x = np.linspace(0, 2 * np.pi, 1 << 14, endpoint=False)
    return 2 * np.mean(LIMIT * np.tanh(GAIN * drive * np.sin(x) / LIMIT) * np.sin(x))


def expected_one_db(reference_drive):
    """Input and output power where the gain is 1 dB below that at reference_drive, by bisection."""
    gain0 = tanh_fundamental(reference_drive) / reference_drive

    def excess(drive):
        return 20 * math.log10(gain0 * drive / tanh_fundamental(drive)) - 1.0

    low, high = reference_drive, 1.0
    assert excess(low) < 0 < excess(high)
    for _ in range(100):
        middle = math.sqrt(low * high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    drive = math.sqrt(low * high)
    return float(dbm(drive)), float(dbm(tanh_fundamental(drive)))


def test_tanh_amplifier_one_db_point():
    rng = np.random.default_rng(17)
    pin_dbm = np.arange(-40.0, -4.99, 0.25)
    drives = np.sqrt(2 * R * 1e-3 * 10 ** (pin_dbm / 10))
    pout_dbm = []
    for drive in drives:
        # use simulator-like steps from T/70 to T/25
        steps = rng.uniform(T / 70, T / 25, size=1000)
        t = np.concatenate(([0.0], np.cumsum(steps)))
        t = t[t <= 12 * T]
        y = LIMIT * np.tanh(GAIN * drive * np.sin(2 * np.pi * F * t) / LIMIT)
        pout_dbm.append(dbm(abs(harmonic(t, y, F, 2 * T, t[-1]))))

    # compare with the bisection
    ip, op = one_db_point(pin_dbm, np.array(pout_dbm))
    ip_expected, op_expected = expected_one_db(drives[0])
    print(f"tanh 1 dB point: measured {ip:.4f}/{op:.4f} dBm, expected {ip_expected:.4f}/{op_expected:.4f} dBm")
    assert ip == pytest.approx(ip_expected, abs=0.05)
    assert op == pytest.approx(op_expected, abs=0.05)

    # Check the reference itself. The cubic term alone puts 1 dB at
    # g a / A = 0.66, and the full tanh series gives about 0.71.
    assert 0.70 < GAIN * 10 ** (ip_expected / 20) * math.sqrt(2 * R * 1e-3) / LIMIT < 0.73


# command line


def test_committed_sweep_is_current():
    assert_cases_current(["sweep.txt"])


def test_command_line_on_sweep_file():
    result = run_script("compression", CASES / "sweep.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert set(values) == {"ip1db_dbm", "op1db_dbm"}
    # The soft limiter compresses by 10 log10(1 + 10^((pin - knee) / 10)),
    # referred here to the lowest drive of -30 dBm.
    c0 = float(make_cases.sweep_compression(-30.0))
    ip = make_cases.SWEEP_KNEE_DBM + 10 * math.log10(10 ** ((1 + c0) / 10) - 1)
    op = ip + make_cases.SWEEP_GAIN_DB - c0 - 1
    assert values["ip1db_dbm"] == pytest.approx(ip, abs=0.01)
    assert values["op1db_dbm"] == pytest.approx(op, abs=0.01)


@pytest.mark.parametrize(
    "text, reason",
    [
        ("-10 10\n-5 15\n0 1x9.5\n5 23\n", "not a number"),
        ("-10 10\n-5 15 3\n0 19.5\n5 23\n", "expected 2 fields"),
        ("-10 10\n-5\n0 19.5\n5 23\n", "expected 2 fields"),
        ("-10 10\n-5 nan\n0 19.5\n5 23\n", "not finite"),
        ("-10 10\n-5 15\n0 19.5\n", "never reaches 1 dB"),
        ("-10 10\n-10 15\n0 19.5\n5 23\n", "not strictly increasing"),
        ("# only comments\n", "at least 3"),
    ],
)
def test_command_line_rejects_bad_files(tmp_path, text, reason):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    assert_fails(run_script("compression", path), "compression", reason)


def test_command_line_accepts_comments(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("# pin pout\n-10 10  # small signal\n\n-5 15\n0 19.5\n5 23\n")
    result = run_script("compression", path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"ip1db_dbm": pytest.approx(5 / 3, abs=1e-5),
                               "op1db_dbm": pytest.approx(19.5 + 3.5 / 3, abs=1e-5)}


def test_command_line_missing_file(tmp_path):
    assert_fails(run_script("compression", tmp_path / "absent.txt"), "compression", "no such file")
