"""Load-pull tests"""

from __future__ import annotations

import math
import shutil

import numpy as np
import pytest

from conftest import assert_fails, figures, run_script
from measure.loadpull import hand_load, level_power, optimum_load, read_sweep
from measure.waveform import MeasureError
from test_device import I_BIAS, expected_load_line, write_bench

FREQUENCY = 60e9
STEP_S = 0.25e-12
STOP_S = 2e-9
LOADS = np.geomspace(14.0, 60.0, 8)
LOG_STEP = math.log(60.0 / 14.0) / 7

# synthetic output stage: a tanh limiter whose 1 dB power peaks at PEAK_OHM
PEAK_OHM = 27.3
PEAK_DBM = 8.5
GAIN_DB = 10.0
OFFSETS_DB = (-15.0, -2.0, 0.0, 1.0, 2.0, 3.0, 4.0, 6.0)
ARRAY_IDLE_A = 16e-3



def tanh_one_db() -> float:
    """Drive x of tanh(x) at 1 dB below the gain at the lowest level, 15 dB below x, by bisection."""
    def compression(x):
        low = x * 10 ** (OFFSETS_DB[0] / 20)
        return 20 * math.log10((math.tanh(low) / low) / (math.tanh(x) / x))

    low, high = 0.1, 2.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if compression(middle) < 1.0 else (low, middle)
    return (low + high) / 2


# The lowest level is compressed a little too, so the drive is found exactly.
TANH_1DB = tanh_one_db()
TANH_1DB_OUT = math.tanh(TANH_1DB)


def rolled_off(resistance, peak_ohm, peak_dbm=PEAK_DBM):
    """Smooth output power against load, highest at peak_ohm."""
    return peak_dbm - 10 * np.log10(np.cosh(np.log(np.asarray(resistance) / peak_ohm)))


def write_table(path, amplitude, stop=STOP_S, drift_db=0.0, groups=4):
    """Transient table of equal sines on each group's load whose amplitude moves by drift_db over the record.

    Each group's load is the total times the number of groups, so a total
    power P puts the amplitude sqrt(2 P R) on every group.
    """
    time_s = np.arange(0.0, stop + STEP_S / 2, STEP_S)
    envelope = amplitude * 10 ** (drift_db / 20 * time_s / stop)
    names = " ".join(f"v(stage_load{group})" for group in range(1, groups + 1))
    with open(path, "w") as table:
        table.write(f"time {names}\n")
        for moment, value in zip(time_s, envelope * np.cos(2 * np.pi * FREQUENCY * time_s + 0.4)):
            table.write(f"{moment:.10e}" + f" {value:.10e}" * groups + "\n")


def write_sweep(folder, peak_ohm=PEAK_OHM, loads=LOADS):
    """Level tables of the tanh stage at every load, with the emitter load line beside them."""
    write_bench(folder)
    lines = ["load_ohm pin_dbm file"]
    for resistance in loads:
        # saturation voltage that puts the 1 dB power on the rolled-off curve
        p1db_w = 1e-3 * 10 ** (rolled_off(resistance, peak_ohm) / 10)
        saturation = math.sqrt(2 * resistance * p1db_w) / TANH_1DB_OUT
        linear = math.sqrt(2 * resistance * 1e-3) * 10 ** (GAIN_DB / 20)
        base_dbm = 20 * math.log10(TANH_1DB * saturation / linear)
        for offset in OFFSETS_DB:
            pin_dbm = base_dbm + offset
            amplitude = saturation * math.tanh(linear * 10 ** (pin_dbm / 20) / saturation)
            name = f"load{resistance:.4g}_{offset:g}.txt"
            write_table(folder / name, amplitude)
            lines.append(f"{resistance:.6g} {pin_dbm:.6f} {name}")
    (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
    (folder / "loadpull.params").write_text(f"idle_a {ARRAY_IDLE_A:g}\nvce_idle_v 0.996\n")
    return folder


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    print("loadpull: writing the synthetic load-pull folder")
    return write_sweep(tmp_path_factory.mktemp("loadpull") / "bench")


@pytest.fixture
def copy(sweep, tmp_path):
    return shutil.copytree(sweep, tmp_path / "bench")


# optimum search

@pytest.mark.parametrize("peak_ohm", [19.0, 27.3, 33.0, 44.4])
def test_peak_off_grid(peak_ohm):
    ropt, best = optimum_load(LOADS, rolled_off(LOADS, peak_ohm))
    assert ropt == pytest.approx(peak_ohm, rel=0.01)
    assert abs(math.log(LOADS[best] / peak_ohm)) <= LOG_STEP / 2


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

    ropt, best = optimum_load(LOADS[::-1], powers[::-1])
    assert best == 4
    assert ropt == pytest.approx(LOADS[3] * math.exp(LOG_STEP / 4), rel=1e-9)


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
    # One emitter swings 2.76 mA and 0.577 V from 1.0 mA, so sixteen at
    # 16 mA swing 44.16 mA and R = 2 x 0.577 / 0.04416 = 26.1322 ohm.
    resistance, swing = hand_load(0.577, 2.76e-3, 1.0e-3, 16e-3)
    assert swing == pytest.approx(44.16e-3, rel=1e-12)
    assert resistance == pytest.approx(26.13224638, rel=1e-9)


def test_hand_value_scales_with_the_array():
    # Twice the array current halves the load, and twice the emitter's idle current doubles it.
    base, _ = hand_load(0.5, 2.5e-3, 1.0e-3, 16e-3)
    assert hand_load(0.5, 2.5e-3, 1.0e-3, 32e-3)[0] == pytest.approx(base / 2, rel=1e-12)
    assert hand_load(0.5, 2.5e-3, 2.0e-3, 16e-3)[0] == pytest.approx(base * 2, rel=1e-12)


@pytest.mark.parametrize("arguments", [(0.0, 2.5e-3, 1e-3, 16e-3), (0.5, -1e-3, 1e-3, 16e-3),
                                       (0.5, 2.5e-3, 0.0, 16e-3), (0.5, 2.5e-3, 1e-3, float("nan"))])
def test_hand_value_rejects(arguments):
    with pytest.raises(MeasureError, match="not positive"):
        hand_load(*arguments)


# one drive level

def test_level_power(tmp_path):
    # Four groups at 0.2 V on 100 ohm each give 4 x 0.2 mW, the power of 0.2 V on 25 ohm.
    write_table(tmp_path / "level.txt", 0.2)
    assert level_power(tmp_path / "level.txt", 25.0) == pytest.approx(10 * math.log10(0.2**2 / 50 / 1e-3), abs=1e-4)


def test_level_power_of_one_group(tmp_path):
    write_table(tmp_path / "level.txt", 0.2, groups=1)
    assert level_power(tmp_path / "level.txt", 25.0) == pytest.approx(10 * math.log10(0.2**2 / 50 / 1e-3), abs=1e-4)


def test_unequal_groups_add_in_power(tmp_path):
    # Groups at 0.1 V and 0.3 V on 50 ohm each give 0.1 mW and 0.9 mW.
    lines = ["time v(stage_load1) v(stage_load2)"]
    for moment in np.arange(0.0, STOP_S + STEP_S / 2, STEP_S):
        phase = 2 * np.pi * FREQUENCY * moment
        lines.append(f"{moment:.10e} {0.1 * math.cos(phase):.10e} {0.3 * math.sin(phase):.10e}")
    (tmp_path / "level.txt").write_text("\n".join(lines) + "\n")
    assert level_power(tmp_path / "level.txt", 25.0) == pytest.approx(0.0, abs=1e-4)


def test_level_without_load_column_fails(tmp_path):
    (tmp_path / "level.txt").write_text("time v(load)\n0 0\n1e-12 0\n2e-12 0\n3e-12 0\n4e-12 0\n")
    with pytest.raises(MeasureError, match="no v\\(stage_load"):
        level_power(tmp_path / "level.txt", 25.0)


def test_drifting_level_fails(tmp_path):
    write_table(tmp_path / "level.txt", 0.2, drift_db=0.5)
    with pytest.raises(MeasureError, match="moves by"):
        level_power(tmp_path / "level.txt", 25.0)


def test_truncated_level_fails(tmp_path):
    write_table(tmp_path / "level.txt", 0.2, stop=0.8e-9)
    with pytest.raises(MeasureError, match="before the record starts"):
        level_power(tmp_path / "level.txt", 25.0)


def test_missing_level_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        level_power(tmp_path / "level.txt", 25.0)


# sweep listing

def test_sweep_groups_levels(sweep):
    levels = read_sweep(sweep)
    assert sorted(levels) == pytest.approx(sorted(LOADS), rel=1e-5)
    assert all(len(entries) == len(OFFSETS_DB) for entries in levels.values())


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "header"),
        ("load pin file\n", "header"),
        ("load_ohm pin_dbm file\n", "no drive levels"),
        ("load_ohm pin_dbm file\n20 -3 a.txt\n20 -2 b.txt\n", "at least 3"),
        ("load_ohm pin_dbm file\n20 -3\n", "expected 3 fields"),
        ("load_ohm pin_dbm file\n20 x a.txt\n", "not a number"),
        ("load_ohm pin_dbm file\n-20 -3 a.txt\n", "not positive"),
    ],
)
def test_bad_sweep_fails(tmp_path, text, reason):
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_sweep(tmp_path)


# whole script

def test_known_optimum_and_hand_value(sweep):
    print(f"loadpull: running loadpull.py on {sweep}")
    result = run_script("loadpull", sweep)
    assert result.returncode == 0, result.stderr
    values = figures(result)

    # The swept optimum is the tanh stage's own.
    assert values["ropt_ohm"] == pytest.approx(PEAK_OHM, rel=0.02)
    assert values["op1db_best_dbm"] == pytest.approx(PEAK_DBM, abs=0.1)

    # The hand value is the emitter's load line scaled to the array.
    want = expected_load_line()
    swing_pp = want["ipp_ma"] * 1e-3 * ARRAY_IDLE_A / I_BIAS
    rhand = 2 * want["v1_v"] / swing_pp
    assert values["ipp_ma"] == pytest.approx(swing_pp * 1e3, rel=5e-3)
    assert values["rhand_ohm"] == pytest.approx(rhand, rel=5e-3)
    printed = values["rhand_ohm"]
    assert values["ropt_error_pct"] == pytest.approx(100 * abs(values["ropt_ohm"] - printed) / printed, rel=1e-6)


def test_truncated_level_fails_the_script(copy):
    name = next(path for path in sorted(copy.glob("load*_3.txt")))
    write_table(name, 0.3, stop=0.8e-9)
    assert_fails(run_script("loadpull", copy), "loadpull", "before the record starts")


def test_missing_params_fail_the_script(copy):
    (copy / "loadpull.params").unlink()
    assert_fails(run_script("loadpull", copy), "loadpull", "no such file")


def test_missing_emitter_line_fails_the_script(copy):
    (copy / "steps.txt").unlink()
    assert_fails(run_script("loadpull", copy), "loadpull", "no such file")
