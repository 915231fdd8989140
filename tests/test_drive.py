"""Drive transient tests"""

from __future__ import annotations

import math
import shutil

import numpy as np
import pytest

from conftest import CASES, assert_cases_current, assert_fails, figures, make_cases, run_script

F = make_cases.FREQUENCY
T = 1 / F
P = make_cases.PERIODS
LOAD = 50.0
NAMES = ["pout", "pout_early", "settle", "vce_max", "pdc", "pin", "pae", "gain"]
UNITS = ["dbm", "dbm", "db", "v", "mw", "dbm", "pct", "db"]


def expected(settle_eps: float, periods: int = P, record_periods: int = make_cases.RECORD_PERIODS):
    """Figures from the analytic signals, sampled densely and uniformly over exact windows."""
    end = record_periods * T
    per_period = 4000

    def window(first_period_from_end, count):
        start = end - first_period_from_end * T
        return start + np.arange(count * per_period) * (T / per_period)

    def pout_dbm(t):
        v = make_cases.drive_signals(t, settle_eps, record_periods)["v(rfout)"]
        v1 = 2 * np.mean(v * np.exp(-2j * np.pi * F * t))
        return 10 * math.log10(abs(v1) ** 2 / (2 * LOAD) / 1e-3)

    # output power in each window
    w2 = window(periods, periods)
    w1 = window(2 * periods, periods)
    late, early = pout_dbm(w2), pout_dbm(w1)

    # supply power and peak VCE
    signals = make_cases.drive_signals(w2, settle_eps, record_periods)
    pdc_w = np.mean(signals["p_vcc"] + signals["p_vbias"])
    both = np.append(window(2 * periods, 2 * periods), end)
    both_signals = make_cases.drive_signals(both, settle_eps, record_periods)
    vce_max = max(both_signals["vce1"].max(), both_signals["vce2"].max())

    pin_w = 1e-3 * 10 ** (make_cases.PIN_DBM / 10)
    pout_w = 1e-3 * 10 ** (late / 10)
    return {
        "pout": late,
        "pout_early": early,
        "settle": late - early,
        "vce_max": vce_max,
        "pdc": pdc_w * 1e3,
        "pin": make_cases.PIN_DBM,
        "pae": 100 * (pout_w - pin_w) / pdc_w,
        "gain": late - make_cases.PIN_DBM,
    }


TOLERANCE = {
    "pout": 2e-3, "pout_early": 2e-3, "settle": 1e-3, "vce_max": 2e-3, "pdc": 1e-3, "pin": 1e-9, "pae": 0.02,
    "gain": 2e-3,
}


def check(values: dict, want: dict, suffix: str = ""):
    assert list(values) == [f"{name}{suffix}_{unit}" for name, unit in zip(NAMES, UNITS)]
    for name, unit in zip(NAMES, UNITS):
        assert values[f"{name}{suffix}_{unit}"] == pytest.approx(want[name], abs=TOLERANCE[name]), name


def test_committed_cases_are_current():
    assert_cases_current([f"{stem}{ext}" for stem in make_cases.SETTLE_EPS for ext in (".txt", ".params")])


def test_expected_values_are_what_the_case_was_built_for():
    want = expected(make_cases.SETTLE_EPS["drive_ok"])

    # a 2 V peak into 50 ohm is 40 mW
    assert want["pout"] == pytest.approx(10 * math.log10(40), abs=0.005)
    assert want["gain"] == pytest.approx(10 * math.log10(40) - 5, abs=0.005)

    # the supplies draw 110 + 10 mW
    assert want["pdc"] == pytest.approx(120.0, abs=1e-9)
    assert want["pae"] == pytest.approx(100 * (40 - 10 ** 0.5) / 120, abs=0.02)

    # The peak VCE must come from vce2 early in W1. The larger bump before W1
    # and the smaller vce2 peak in W2 must not count.
    assert 2.98 < want["vce_max"] < 3.0
    assert abs(want["settle"]) < 0.05


def test_settled_record():
    result = run_script("drive", "--periods", P, CASES / "drive_ok")
    assert result.returncode == 0, result.stderr
    check(figures(result), expected(make_cases.SETTLE_EPS["drive_ok"]))


def test_unsettled_record_prints_then_fails():
    result = run_script("drive", "--periods", P, CASES / "drive_unsettled")
    assert result.returncode != 0
    want = expected(make_cases.SETTLE_EPS["drive_unsettled"])
    assert want["settle"] < -0.1
    check(figures(result), want)
    assert "not settled" in result.stderr.strip().splitlines()[-1]


def test_suffixes_and_several_stems():
    result = run_script("drive", "--periods", P, CASES / "drive_ok", f"{CASES / 'drive_ok'}:_hi")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    want = expected(make_cases.SETTLE_EPS["drive_ok"])
    check({k: v for k, v in values.items() if "_hi_" not in k}, want)
    check({k: v for k, v in values.items() if "_hi_" in k}, want, "_hi")


def test_gain_against_hand_value(tmp_path):
    print("drive: gain of drive_ok against 40 mW out for 5 dBm in")
    result = run_script("drive", "--periods", P, CASES / "drive_ok")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["gain_db"] == pytest.approx(10 * math.log10(40) - 5, abs=0.01)
    assert values["gain_db"] == pytest.approx(values["pout_dbm"] - values["pin_dbm"], abs=1e-5)

    # raise the available power by 3 dB
    print("drive: gain with pin_dbm raised to 8 dBm")
    stem = copy_case(tmp_path, edit_params=lambda ls: [line.replace("pin_dbm 5", "pin_dbm 8") for line in ls])
    result = run_script("drive", "--periods", P, stem)
    assert result.returncode == 0, result.stderr
    raised = figures(result)
    assert raised["pin_dbm"] == 8
    assert raised["gain_db"] == pytest.approx(values["gain_db"] - 3, abs=1e-5)


def test_default_options_on_long_record(tmp_path):
    # check 60 periods a window at 60 GHz into 50 ohm
    record_periods = 2 * 60 + 3
    stem = tmp_path / "long"
    eps = make_cases.SETTLE_EPS["drive_ok"]
    stem.with_suffix(".txt").write_text(make_cases.drive_text(eps, record_periods))
    stem.with_suffix(".params").write_text(make_cases.params_text(record_periods))
    result = run_script("drive", f"{stem}:_x")
    assert result.returncode == 0, result.stderr
    check(figures(result), expected(eps, 60, record_periods), "_x")

    # halve the output power with a 100 ohm load
    result = run_script("drive", "--load", 100, stem)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["pout_dbm"] == pytest.approx(expected(eps, 60, record_periods)["pout"] - 10 * math.log10(2), abs=2e-3)


# inputs that cannot be measured


def copy_case(tmp_path, edit_txt=None, edit_params=None):
    """Copy drive_ok with edited .txt or .params lines and return the new stem."""
    stem = tmp_path / "case"
    for extension, edit in ((".txt", edit_txt), (".params", edit_params)):
        lines = (CASES / f"drive_ok{extension}").read_text().splitlines()
        if edit:
            lines = edit(lines)
        stem.with_suffix(extension).write_text("\n".join(lines) + "\n")
    return stem


def replace_field(row: int, column: int, text: str):
    def edit(lines):
        fields = lines[row].split()
        fields[column] = text
        lines[row] = " " + "  ".join(fields)
        return lines

    return edit


def rename_columns(mapping: dict):
    def edit(lines):
        lines[1] = " ".join(mapping.get(name, name) for name in lines[1].split())
        return lines

    return edit


@pytest.mark.parametrize(
    "edit_txt, edit_params, reason",
    [
        (replace_field(300, 1, "1.2.3"), None, "not a number"),
        (replace_field(300, 3, "nan"), None, "not finite"),
        (lambda ls: ls[:-1] + [ls[-1][:40]], None, "ragged"),  # cut inside the last row
        (lambda ls: ls[:-60], None, "truncated"),  # cut at a row boundary before tstop
        (rename_columns({"v(rfout)": "v(out)"}), None, "no column 'v(rfout)'"),
        (rename_columns({"p_vcc": "w_vcc", "p_vbias": "w_vbias"}), None, "no p_"),
        (rename_columns({"vce1": "vbe1", "vce2": "vbe2"}), None, "no vce"),
        (None, lambda ls: [line for line in ls if not line.startswith("pin_dbm")], "no pin_dbm"),
        (None, lambda ls: ls + ["pin_dbm 3"], "given twice"),
        (None, lambda ls: ls + ["corner"], "expected 'name value'"),
        (None, lambda ls: [line.replace("pin_dbm 5", "pin_dbm five") for line in ls], "not a number"),
    ],
)
def test_bad_inputs_fail(tmp_path, edit_txt, edit_params, reason):
    stem = copy_case(tmp_path, edit_txt, edit_params)
    assert_fails(run_script("drive", "--periods", P, stem), "drive", reason)


def test_ragged_row_fails(tmp_path):
    def drop_last_field(lines):
        lines[300] = lines[300].rsplit(maxsplit=1)[0]
        return lines

    stem = copy_case(tmp_path, drop_last_field)
    assert_fails(run_script("drive", "--periods", P, stem), "drive", "ragged")


def test_record_shorter_than_two_windows_fails():
    # The 24-period record holds two windows of 12 periods but not of 13.
    # With 12 the figures are printed, although W1 then starts in the early
    # transient and the settle check trips.
    result = run_script("drive", "--periods", 12, CASES / "drive_ok")
    assert "pout_dbm" in figures(result), result.stderr
    assert_fails(run_script("drive", "--periods", 13, CASES / "drive_ok"), "drive", "2 x 13 are needed")


def test_coarse_time_steps_fail(tmp_path):
    stem = tmp_path / "coarse"
    t = np.arange(0, 24 * T + T / 32, T / 15)
    columns = make_cases.drive_signals(t, 0.0, 24)
    rows = [" time " + " ".join(columns)]
    rows += [" ".join(f"{x: .8e}" for x in row) for row in np.column_stack([t, *columns.values()])]
    stem.with_suffix(".txt").write_text("\n".join(rows) + "\n")
    stem.with_suffix(".params").write_text("pin_dbm 5\n")
    assert_fails(run_script("drive", "--periods", P, stem), "drive", "time step")


def test_negative_dc_power_fails(tmp_path):
    def flip(lines):
        names = lines[1].split()
        for number in range(2, len(lines)):
            fields = lines[number].split()
            for column, name in enumerate(names):
                if name.startswith("p_"):
                    fields[column] = f"{-float(fields[column]): .8e}"
            lines[number] = " ".join(fields)
        return lines

    stem = copy_case(tmp_path, flip)
    assert_fails(run_script("drive", "--periods", P, stem), "drive", "not positive")


def test_missing_files_fail(tmp_path):
    stem = tmp_path / "case"
    shutil.copy(CASES / "drive_ok.params", stem.with_suffix(".params"))
    assert_fails(run_script("drive", "--periods", P, stem), "drive", "no such file")
    stem.with_suffix(".params").unlink()
    shutil.copy(CASES / "drive_ok.txt", stem.with_suffix(".txt"))
    assert_fails(run_script("drive", "--periods", P, stem), "drive", "no such file")


def test_bad_arguments_fail():
    ok = CASES / "drive_ok"
    assert_fails(run_script("drive", "--periods", P, ok, f"{ok}:_a", f"{ok}:_a"), "drive", "more than one stem")
    assert_fails(run_script("drive", "--periods", P, f"{ok}:-x"), "drive", "suffix")
    assert_fails(run_script("drive", "--periods", 0, ok), "drive", "positive")
    assert_fails(run_script("drive", "--frequency", "nan", ok), "drive", "positive")
    assert_fails(run_script("drive"), "drive", "required")
