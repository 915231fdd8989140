"""Back-off bias loop tests"""

from __future__ import annotations

import math

import numpy as np
import pytest

from measure.backoff_loop import ACTIVE, STEP_AT, alters, overshoot_pct, step_overshoot, worst
from measure.waveform import MeasureError

TIME = np.linspace(0, 14e-9, 14001)


def second_order(zeta, natural_hz, before=1.0, after=1.1):
    """Step response of a second-order loop from before to after at STEP_AT."""
    t = np.clip(TIME - STEP_AT, 0, None)
    w = 2 * math.pi * natural_hz
    wd = w * math.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * w * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return before + (after - before) * shape


def textbook(zeta):
    return 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("zeta", [0.3, 0.45, 0.7])
def test_known_overshoot(zeta):
    assert overshoot_pct(TIME, second_order(zeta, 2e9), STEP_AT) == pytest.approx(textbook(zeta), abs=0.2)


def test_overshoot_does_not_scale_with_the_step():
    small = overshoot_pct(TIME, second_order(0.45, 2e9, 1.0, 1.1), STEP_AT)
    large = overshoot_pct(TIME, second_order(0.45, 2e9, 2.0, 2.2), STEP_AT)
    assert small == pytest.approx(large, rel=1e-6)
    assert small == pytest.approx(textbook(0.45), abs=0.2)


def test_falling_step_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        overshoot_pct(TIME, second_order(0.45, 2e9, 1.1, 1.0), STEP_AT)


def test_step_outside_record_fails():
    with pytest.raises(MeasureError, match="does not hold the step"):
        overshoot_pct(TIME[:4000], second_order(0.45, 2e9)[:4000], STEP_AT)


def test_nan_fails():
    values = second_order(0.45, 2e9)
    values[5000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        overshoot_pct(TIME, values, STEP_AT)


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_in_both_orders(order):
    figures = {"00": textbook(order[0]), "10": textbook(order[1])}
    assert worst(figures, max)[1] == pytest.approx(textbook(0.3))
    assert worst(figures, min)[1] == pytest.approx(textbook(0.7))
    assert worst(figures, max)[0] == ("00" if order[0] == 0.3 else "10")


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst({}, max)


def write_step(path, columns):
    names = ["time", *columns]
    rows = [" ".join(f"{value:.12e}" for value in (t, *(columns[name][i] for name in columns)))
            for i, t in enumerate(TIME)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_step_record_takes_the_worst_signal(tmp_path):
    columns = {"bias": second_order(0.7, 2e9), "stage": second_order(0.6, 1e9, 16e-3, 17.6e-3)}
    for unit in ACTIVE["01"]:
        columns[f"ref{unit}"] = second_order(0.7, 3e9, 0.67e-3, 0.73e-3)
    columns["ref2"] = second_order(0.35, 3e9, 0.67e-3, 0.73e-3)
    path = tmp_path / "step.txt"
    write_step(path, columns)
    assert step_overshoot(path, ACTIVE["01"]) == pytest.approx(textbook(0.35), abs=0.2)


def test_step_record_missing_unit_fails(tmp_path):
    columns = {"bias": second_order(0.7, 2e9), "stage": second_order(0.6, 1e9), "ref1": second_order(0.7, 2e9)}
    path = tmp_path / "step.txt"
    write_step(path, columns)
    with pytest.raises(MeasureError, match="ref2"):
        step_overshoot(path, ACTIVE["00"])


def test_garbled_step_record_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("time bias stage ref1 ref2\n0 1 2 3\n")
    with pytest.raises(MeasureError):
        step_overshoot(path, ACTIVE["00"])


def test_bits_reach_the_right_source():
    lines = alters((1, 0)).splitlines()
    assert "let high1 = level*1" in lines
    assert "let high0 = level*0" in lines
    assert lines[-2:] == ["alter vbo1 dc = $&high1", "alter vbo0 dc = $&high0"]
