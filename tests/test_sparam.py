"""S-parameter tests against hand-worked networks"""

from __future__ import annotations

import numpy as np
import pytest
import skrf

from conftest import CASES, assert_cases_current, assert_fails, figures, make_cases, run_script

Z0 = 50.0
ORDERS = ("fwd", "rev")


def hand_s(name: str, order: str, frequency):
    """S11, S12, S21 and S22 worked by hand.

    A pad uses the ABCD matrix of its series branch followed by its shunt
    branch, or the reverse order for rev. The amp uses its y-parameters.
    """
    if name in make_cases.AMPS:
        return hand_s_amp(order, frequency, name)
    z, y = make_cases.branches(make_cases.PADS[name], frequency)
    one = np.ones_like(z)
    if order == "fwd":  # [1 z; 0 1] @ [1 0; y 1]
        a, b, c, d = 1 + z * y, z, y, one
    else:  # [1 0; y 1] @ [1 z; 0 1]
        a, b, c, d = one, z, y, 1 + z * y
    den = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / den
    s12 = 2 * (a * d - b * c) / den
    s21 = 2 / den
    s22 = (-a + b / Z0 - c * Z0 + d) / den
    return s11, s12, s21, s22


def hand_s_amp(order: str, frequency, name: str = "amp"):
    y11, y12, y21, y22 = make_cases.amp_admittance(frequency, name)
    if order == "rev":
        y11, y12, y21, y22 = y22, y21, y12, y11
    a, b = Z0 * y11, Z0 * y22
    den = (1 + a) * (1 + b) - Z0 ** 2 * y12 * y21
    s11 = ((1 - a) * (1 + b) + Z0 ** 2 * y12 * y21) / den
    s12 = -2 * Z0 * y12 / den
    s21 = -2 * Z0 * y21 / den
    s22 = ((1 + a) * (1 - b) + Z0 ** 2 * y12 * y21) / den
    return s11, s12, s21, s22


def hand_figures(pad: str, order: str):
    """The printed figures from the hand formulas on a 1 MHz grid."""
    wide = np.arange(1e9, 150e9 + 1, 1e6)
    grid = make_cases.GRIDS[pad]
    grid_s21 = np.abs(hand_s(pad, order, grid)[2])
    band = np.arange(57e9, 64e9 + 1, 1e6)
    s11, s12, s21, s22 = hand_s(pad, order, wide)
    delta = np.abs(s11 * s22 - s12 * s21)
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * np.abs(s12 * s21))
    band_s11 = np.abs(hand_s(pad, order, band)[0])
    centre = hand_s(pad, order, np.array([60e9]))
    return {
        "s21_60g_db": 20 * np.log10(abs(centre[2][0])),
        "s11_band_db": 20 * np.log10(band_s11.max()),
        "k_min": k.min(),
        "delta_max": delta.max(),
        "s22_60g_db": 20 * np.log10(abs(centre[3][0])),
        "s21_peak_db": 20 * np.log10(grid_s21.max()),
        "s21_peak_ghz": grid[np.argmax(grid_s21)] / 1e9,
        # locations of the worst values
        "s11_worst_hz": band[np.argmax(band_s11)],
        "k_worst_hz": wide[np.argmin(k)],
        "delta_worst_hz": wide[np.argmax(delta)],
    }


def run_pad(pad: str, order: str, *extra):
    return run_script(
        "sparam", CASES / f"{pad}_{order}_p1.txt", CASES / f"{pad}_{order}_p2.txt", *extra
    )


def test_committed_cases_are_current():
    assert_cases_current([f"{name}_{order}_p{port}.txt" for name in make_cases.GRIDS for order in ORDERS for port in (1, 2)])


def test_cases_put_the_worst_at_both_ends():
    # check that pad_a and pad_b put their worst values at opposite ends
    for order in ORDERS:
        a = hand_figures("pad_a", order)
        b = hand_figures("pad_b", order)
        assert a["s11_worst_hz"] == 64e9 and b["s11_worst_hz"] == 57e9
        assert a["k_worst_hz"] == 1e9 and b["k_worst_hz"] == 150e9
        assert a["delta_worst_hz"] == 1e9 and b["delta_worst_hz"] == 150e9

    # The two orders differ enough at each port that a port swap shows.
    for pad in make_cases.PADS:
        assert abs(hand_figures(pad, "fwd")["s11_band_db"] - hand_figures(pad, "rev")["s11_band_db"]) > 5
        assert abs(hand_figures(pad, "fwd")["s22_60g_db"] - hand_figures(pad, "rev")["s22_60g_db"]) > 5


def test_amp_is_not_reciprocal():
    s11, s12, s21, s22 = hand_s("amp", "fwd", np.array([60e9]))
    assert 20 * np.log10(abs(s21[0] / s12[0])) > 20


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("pad", sorted(make_cases.GRIDS))
def test_pad_figures(pad, order):
    result = run_pad(pad, order)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["s21_60g_db", "s11_band_db", "k_min", "delta_max", "s22_60g_db", "s21_peak_db", "s21_peak_ghz"]
    hand = hand_figures(pad, order)
    assert values["s21_60g_db"] == pytest.approx(hand["s21_60g_db"], abs=0.01)
    assert values["s22_60g_db"] == pytest.approx(hand["s22_60g_db"], abs=0.01)
    assert values["s11_band_db"] == pytest.approx(hand["s11_band_db"], abs=0.01)
    assert values["k_min"] == pytest.approx(hand["k_min"], rel=1e-4)
    assert values["delta_max"] == pytest.approx(hand["delta_max"], rel=1e-4)
    assert values["s21_peak_db"] == pytest.approx(hand["s21_peak_db"], abs=0.01)
    assert values["s21_peak_ghz"] == pytest.approx(hand["s21_peak_ghz"], abs=1e-6)


def test_tuned_amp_peaks_inside_the_sweep():
    # check the case itself: an interior peak, and the reverse order far below it
    fwd = hand_figures("tuned", "fwd")
    rev = hand_figures("tuned", "rev")
    assert 45 < fwd["s21_peak_ghz"] < 52
    assert fwd["s21_peak_db"] - fwd["s21_60g_db"] > 0.5
    assert fwd["s21_peak_db"] - rev["s21_peak_db"] > 20


@pytest.mark.parametrize("order", ORDERS)
def test_tuned_amp_peak(order):
    result = run_pad("tuned", order)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    hand = hand_figures("tuned", order)
    assert values["s21_peak_db"] == pytest.approx(hand["s21_peak_db"], abs=0.01)
    assert values["s21_peak_ghz"] == pytest.approx(hand["s21_peak_ghz"], abs=1e-6)
    assert values["s21_60g_db"] == pytest.approx(hand["s21_60g_db"], abs=0.01)


@pytest.mark.parametrize("name", ["pad_b", "amp"])
def test_touchstone_output(tmp_path, name):
    out = tmp_path / "net.s2p"
    result = run_pad(name, "rev", "--touchstone", out)
    assert result.returncode == 0, result.stderr
    network = skrf.Network(str(out))
    grid = make_cases.GRIDS[name]
    np.testing.assert_allclose(network.f, grid, rtol=1e-9)
    s11, s12, s21, s22 = hand_s(name, "rev", grid)
    for (i, j), expected in {(0, 0): s11, (0, 1): s12, (1, 0): s21, (1, 1): s22}.items():
        np.testing.assert_allclose(network.s[:, i, j], expected, atol=1e-7)
    assert np.all(network.z0 == 50)


# inputs that cannot be measured


def write_run(path, frequency, v1, v2, header=" frequency v1 v1 v2 v2"):
    rows = [" ".join(f"{x: .8e}" for x in (f, a.real, a.imag, b.real, b.imag)) for f, a, b in zip(frequency, v1, v2)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def pad_runs(tmp_path, frequency, second_frequency=None):
    """Write the pad_a fwd runs on the given grids and return their paths."""
    first, second = tmp_path / "p1.txt", tmp_path / "p2.txt"
    write_run(first, frequency, *make_cases.port_voltages("pad_a", frequency, False, 1))
    other = frequency if second_frequency is None else second_frequency
    write_run(second, other, *make_cases.port_voltages("pad_a", other, False, 2))
    return first, second


@pytest.mark.parametrize(
    "frequency, reason",
    [
        (np.linspace(1.5e9, 150e9, 300), "does not span"),
        (np.linspace(1e9, 140e9, 300), "does not span"),
        (np.append(np.arange(1e9, 150e9, 4e9), 150e9), "at least 3"),  # only 57 and 61 GHz in band
    ],
)
def test_grid_must_cover_ranges(tmp_path, frequency, reason):
    assert_fails(run_script("sparam", *pad_runs(tmp_path, frequency)), "sparam", reason)


def test_grids_must_match(tmp_path):
    # change the number of points
    first, second = pad_runs(tmp_path, np.linspace(1e9, 150e9, 299), np.linspace(1e9, 150e9, 298))
    assert_fails(run_script("sparam", first, second), "sparam", "different frequency grids")

    # change only the last frequency
    first, second = pad_runs(tmp_path, np.linspace(1e9, 150e9, 299), np.linspace(1e9, 151e9, 299))
    assert_fails(run_script("sparam", first, second), "sparam", "different frequency grids")


def test_frequency_must_increase(tmp_path):
    frequency = np.linspace(1e9, 150e9, 299)
    frequency[[10, 11]] = frequency[[11, 10]]
    assert_fails(run_script("sparam", *pad_runs(tmp_path, frequency)), "sparam", "not strictly increasing")


def test_port_voltages_must_be_complex(tmp_path):
    frequency = np.linspace(1e9, 150e9, 299)
    first, second = pad_runs(tmp_path, frequency)
    rows = [" frequency v1 v2"] + [f" {f: .8e} 0.5 0.25" for f in frequency]
    first.write_text("\n".join(rows) + "\n")
    assert_fails(run_script("sparam", first, second), "sparam", "complex pair")


def test_scale_must_be_frequency(tmp_path):
    frequency = np.linspace(1e9, 150e9, 299)
    first, second = pad_runs(tmp_path, frequency)
    first.write_text(first.read_text().replace("frequency", "time", 1))
    assert_fails(run_script("sparam", first, second), "sparam", "'frequency' expected")


def garble(source, target, edit):
    lines = source.read_text().splitlines()
    lines = edit(lines)
    target.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "edit, reason",
    [
        (lambda ls: ls[:100] + [ls[100].replace("e+10", "e+1O", 1)] + ls[101:], "not a number"),
        (lambda ls: ls[:100] + [ls[100].rsplit(" ", 1)[0]] + ls[101:], "ragged"),
        (lambda ls: ls[:100] + [ls[100].replace(ls[100].split()[2], "NaN")] + ls[101:], "not finite"),
        (lambda ls: ls[:-1] + [ls[-1][:30]], "ragged"),  # file cut inside its last row
        (lambda ls: ls[:150], "different frequency grids"),  # file cut at a row boundary
    ],
)
@pytest.mark.parametrize("which", [1, 2])
def test_garbled_files_fail(tmp_path, edit, reason, which):
    files = [CASES / "pad_a_fwd_p1.txt", CASES / "pad_a_fwd_p2.txt"]
    bad = tmp_path / "bad.txt"
    garble(files[which - 1], bad, edit)
    files[which - 1] = bad
    assert_fails(run_script("sparam", *files), "sparam", reason)


def test_missing_file_fails(tmp_path):
    assert_fails(run_script("sparam", CASES / "pad_a_fwd_p1.txt", tmp_path / "absent.txt"), "sparam", "no such file")
    assert_fails(run_script("sparam", tmp_path / "absent.txt", CASES / "pad_a_fwd_p2.txt"), "sparam", "no such file")
