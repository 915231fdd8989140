"""Back-off PAE tests"""

from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import assert_fails, figures, run_script

F = 60e9
T = 1 / F
PERIODS = 10
LOAD = 50.0


def amplitude(pout_dbm: float) -> float:
    return math.sqrt(2 * LOAD * 1e-3 * 10 ** (pout_dbm / 10))


def write_run(folder, stem, pout_dbm, pdc_mw, pin_dbm, vce_peak, target=None, drift_db=0.0, truncate=False):
    """A transient record of a clean tone with constant supply power and one swinging VCE."""
    points = 64 * (2 * PERIODS + 4)
    time = np.linspace(0, (2 * PERIODS + 4) * T, points + 1)
    if truncate:
        time = time[: points // 2]

    # let the output drift from the first to the second window when asked
    envelope = 10 ** (drift_db / 20 * np.clip((time - 4 * T) / (PERIODS * T), 0, 2) / 2)
    vout = amplitude(pout_dbm) / 10 ** (drift_db / 20) * envelope * np.cos(2 * np.pi * F * time)
    columns = {
        "v(rfout)": vout,
        "p_vcc": np.full_like(time, 0.9 * pdc_mw * 1e-3),
        "p_iref2": np.full_like(time, 0.1 * pdc_mw * 1e-3),
        "vce_out1": 1.0 + (vce_peak - 1.0) * np.cos(2 * np.pi * F * time + 0.4),
        "vce_out_ref3": np.full_like(time, 1.0),
    }
    header = "time " + " ".join(columns)
    rows = [" ".join(f"{value:.12e}" for value in (t, *(column[i] for column in columns.values())))
            for i, t in enumerate(time)]
    (folder / f"{stem}.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    params = f"pin_dbm {pin_dbm}\ntstop {(2 * PERIODS + 4) * T:.12e}\n"
    if target is not None:
        params += f"target_dbm {target}\n"
    (folder / f"{stem}.params").write_text(params)
    return folder / stem


def pae(pout_dbm, pin_dbm, pdc_mw):
    return 100 * (10 ** (pout_dbm / 10) - 10 ** (pin_dbm / 10)) / pdc_mw


def case(folder, pdc01=12.0, pdc10=9.0, pout10=-1.95, target=-2.0):
    """Compression at 4 dBm, and three runs near -2 dBm."""
    stems = [
        write_run(folder, "compression", 4.0, 28.0, -12.0, 1.45),
        write_run(folder, "full", -2.0, 20.0, -20.0, 1.30, target),
        write_run(folder, "bo01", -2.1, pdc01, -19.0, 1.35, target),
        write_run(folder, "bo10", pout10, pdc10, -18.0, 1.50, target),
    ]
    return run_script("backoff", "--periods", PERIODS, *stems)


def test_known_answer(tmp_path):
    result = case(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)

    # each PAE counts the available input power against the DC power
    assert values["target_dbm"] == pytest.approx(-2.0, abs=1e-3)
    assert values["pae_full_pct"] == pytest.approx(pae(-2.0, -20.0, 20.0), rel=1e-3)
    assert values["pae_bo01_pct"] == pytest.approx(pae(-2.1, -19.0, 12.0), rel=1e-3)
    assert values["pae_bo10_pct"] == pytest.approx(pae(-1.95, -18.0, 9.0), rel=1e-3)
    assert values["pae_pct"] == pytest.approx(pae(-1.95, -18.0, 9.0), rel=1e-3)
    assert values["pae_gain_ratio"] == pytest.approx(pae(-1.95, -18.0, 9.0) / pae(-2.0, -20.0, 20.0), rel=1e-3)
    assert values["pdc_bo10_mw"] == pytest.approx(9.0, rel=1e-6)
    assert values["pout_miss_db"] == pytest.approx(0.1, abs=2e-3)

    # the peak VCE is that of the run with the widest swing
    assert values["vce_max_bo10_v"] == pytest.approx(1.50, abs=2e-3)
    assert values["vce_max_v"] == pytest.approx(1.50, abs=2e-3)


@pytest.mark.parametrize("pdc01, pdc10, better", [(12.0, 9.0, "bo10"), (9.0, 12.0, "bo01")])
def test_better_setting_in_both_orders(tmp_path, pdc01, pdc10, better):
    values = figures(case(tmp_path, pdc01, pdc10, pout10=-2.1))
    assert values["pae_pct"] == pytest.approx(values[f"pae_{better}_pct"], rel=1e-9)
    assert values["pae_pct"] > min(values["pae_bo01_pct"], values["pae_bo10_pct"]) * 1.2


def test_output_off_target_fails(tmp_path):
    assert_fails(case(tmp_path, pout10=-1.6), "backoff", "from the")


def test_target_not_six_db_below_compression_fails(tmp_path):
    assert_fails(case(tmp_path, target=-3.0), "backoff", "aimed at")


def test_missing_target_fails(tmp_path):
    stems = [
        write_run(tmp_path, "compression", 4.0, 28.0, -12.0, 1.45),
        write_run(tmp_path, "full", -2.0, 20.0, -20.0, 1.30),
        write_run(tmp_path, "bo01", -2.1, 12.0, -19.0, 1.35, -2.0),
        write_run(tmp_path, "bo10", -2.0, 9.0, -18.0, 1.50, -2.0),
    ]
    assert_fails(run_script("backoff", "--periods", PERIODS, *stems), "backoff", "target_dbm")


def test_missing_run_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "bo01.txt").unlink()
    stems = [tmp_path / name for name in ("compression", "full", "bo01", "bo10")]
    assert_fails(run_script("backoff", "--periods", PERIODS, *stems), "backoff")


def test_truncated_run_fails(tmp_path):
    stems = [
        write_run(tmp_path, "compression", 4.0, 28.0, -12.0, 1.45),
        write_run(tmp_path, "full", -2.0, 20.0, -20.0, 1.30, -2.0),
        write_run(tmp_path, "bo01", -2.1, 12.0, -19.0, 1.35, -2.0, truncate=True),
        write_run(tmp_path, "bo10", -2.0, 9.0, -18.0, 1.50, -2.0),
    ]
    assert_fails(run_script("backoff", "--periods", PERIODS, *stems), "backoff", "truncated")


def test_garbled_run_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "bo10.txt").write_text("time v(rfout)\n0 1\nnot a number\n")
    stems = [tmp_path / name for name in ("compression", "full", "bo01", "bo10")]
    assert_fails(run_script("backoff", "--periods", PERIODS, *stems), "backoff")


def test_unsettled_run_prints_then_fails(tmp_path):
    stems = [
        write_run(tmp_path, "compression", 4.0, 28.0, -12.0, 1.45),
        write_run(tmp_path, "full", -2.0, 20.0, -20.0, 1.30, -2.0, drift_db=0.2),
        write_run(tmp_path, "bo01", -2.1, 12.0, -19.0, 1.35, -2.0),
        write_run(tmp_path, "bo10", -2.0, 9.0, -18.0, 1.50, -2.0),
    ]
    result = run_script("backoff", "--periods", PERIODS, *stems)
    assert result.returncode == 3
    assert "pae_pct" in figures(result)
    assert "not settled" in result.stderr
