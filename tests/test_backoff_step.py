"""Tests of measure/backoff_step.py"""

from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import assert_fails, figures, run_script

FREQUENCY = 6e9
VDDL = 1.2
EDGE = 70e-12
TSTOP = 75e-9

# steps of the down and back sequence: time, code after
SEQUENCE = [(15e-9, "01"), (27e-9, "10"), (45e-9, "01"), (57e-9, "00")]
CURRENTS = {"00": 16e-3, "01": 10.7e-3, "10": 8e-3}


def pin(time, edges, start):
    """Logic pin with linear 70 ps edges at the given (time, value) pairs."""
    values = np.full(time.size, start * VDDL)
    level = start
    for at, value in edges:
        if value == level:
            continue
        ramp = np.clip((time - at) / EDGE, 0.0, 1.0)
        values = np.where(time >= at, (level + (value - level) * ramp) * VDDL, values)
        level = value
    return values


def write_record(stem, taus, delay=0.0, sequence=SEQUENCE, vce=((1.45, 30e-9), (1.52, 50e-9)), stop=TSTOP,
                 currents=CURRENTS, skew=20e-12, iref=((1.39, 40e-9), (1.46, 15.1e-9)), offsets=None):
    """Record of a known current response to each bo step, with ripple on it."""
    step = 1.0 / FREQUENCY / 24
    time = np.arange(0.0, stop + 0.5 * step, step)
    edges1, edges0 = [], []
    current = np.full(time.size, currents["00"])
    code = "00"
    offsets = offsets or [0.0] * len(sequence)
    level = currents["00"]
    for (at, after), tau, offset in zip(sequence, taus, offsets):
        if after[0] != code[0]:
            edges1.append((at, int(after[0])))
        if after[1] != code[1]:
            edges0.append((at + (skew if after[0] != code[0] else 0.0), int(after[1])))
        start = at + 0.5 * EDGE + delay
        target = currents[after] + offset
        current = np.where(time >= start, current + (target - level) * (1 - np.exp(-(time - start) / tau)), current)
        level = target
        code = after
    current = current + 3e-3 * np.sin(2 * math.pi * FREQUENCY * time) + 1e-3 * np.cos(4 * math.pi * FREQUENCY * time)
    columns = {
        "time": time,
        "v(vddl)": np.full(time.size, VDDL),
        "v(bo1)": pin(time, edges1, 0),
        "v(bo0)": pin(time, edges0, 0),
        "i_out": current,
    }
    for index, (peak, at) in enumerate(iref):
        columns[f"v(iref{index + 1})"] = 1.40 + (peak - 1.40) * np.exp(-(((time - at) / 0.1e-9) ** 2))
    for index, (peak, at) in enumerate(vce):
        swing = 0.3 * np.sin(2 * math.pi * FREQUENCY * time)
        bump = (peak - 1.3) * np.exp(-(((time - at) / 0.2e-9) ** 2))
        early = 0.6 * np.exp(-(((time - 5e-9) / 0.2e-9) ** 2))
        columns[f"vce_{index}"] = 1.0 + swing + bump + early
    with open(f"{stem}.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.10e")
    with open(f"{stem}.params", "w") as handle:
        handle.write(f"pin_dbm -18.2\ns21_db 16.2\ntstop {stop:.9g}\n")
    return str(stem)


def measure(stem, *extra):
    return run_script("backoff_step", stem, "--frequency", FREQUENCY, *extra)


def test_known_settling(tmp_path):
    stem = write_record(tmp_path / "run", taus=[1e-9, 2e-9, 0.5e-9, 1.5e-9])
    result = measure(stem)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["settle_ns"] == pytest.approx(2.0 * math.log(20), abs=0.05)
    assert values["steps"] == 4
    assert values["wait_ns"] == pytest.approx(12.0, abs=0.05)
    assert values["iout_00_ma"] == pytest.approx(16.0, abs=0.01)
    assert values["iout_01_ma"] == pytest.approx(10.7, abs=0.01)
    assert values["iout_10_ma"] == pytest.approx(8.0, abs=0.01)
    assert values["vce_max_v"] == pytest.approx(1.52, abs=0.01)


@pytest.mark.parametrize("taus", [[2.5e-9, 0.5e-9, 0.5e-9, 1e-9], [1e-9, 0.5e-9, 0.5e-9, 2.5e-9]])
def test_slowest_step_in_either_place(tmp_path, taus):
    values = figures(measure(write_record(tmp_path / "run", taus=taus)))
    assert values["settle_ns"] == pytest.approx(2.5 * math.log(20), abs=0.05)


def test_step_left_before_it_settles_fails(tmp_path):
    # After 12 ns a 5 ns time constant leaves 9% of the step, so the 01 of
    # the way down is left outside its band.
    result = measure(write_record(tmp_path / "run", taus=[5e-9, 0.5e-9, 0.5e-9, 0.5e-9]))
    assert result.returncode == 3, result.stderr
    assert "outside its band" in result.stderr.strip().splitlines()[-1]
    assert figures(result)["settle_ns"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize(
    "offsets, code",
    [([0.2e-3, 0, 0, 0], 0), ([0, 0, 0.2e-3, 0], 0), ([0.4e-3, 0, 0, 0], 3), ([0, 0, 0.4e-3, 0], 3)],
)
def test_final_current_is_that_of_the_last_hold(tmp_path, offsets, code):
    # The two visits of 01 tend 0.2 mA (4% of the step) or 0.4 mA (8%) apart,
    # so the way down is left inside or outside its band.
    result = measure(write_record(tmp_path / "run", taus=[0.5e-9] * 4, offsets=offsets))
    assert result.returncode == code, result.stderr
    assert figures(result)["iout_01_ma"] == pytest.approx(10.7 + offsets[2] * 1e3, abs=0.01)
    if code:
        assert "00 to 01 at 15" in result.stderr.strip().splitlines()[-1]


def test_rising_and_falling_current(tmp_path):
    rising = {"00": 8e-3, "01": 10.7e-3, "10": 16e-3}
    values = figures(measure(write_record(tmp_path / "run", taus=[1e-9, 2e-9, 0.5e-9, 1.5e-9], currents=rising)))
    assert values["settle_ns"] == pytest.approx(2.0 * math.log(20), abs=0.05)
    assert values["iout_10_ma"] == pytest.approx(16.0, abs=0.01)


def test_settling_counts_from_the_bo_edge(tmp_path):
    stem = write_record(tmp_path / "run", taus=[1e-9, 2e-9, 0.5e-9, 1.5e-9], delay=0.5e-9)
    values = figures(measure(stem))
    assert values["settle_ns"] == pytest.approx(0.5 + 2.0 * math.log(20), abs=0.05)


@pytest.mark.parametrize("vce", [((1.45, 30e-9), (1.52, 50e-9)), ((1.52, 50e-9), (1.45, 30e-9))])
def test_highest_vce_in_either_column(tmp_path, vce):
    values = figures(measure(write_record(tmp_path / "run", taus=[1e-9] * 4, vce=vce)))
    assert values["vce_max_v"] == pytest.approx(1.52, abs=0.01)


@pytest.mark.parametrize("iref", [((1.43, 40e-9), (1.47, 15.1e-9)), ((1.47, 15.1e-9), (1.43, 40e-9))])
def test_highest_reference_pin_in_either_column(tmp_path, iref):
    values = figures(measure(write_record(tmp_path / "run", taus=[1e-9] * 4, iref=iref)))
    assert values["iref_max_v"] == pytest.approx(1.47, abs=0.002)


def test_vce_before_the_settling_is_left_out(tmp_path):
    stem = write_record(tmp_path / "run", taus=[1e-9] * 4)
    assert figures(measure(stem))["vce_max_v"] < 1.6
    assert figures(measure(stem, "--settled", 1))["vce_max_v"] > 1.8


def test_truncated_record_fails(tmp_path):
    stem = write_record(tmp_path / "run", taus=[1e-9] * 4)
    lines = open(f"{stem}.txt").read().splitlines()
    with open(f"{stem}.txt", "w") as handle:
        handle.write("\n".join(lines[: len(lines) * 2 // 3]) + "\n")
    assert_fails(measure(stem), "backoff_step", "truncated")


def test_missing_record_fails(tmp_path):
    stem = write_record(tmp_path / "run", taus=[1e-9] * 4)
    (tmp_path / "run.txt").unlink()
    assert_fails(measure(stem), "backoff_step", "no such file")


def test_garbled_line_fails(tmp_path):
    stem = write_record(tmp_path / "run", taus=[1e-9] * 4)
    lines = open(f"{stem}.txt").read().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    with open(f"{stem}.txt", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    assert_fails(measure(stem), "backoff_step", "not a number")


def test_two_level_jump_fails(tmp_path):
    stem = write_record(tmp_path / "run", taus=[1e-9] * 2, sequence=[(15e-9, "10"), (45e-9, "00")])
    assert_fails(measure(stem), "backoff_step", "jumps from 00 to 10")


def test_step_that_moves_no_current_fails(tmp_path):
    flat = {"00": 16e-3, "01": 16e-3, "10": 16e-3}
    stem = write_record(tmp_path / "run", taus=[1e-9] * 4, currents=flat)
    assert_fails(measure(stem), "backoff_step", "moves the current")


def test_no_step_fails(tmp_path):
    stem = write_record(tmp_path / "run", taus=[], sequence=[])
    assert_fails(measure(stem), "backoff_step", "never steps")


def test_no_input_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_fails(run_script("backoff_step"), "backoff_step", "SIGNOFF_DIR")
