"""Waveform table and harmonic tests"""

from __future__ import annotations

import cmath
import math

import numpy as np
import pytest

from conftest import assert_fails, figures, run_script
from measure.waveform import MeasureError, harmonic, period_max, period_mean, read_table

F = 60e9
T = 1 / F

AC_EXAMPLE = """\
 frequency       v1              v1              v2              v2
 1.00000000e+09  1.00000000e+00  0.00000000e+00  4.87960068e-01 -7.66485882e-02
 2.00000000e+09  9.00000000e-01  1.00000000e-01  4.00000000e-01 -8.00000000e-02
"""

TRAN_EXAMPLE = """\
 time            v(rfout)        p_vcc
 0.00000000e+00  0.00000000e+00  0.00000000e+00
 1.00000000e-14  6.28318530e-05 -1.25638583e-06
 3.00000000e-14  1.88495559e-04 -3.00000000e-06
"""


def nonuniform_times(periods: float, max_fraction: float, seed: int = 3, min_fraction: float = None):
    """Random time steps from min_fraction (max_fraction / 3 unless given) to max_fraction of a period."""
    rng = np.random.default_rng(seed)
    low = (min_fraction if min_fraction is not None else max_fraction / 3) * T
    steps = rng.uniform(low, max_fraction * T, size=int(periods / (low / T)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < periods * T]
    return np.append(t, periods * T)


# table reading


def test_read_table_complex_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_EXAMPLE)
    table = read_table(path)
    assert list(table) == ["frequency", "v1", "v2"]
    assert not np.iscomplexobj(table["frequency"])
    np.testing.assert_array_equal(table["frequency"], [1e9, 2e9])
    assert table["v1"][1] == pytest.approx(0.9 + 0.1j)
    assert table["v2"][0] == pytest.approx(4.87960068e-01 - 7.66485882e-02j)


def test_read_table_real_columns(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("# a comment line\n" + TRAN_EXAMPLE + "\n")
    table = read_table(path)
    assert list(table) == ["time", "v(rfout)", "p_vcc"]
    assert all(not np.iscomplexobj(values) for values in table.values())
    assert table["time"][1] == 1e-14
    assert table["p_vcc"][1] == -1.25638583e-06
    assert table["v(rfout)"].shape == (3,)


@pytest.mark.parametrize(
    "text, reason",
    [
        (TRAN_EXAMPLE.replace("6.28318530e-05", "6.2831x530e-05"), "not a number"),
        (TRAN_EXAMPLE.replace("6.28318530e-05", "6_28318530"), "not a number"),
        (TRAN_EXAMPLE.replace(" -1.25638583e-06", ""), "ragged"),
        (TRAN_EXAMPLE + " 4.00000000e-14  1.0e-04  2.0e-06  5.0\n", "ragged"),
        (TRAN_EXAMPLE.replace("6.28318530e-05", "nan"), "not finite"),
        (TRAN_EXAMPLE.replace("6.28318530e-05", "-NaN"), "not finite"),
        (TRAN_EXAMPLE.replace("6.28318530e-05", "inf"), "not finite"),
        (TRAN_EXAMPLE.replace("6.28318530e-05", "1e999"), "overflow"),
        (TRAN_EXAMPLE[: TRAN_EXAMPLE.rindex("e-04") + 4], "ragged"),  # cut inside a row
        (TRAN_EXAMPLE[: TRAN_EXAMPLE.rindex("e-06")] + "e", "not a number"),  # cut inside a number
        (TRAN_EXAMPLE.split("\n", 1)[1], "header"),
        (" time v v v\n 0 1 2 3\n", "repeated 3 times"),
        (" time v w v\n 0 1 2 3\n", "twice"),
        (" time v\n", "no data rows"),
        ("", "empty"),
    ],
)
def test_read_table_rejects_garbled(tmp_path, text, reason):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.txt")


def test_read_table_binary_file(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"\x00\xff\xfe binary")
    with pytest.raises(MeasureError):
        read_table(path)


# harmonics and period means

DC, A1, PHI1, A2, PHI2 = 0.7, 1.3, 0.9, 0.4, -2.2


def known_signal(t):
    w = 2 * np.pi * F
    return DC + A1 * np.cos(w * t + PHI1) + A2 * np.cos(2 * w * t + PHI2)


def test_harmonic_amplitude_and_phase():
    t = nonuniform_times(12, 1 / 40)
    v = known_signal(t)
    # The 7.6-period window is not aligned to t = 0 and holds 7 whole periods.
    first = harmonic(t, v, F, 2.37 * T, 9.97 * T)
    second = harmonic(t, v, F, 2.37 * T, 9.97 * T, order=2)
    assert abs(first) == pytest.approx(A1, rel=2e-5)
    assert cmath.phase(first) == pytest.approx(PHI1, abs=2e-5)
    assert abs(second) == pytest.approx(A2, rel=1e-4)
    assert cmath.phase(second) == pytest.approx(PHI2, abs=2e-4)

    # A sine has a phase of -90 degrees as a cosine.
    sine = harmonic(t, 0.5 * np.sin(2 * np.pi * F * t), F, 1 * T, 11 * T)
    assert sine == pytest.approx(-0.5j, abs=1e-5)


def test_harmonic_uses_whole_periods_only():
    # A large offset leaks into the fundamental unless the span is whole periods.
    t = nonuniform_times(10, 1 / 40, seed=5)
    v = 50.0 + A1 * np.cos(2 * np.pi * F * t + PHI1)
    for stop in (5.1 * T, 5.5 * T, 5.93 * T, 6.0 * T):
        value = harmonic(t, v, F, 0.8 * T, stop)
        assert value == pytest.approx(A1 * cmath.exp(1j * PHI1), abs=1e-4), stop


def test_period_mean_of_product():
    t = nonuniform_times(10, 1 / 30, seed=11)
    w = 2 * np.pi * F
    v0, v1, i0, i1, phi = 1.8, 0.9, 0.03, 0.02, 0.6
    product = (v0 + v1 * np.cos(w * t)) * (i0 + i1 * np.cos(w * t + phi))
    expected = v0 * i0 + v1 * i1 * math.cos(phi) / 2
    assert period_mean(t, product, F, 1.3 * T, 9.9 * T) == pytest.approx(expected, rel=1e-5)
    assert period_mean(t, known_signal(t), F, 0.0, 10 * T) == pytest.approx(DC, rel=1e-5)


def test_times_equal_at_printed_precision_are_merged(capsys):
    t = nonuniform_times(10, 1 / 40)
    v = known_signal(t)
    # repeat two time points
    doubled_t = np.insert(t, [100, 200], [t[100], t[200]])
    doubled_v = np.insert(v, [100, 200], [v[100], v[200]])
    value = harmonic(doubled_t, doubled_v, F, 1 * T, 9 * T)
    assert value == pytest.approx(A1 * cmath.exp(1j * PHI1), abs=1e-4)
    assert "share a printed time" in capsys.readouterr().err


def test_period_max_finds_peak_between_samples():
    t = nonuniform_times(10, 1 / 21, seed=2, min_fraction=1 / 22)
    v = 1.5 + 1.2 * np.cos(2 * np.pi * F * t + 0.3)
    assert period_max(t, v, F, 2 * T, 8 * T) == pytest.approx(2.7, abs=2e-4)


@pytest.mark.parametrize(
    "start, stop, reason",
    [
        (5 * T, 10.5 * T, "after the record ends"),  # truncated record
        (-0.5 * T, 3 * T, "before the record starts"),
        (2 * T, 2.9 * T, "less than one period"),
        (3 * T, 3 * T, "empty"),
    ],
)
def test_harmonic_window_outside_record_fails(start, stop, reason):
    t = nonuniform_times(10, 1 / 40)
    v = known_signal(t)
    with pytest.raises(MeasureError, match=reason):
        harmonic(t, v, F, start, stop)
    with pytest.raises(MeasureError, match=reason):
        period_mean(t, v, F, start, stop)


def test_harmonic_truncated_record_fails():
    t = nonuniform_times(10, 1 / 40)
    v = known_signal(t)
    # cut the record inside the window
    keep = t <= 7.3 * T
    with pytest.raises(MeasureError, match="after the record ends"):
        harmonic(t[keep], v[keep], F, 2 * T, 10 * T)


def test_harmonic_step_limit():
    t = nonuniform_times(10, 1 / 30, min_fraction=1 / 31)
    v = known_signal(t)

    # allow T/30 steps for the fundamental but not for the second harmonic
    harmonic(t, v, F, 0, 10 * T, order=1)
    with pytest.raises(MeasureError, match="time step"):
        harmonic(t, v, F, 0, 10 * T, order=2)

    # reject T/15 steps even for the mean
    coarse = nonuniform_times(10, 1 / 15, min_fraction=1 / 16)
    with pytest.raises(MeasureError, match="time step"):
        period_mean(coarse, known_signal(coarse), F, 0, 10 * T)


def test_harmonic_bad_records():
    t = nonuniform_times(10, 1 / 40)
    v = known_signal(t)
    bad = v.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        harmonic(t, bad, F, 0, 10 * T)
    backwards = t.copy()
    backwards[[40, 41]] = backwards[[41, 40]]
    with pytest.raises(MeasureError, match="time decreases"):
        harmonic(backwards, v, F, 0, 10 * T)
    with pytest.raises(MeasureError, match="equal length"):
        harmonic(t, v[:-1], F, 0, 10 * T)
    with pytest.raises(MeasureError, match="order"):
        harmonic(t, v, F, 0, 10 * T, order=0)
    with pytest.raises(MeasureError, match="frequency"):
        harmonic(t, v, -F, 0, 10 * T)


# command line


def test_waveform_command_line(tmp_path):
    t = nonuniform_times(10, 1 / 40)
    path = tmp_path / "tran.txt"
    lines = [" time            v(out)"] + [f" {a: .8e} {b: .8e}" for a, b in zip(t, known_signal(t))]
    path.write_text("\n".join(lines) + "\n")
    common = ["--frequency", F, "--start", 2 * T, "--stop", 9 * T]

    # measure a good window
    result = run_script("waveform", path, "v(out)", *common)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["amplitude"] == pytest.approx(A1, rel=1e-4)
    assert values["phase_deg"] == pytest.approx(math.degrees(PHI1), abs=1e-2)
    assert values["mean"] == pytest.approx(DC, rel=1e-4)

    # reject a late window, a wrong column and a missing file
    assert_fails(run_script("waveform", path, "v(out)", "--frequency", F, "--start", 2 * T, "--stop", 11 * T),
                 "waveform", "after the record ends")
    assert_fails(run_script("waveform", path, "v(in)", *common), "waveform", "no column")
    assert_fails(run_script("waveform", tmp_path / "absent.txt", "v(out)", *common), "waveform", "no such file")
