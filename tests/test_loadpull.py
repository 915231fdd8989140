"""Load-pull tests"""

from __future__ import annotations

import math
import shutil

import numpy as np
import pytest

from conftest import assert_fails, figures, run_script
from measure.loadpull import level_power, optimum_load, read_sweep
from measure.waveform import MeasureError

FREQUENCY = 60e9
STEP_S = 0.25e-12
STOP_S = 2e-9
LOADS = np.geomspace(14.0, 60.0, 8)
LOG_STEP = math.log(60.0 / 14.0) / 7

# synthetic output stage and emitter: tanh limiters whose 1 dB power peaks
# at PEAK_OHM (array) and EMITTER_PEAK_OHM (emitter, on UNITS times the load)
PEAK_OHM = 27.3
PEAK_DBM = 8.5
GAIN_DB = 10.0
EMITTER_PEAK_OHM = 350.0
EMITTER_PEAK_DBM = -3.8
OFFSETS_DB = (-15.0, -2.0, 0.0, 1.0, 2.0, 3.0, 4.0, 6.0)
ARRAY_IDLE_A = 15.9e-3
EMITTER_IDLE_A = 1.0e-3
UNITS = ARRAY_IDLE_A / EMITTER_IDLE_A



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


def write_table(path, amplitude, stop=STOP_S, drift_db=0.0, groups=4, emitter=None):
    """Transient table of equal sines on each group's load whose amplitude moves by drift_db over the record.

    Each group's load is the total times the number of groups, so a total
    power P puts the amplitude sqrt(2 P R) on every group. The emitter's
    sine, if given, follows in the last column.
    """
    time_s = np.arange(0.0, stop + STEP_S / 2, STEP_S)
    envelope = 10 ** (drift_db / 20 * time_s / stop)
    phase = 2 * np.pi * FREQUENCY * time_s
    names = [f"v(stage_load{group})" for group in range(1, groups + 1)]
    columns = [amplitude * envelope * np.cos(phase + 0.4)] * groups
    if emitter is not None:
        names.append("v(emitter_load)")
        columns.append(emitter * envelope * np.cos(phase + 1.1))
    with open(path, "w") as table:
        table.write("time " + " ".join(names) + "\n")
        for moment, *values in zip(time_s, *columns):
            table.write(f"{moment:.10e}" + "".join(f" {value:.10e}" for value in values) + "\n")


def tanh_stage(resistance, p1db_dbm):
    """Saturation amplitude on a load, and the drive in dB below which the stage is 1 dB compressed."""
    saturation = math.sqrt(2 * resistance * 1e-3 * 10 ** (p1db_dbm / 10)) / TANH_1DB_OUT
    linear = math.sqrt(2 * resistance * 1e-3) * 10 ** (GAIN_DB / 20)
    return saturation, linear, 20 * math.log10(TANH_1DB * saturation / linear)


def write_sweep(folder, peak_ohm=PEAK_OHM, emitter_peak_ohm=EMITTER_PEAK_OHM, loads=LOADS):
    """Level tables of the tanh array and the tanh emitter at every load."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["load_ohm pin_dbm emitter_v file"]
    for resistance in loads:
        # drives that put each 1 dB power on its rolled-off curve at offset 0
        saturation, linear, base_dbm = tanh_stage(resistance, rolled_off(resistance, peak_ohm))
        emitter_ohm = UNITS * resistance
        emitter_dbm = rolled_off(emitter_ohm, emitter_peak_ohm, EMITTER_PEAK_DBM)
        emitter_saturation, emitter_linear, emitter_base_db = tanh_stage(emitter_ohm, emitter_dbm)
        for offset in OFFSETS_DB:
            pin_dbm = base_dbm + offset
            amplitude = saturation * math.tanh(linear * 10 ** (pin_dbm / 20) / saturation)
            drive = 10 ** ((emitter_base_db + offset) / 20)
            emitter = emitter_saturation * math.tanh(emitter_linear * drive / emitter_saturation)
            name = f"load{resistance:.4g}_{offset:g}.txt"
            write_table(folder / name, amplitude, emitter=emitter)
            lines.append(f"{resistance:.6g} {pin_dbm:.6f} {drive:.8g} {name}")
    (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
    (folder / "loadpull.params").write_text(
        f"idle_a {ARRAY_IDLE_A:g}\nemitter_idle_a {EMITTER_IDLE_A:g}\nvce_idle_v 0.996\n"
    )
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


HEADER = "load_ohm pin_dbm emitter_v file\n"


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "header"),
        ("load_ohm pin_dbm file\n", "header"),
        (HEADER, "no drive levels"),
        (HEADER + "20 -3 0.1 a.txt\n20 -2 0.12 b.txt\n", "at least 3"),
        (HEADER + "20 -3 a.txt\n", "expected 4 fields"),
        (HEADER + "20 x 0.1 a.txt\n", "not a number"),
        (HEADER + "-20 -3 0.1 a.txt\n", "not positive"),
        (HEADER + "20 -3 0 a.txt\n", "not positive"),
    ],
)
def test_bad_sweep_fails(tmp_path, text, reason):
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_sweep(tmp_path)


# whole script

def test_known_optima(sweep):
    print(f"loadpull: running loadpull.py on {sweep}")
    result = run_script("loadpull", sweep)
    assert result.returncode == 0, result.stderr
    values = figures(result)

    # Both optima are the tanh stages' own, and the hand value is the emitter's over the units.
    assert values["units"] == pytest.approx(UNITS, rel=1e-6)
    assert values["ropt_ohm"] == pytest.approx(PEAK_OHM, rel=0.02)
    assert values["op1db_best_dbm"] == pytest.approx(PEAK_DBM, abs=0.1)
    assert values["emitter_optimum_ohm"] == pytest.approx(EMITTER_PEAK_OHM, rel=0.02)
    assert values["emitter_op1db_dbm"] == pytest.approx(EMITTER_PEAK_DBM, abs=0.1)
    assert values["rhand_ohm"] == pytest.approx(EMITTER_PEAK_OHM / UNITS, rel=0.02)
    printed = values["rhand_ohm"]
    assert values["ropt_error_pct"] == pytest.approx(100 * abs(values["ropt_ohm"] - printed) / printed, rel=1e-6)


def test_optima_apart_give_their_error(tmp_path):
    # An emitter whose optimum is 1.3 times the array's per-unit load gives 23% (1 - 1/1.3).
    folder = write_sweep(tmp_path / "bench", emitter_peak_ohm=1.3 * PEAK_OHM * UNITS)
    values = figures(run_script("loadpull", folder))
    assert values["ropt_error_pct"] == pytest.approx(100 * (1 - 1 / 1.3), abs=1.5)


def test_truncated_level_fails_the_script(copy):
    name = next(path for path in sorted(copy.glob("load*_3.txt")))
    write_table(name, 0.3, stop=0.8e-9)
    assert_fails(run_script("loadpull", copy), "loadpull", "before the record starts")


def test_missing_params_fail_the_script(copy):
    (copy / "loadpull.params").unlink()
    assert_fails(run_script("loadpull", copy), "loadpull", "no such file")


def test_missing_emitter_column_fails_the_script(copy):
    name = next(path for path in sorted(copy.glob("load*_0.txt")))
    write_table(name, 0.3)
    assert_fails(run_script("loadpull", copy), "loadpull", "no v(emitter_load")
