"""Device bench tests"""

from __future__ import annotations

import math
import shutil

import numpy as np
import pytest

from conftest import assert_fails, figures, run_script

F = 60e9
T = 1 / F
W = 2 * np.pi * F
RECORD = 4e-9

# fT curve, a parabola in log current
FT_PEAK = 312e9
IC_PEAK = 4.37e-3
FT_CURVATURE = 21e9  # Hz per (ln A)^2
FT_CURRENTS = np.array([0.25, 0.4, 0.62, 0.85, 1.3, 1.9, 2.6, 3.3, 3.9, 4.8, 5.6, 6.9, 8.2, 10.5, 14.0]) * 1e-3

# emitter on its load line
R_LOAD = 400.0
VDD = 1.5
I_BIAS = 2.0e-3
I_LIMIT = 1.0e-3
GM = 8e-3  # puts 1 dB compression near 0.09 V of drive
# The drive ramps up with a 0.25 ns time constant, so a window placed
# near the start of the record reads a smaller swing.
RAMP = 0.25e-9
PHASE = 0.6
AMPLITUDES = [0.005, 0.02, 0.04] + [round(0.06 * 10 ** (k / 40), 5) for k in range(16)]

FIGURES = ["ipft_ma", "ft_peak_ghz", "ft_1ma_ghz", "op1db_emitter_dbm", "knee_v", "v1_v", "ipp_ma", "idc_ma",
           "swing_ratio"]


# input writers


def ft_curve(current, peak_current=IC_PEAK):
    return FT_PEAK - FT_CURVATURE * np.log(np.asarray(current) / peak_current) ** 2


def ft_text(currents=FT_CURRENTS, peak_current=IC_PEAK, header="ic_a ft_hz") -> str:
    lines = [header] if header is not None else []
    lines += [f"{current:.9e} {ft:.9e}" for current, ft in zip(currents, ft_curve(currents, peak_current))]
    return "\n".join(lines) + "\n"


def random_times(seed: int, stop: float = RECORD) -> np.ndarray:
    """Simulator-like time points, with tiny first steps and then random steps of 0.2 to 0.75 ps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 0.75e-12, size=int(stop / 0.2e-12) + 10)
    t = np.concatenate(([0.0, 1e-14, 3e-14], 1e-13 + np.cumsum(np.concatenate(([0.0], steps)))))
    return np.append(t[t < stop - 0.05e-12], stop)


def peak_dense_times(stop: float = RECORD) -> np.ndarray:
    """Time points 0.1 ps apart while the collector current is above its mean and 0.7 ps apart elsewhere."""
    t = [0.0]
    while t[-1] < stop:
        high = math.sin(W * t[-1] + PHASE) > 0
        t.append(t[-1] + (0.1e-12 if high else 0.7e-12))
    t[-1] = stop
    return np.array(t)


def emitter(t, amplitude: float) -> dict[str, np.ndarray]:
    """Columns of one emitter whose collector current is a tanh-limited sine, ramped up from t = 0."""
    drive = amplitude * (1 - np.exp(-t / RAMP)) * np.sin(W * t + PHASE)
    ic = I_BIAS + I_LIMIT * np.tanh(GM * drive / I_LIMIT)
    load = -R_LOAD * (ic - I_BIAS)
    return {"v(load)": load, "vce": VDD + load, "ic": ic}


def table_text(t, columns: dict) -> str:
    lines = [" " + " ".join(f"{name:<15}" for name in ["time", *columns]).rstrip()]
    data = np.column_stack([t, *columns.values()])
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    return "\n".join(lines) + "\n"


def step_name(amplitude: float) -> str:
    return f"step{amplitude:g}.txt"


def write_bench(folder, amplitudes=AMPLITUDES, times=None):
    """Write ft.txt, steps.txt and one table per drive step, as the device bench does."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ft.txt").write_text(ft_text())
    lines = [f"load_ohm {R_LOAD:g}"]
    for index, amplitude in enumerate(amplitudes):
        t = random_times(100 + index) if times is None else times
        (folder / step_name(amplitude)).write_text(table_text(t, emitter(t, amplitude)))
        lines.append(f"{amplitude:g} {step_name(amplitude)}")
    (folder / "steps.txt").write_text("\n".join(lines) + "\n")
    return folder


def edit_file(path, edit):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


def replace_line(index: int, text: str):
    def edit(lines):
        lines[index] = text
        return lines

    return edit


def rename_columns(mapping: dict):
    def edit(lines):
        lines[0] = " " + " ".join(mapping.get(name, name) for name in lines[0].split())
        return lines

    return edit


def keep_until(stop: float):
    def edit(lines):
        return [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= stop]

    return edit


# bench folder


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    print("device: writing the synthetic bench folder")
    return write_bench(tmp_path_factory.mktemp("device") / "bench")


@pytest.fixture(scope="module")
def bench_figures(bench):
    print(f"device: running device.py on {bench}")
    result = run_script("device", bench)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == FIGURES
    return values


@pytest.fixture
def copy(bench, tmp_path):
    return shutil.copytree(bench, tmp_path / "bench")


# known answers


def expected_ft():
    """Peak and 1 mA figures of the fT curve as written, the 1 mA value by hand interpolation in log current."""
    currents = np.array([float(f"{value:.9e}") for value in FT_CURRENTS])
    ft = np.array([float(f"{value:.9e}") for value in ft_curve(FT_CURRENTS)])
    upper = int(np.searchsorted(currents, 1e-3))
    fraction = math.log(1e-3 / currents[upper - 1]) / math.log(currents[upper] / currents[upper - 1])
    at_1ma = ft[upper - 1] + fraction * (ft[upper] - ft[upper - 1])
    return {"ipft_ma": IC_PEAK * 1e3, "ft_peak_ghz": FT_PEAK / 1e9, "ft_1ma_ghz": at_1ma / 1e9}


def fundamental(drive: float) -> float:
    """Fundamental amplitude of I_LIMIT tanh(GM drive sin(x) / I_LIMIT) by fine quadrature over x."""
    x = np.linspace(0, 2 * np.pi, 1 << 14, endpoint=False)
    return float(2 * np.mean(I_LIMIT * np.tanh(GM * drive * np.sin(x) / I_LIMIT) * np.sin(x)))


def expected_load_line():
    """Figures at the drive where the current gain is 1 dB below that at the lowest step, by bisection."""
    reference = fundamental(AMPLITUDES[0]) / AMPLITUDES[0]

    def excess(drive):
        return 20 * math.log10(reference * drive / fundamental(drive)) - 1.0

    low, high = AMPLITUDES[0], AMPLITUDES[-1]
    assert excess(low) < 0 < excess(high)
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    drive = math.sqrt(low * high)

    swing = 2 * I_LIMIT * math.tanh(GM * drive / I_LIMIT)
    v1 = R_LOAD * fundamental(drive)
    return {
        "drive_v": drive,
        "op1db_emitter_dbm": 10 * math.log10(v1 ** 2 / (2 * R_LOAD) / 1e-3),
        "knee_v": VDD - R_LOAD * swing / 2,
        "v1_v": v1,
        "ipp_ma": swing * 1e3,
        "idc_ma": I_BIAS * 1e3,
        "swing_ratio": swing / I_BIAS,
    }


TOLERANCE = {
    "ipft_ma": 1e-5, "ft_peak_ghz": 1e-3, "ft_1ma_ghz": 1e-3, "op1db_emitter_dbm": 0.01, "knee_v": 1e-3,
    "v1_v": 5e-4, "ipp_ma": 5e-3, "idc_ma": 5e-3, "swing_ratio": 5e-3,
}


def test_expected_values_are_what_the_bench_was_built_for():
    want = expected_load_line()

    # The tanh series puts 1 dB at GM a / I_LIMIT of about 0.71.
    assert 0.70 < GM * want["drive_v"] / I_LIMIT < 0.73
    assert AMPLITUDES[3] < want["drive_v"] < AMPLITUDES[-3]

    # The knee sits below VDD by half the swing into 400 ohm. The flattened
    # sine has a fundamental between its peak and 4/pi of it.
    assert 1.2 < want["knee_v"] < 1.3
    peak_ma = want["ipp_ma"] / 2
    assert peak_ma < want["v1_v"] / R_LOAD * 1e3 < 4 / math.pi * peak_ma

    # Check that the peak lies between grid points and away from the ends.
    assert FT_CURRENTS[1] < 1e-3 < FT_CURRENTS[-2]
    assert not np.any(np.isclose(FT_CURRENTS, IC_PEAK, rtol=0.05))


# fT peak


def test_ft_peak(bench_figures):
    want = expected_ft()
    print(f"device: fT peak {bench_figures['ft_peak_ghz']:.3f} GHz at {bench_figures['ipft_ma']:.4f} mA, "
          f"expected {want['ft_peak_ghz']:.3f} GHz at {want['ipft_ma']:.4f} mA")
    for name, value in want.items():
        assert bench_figures[name] == pytest.approx(value, abs=TOLERANCE[name]), name


@pytest.mark.parametrize("peak_current", [0.1e-3, 20e-3], ids=["below", "above"])
def test_ft_peak_at_end_of_sweep_fails(copy, peak_current):
    (copy / "ft.txt").write_text(ft_text(peak_current=peak_current))
    assert_fails(run_script("device", copy), "device", "end of the sweep")


# load line


def test_load_line(bench_figures):
    want = expected_load_line()
    print(f"device: 1 dB drive of the tanh emitter is {want['drive_v'] * 1e3:.2f} mV, "
          f"{want['op1db_emitter_dbm']:.3f} dBm out")
    for name in ["op1db_emitter_dbm", "knee_v", "v1_v", "ipp_ma", "idc_ma", "swing_ratio"]:
        print(f"device: {name} {bench_figures[name]:.5g}, expected {want[name]:.5g}")
        assert bench_figures[name] == pytest.approx(want[name], abs=TOLERANCE[name]), name


def test_short_step_is_measured_over_its_own_end(copy, bench_figures):
    # cut one step at 3.3 ns on a row boundary
    edit_file(copy / step_name(AMPLITUDES[8]), keep_until(3.3e-9))
    result = run_script("device", copy)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    for name in FIGURES:
        assert values[name] == pytest.approx(bench_figures[name], abs=TOLERANCE[name]), name


def test_mean_current_does_not_depend_on_time_points(tmp_path):
    print("device: bench folder with time points dense above the mean current")
    folder = write_bench(tmp_path / "dense", times=peak_dense_times())
    result = run_script("device", folder)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    want = expected_load_line()
    print(f"device: idc_ma {values['idc_ma']:.4f}, expected {want['idc_ma']:.4f}")
    for name in ["idc_ma", "swing_ratio"]:
        assert values[name] == pytest.approx(want[name], abs=TOLERANCE[name]), name


# inputs that cannot be measured


@pytest.mark.parametrize(
    "edit, reason",
    [
        (replace_line(4, "8.5e-04 1.2x+11"), "not a number"),
        (replace_line(4, "8.5e-04 nan"), "not finite"),
        (replace_line(4, "8.5e-04 1.2e+11 3.0"), "expected 2 fields"),
        (replace_line(4, "8.5e-04"), "expected 2 fields"),
        (lambda lines: lines[:3], "at least 3"),
    ],
    ids=["number", "nan", "three-fields", "one-field", "two-points"],
)
def test_bad_ft_file_fails(copy, edit, reason):
    edit_file(copy / "ft.txt", edit)
    assert_fails(run_script("device", copy), "device", reason)


def test_missing_ft_file_fails(copy):
    (copy / "ft.txt").unlink()
    assert_fails(run_script("device", copy), "device", "no such file")


def test_ft_file_without_header_fails(copy):
    (copy / "ft.txt").write_text(ft_text(header=None))
    assert_fails(run_script("device", copy), "device")


def test_ft_sweep_without_1ma_fails(copy):
    (copy / "ft.txt").write_text(ft_text(currents=FT_CURRENTS[FT_CURRENTS > 1.5e-3]))
    assert_fails(run_script("device", copy), "device")


def test_ft_sweep_out_of_order_fails(copy):
    order = [0, 1, 2, 4, 3, *range(5, len(FT_CURRENTS))]
    (copy / "ft.txt").write_text(ft_text(currents=FT_CURRENTS[order]))
    assert_fails(run_script("device", copy), "device")


@pytest.mark.parametrize(
    "edit, reason",
    [
        (lambda lines: lines[1:], "load_ohm"),
        (replace_line(0, "load_ohm 4OO"), "not a number"),
        (replace_line(0, "load_ohm 400 50"), "load_ohm"),
        (replace_line(0, "rload 400"), "load_ohm"),
        (replace_line(2, "0.0x2 step0.02.txt"), "not a number"),
        (replace_line(2, "0.02"), "expected 2 fields"),
        (replace_line(2, "0.02 step0.02.txt step0.04.txt"), "expected 2 fields"),
        (lambda lines: lines[:3], "at least 3"),
        (lambda lines: lines[:1], "at least 3"),
    ],
    ids=["no-load", "load-number", "load-fields", "load-name", "number", "one-field", "three-fields", "two-steps",
         "no-steps"],
)
def test_bad_steps_file_fails(copy, edit, reason):
    edit_file(copy / "steps.txt", edit)
    assert_fails(run_script("device", copy), "device", reason)


def test_missing_steps_file_fails(copy):
    (copy / "steps.txt").unlink()
    assert_fails(run_script("device", copy), "device", "no such file")


def test_empty_steps_file_fails(copy):
    (copy / "steps.txt").write_text("")
    assert_fails(run_script("device", copy), "device")


def test_zero_load_fails(copy):
    edit_file(copy / "steps.txt", replace_line(0, "load_ohm 0"))
    assert_fails(run_script("device", copy), "device")


@pytest.mark.parametrize(
    "edit, reason",
    [
        (lambda lines: lines[:-1] + [lines[-1][:40]], "ragged"),  # cut inside the last row
        (lambda lines: lines[:-1] + [lines[-1][:-3]], "not a number"),  # cut inside the last number
        (keep_until(0.9e-9), "before the record starts"),
        (lambda lines: lines[:1], "no data rows"),
        (lambda lines: [], "empty"),
        (rename_columns({"vce": "vbe"}), "no column 'vce'"),
        (rename_columns({"ic": "ib"}), "no column 'ic'"),
        (rename_columns({"v(load)": "v(out)"}), "no column 'v(load)'"),
        (replace_line(500, " 1.0e-10  2.0e-01  1.3e+00  2.1e-03"), "time decreases"),
    ],
    ids=["cut-row", "cut-number", "short", "header-only", "empty", "no-vce", "no-ic", "no-load", "time"],
)
def test_bad_step_table_fails(copy, edit, reason):
    edit_file(copy / step_name(AMPLITUDES[0]), edit)
    assert_fails(run_script("device", copy), "device", reason)


def test_missing_step_table_fails(copy):
    (copy / step_name(AMPLITUDES[5])).unlink()
    assert_fails(run_script("device", copy), "device", "no such file")


def test_binary_step_table_fails(copy):
    (copy / step_name(AMPLITUDES[0])).write_bytes(b"\x00\xff\xfe binary")
    assert_fails(run_script("device", copy), "device", "not a text table")


def test_coarse_step_table_fails(copy):
    t = np.arange(0, RECORD + 0.5e-12, 0.9e-12)
    (copy / step_name(AMPLITUDES[0])).write_text(table_text(t, emitter(t, AMPLITUDES[0])))
    assert_fails(run_script("device", copy), "device", "time step")
