"""Waveform tables and harmonics"""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# Match numbers with a pattern because float() also takes "nan", "inf" and
# "1_000", which ngspice never writes for a good value.
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NAN_INF = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)

# resampling density
_POINTS_PER_HARMONIC_PERIOD = 64
_MIN_POINTS_PER_PERIOD = 256

# largest record step per harmonic period
_MAX_STEP_FRACTION = 1.0 / 20.0


def parse_number(field: str, where: str) -> float:
    if _NAN_INF.fullmatch(field):
        raise MeasureError(f"{where}: value {field!r} is not finite")
    if not _NUMBER.fullmatch(field):
        raise MeasureError(f"{where}: {field!r} is not a number")
    value = float(field)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value {field!r} overflows")
    return value


def read_lines(path) -> list[tuple[int, list[str]]]:
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError as exc:
        raise MeasureError(f"{path}: not a text table ({exc.reason} at byte {exc.start})") from None
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror})") from None

    # skip blank and comment lines
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        lines.append((number, stripped.split()))
    return lines


def read_table(path) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    The wrdata command writes a complex vector as two columns of the same
    name (real, imaginary), which become one complex array here.
    """
    lines = read_lines(path)
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # check the header
    header_line, names = lines[0]
    for name in names:
        if _NUMBER.fullmatch(name) or _NAN_INF.fullmatch(name):
            raise MeasureError(
                f"{path}:{header_line}: header expected (vector names), found number {name!r}"
            )

    # group complex pairs
    groups: list[tuple[str, list[int]]] = []
    seen: set[str] = set()
    index = 0
    while index < len(names):
        name = names[index]
        run = 1
        while index + run < len(names) and names[index + run] == name:
            run += 1
        if run > 2:
            raise MeasureError(f"{path}:{header_line}: name {name!r} repeated {run} times in a row")
        if name in seen:
            raise MeasureError(f"{path}:{header_line}: name {name!r} appears twice apart")
        seen.add(name)
        groups.append((name, list(range(index, index + run))))
        index += run

    # read the rows
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows after the header")
    data = np.empty((len(rows), len(names)))
    for row_index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: ragged row, {len(fields)} fields for {len(names)} columns"
            )
        for column, field in enumerate(fields):
            data[row_index, column] = parse_number(field, f"{path}:{number}")

    # split into vectors
    table: dict[str, np.ndarray] = {}
    for name, columns in groups:
        if len(columns) == 2:
            table[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            table[name] = data[:, columns[0]].copy()
    return table


def column(table: dict[str, np.ndarray], name: str, path, complex_expected: bool) -> np.ndarray:
    if name not in table:
        raise MeasureError(f"{path}: no column {name!r} (columns: {', '.join(table)})")
    values = table[name]
    if complex_expected and not np.iscomplexobj(values):
        raise MeasureError(f"{path}: column {name!r} is real, a complex pair is expected")
    if not complex_expected and np.iscomplexobj(values):
        raise MeasureError(f"{path}: column {name!r} is complex, a real column is expected")
    return values


def _check_record(time, values) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time)
    values = np.asarray(values)
    if time.ndim != 1 or values.ndim != 1 or time.shape != values.shape:
        raise MeasureError(
            f"time and values must be 1-D of equal length (got {time.shape} and {values.shape})"
        )
    if time.size < 4:
        raise MeasureError(f"record has {time.size} points, at least 4 are needed")
    if np.iscomplexobj(time) or np.iscomplexobj(values):
        raise MeasureError("time and values must be real")
    time = time.astype(float)
    values = values.astype(float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("record holds NaN or infinite values")
    steps = np.diff(time)
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0))
        raise MeasureError(f"time decreases at point {bad + 1} (t = {time[bad + 1]:.9g})")
    if np.any(steps == 0):
        # Keep the later of two points that share a time. Simulator points
        # closer than the printed precision read back with equal times.
        keep = np.append(steps > 0, True)
        print(
            f"waveform: {np.count_nonzero(~keep)} point(s) share a printed time with the next; "
            "keeping the later of each",
            file=sys.stderr,
        )
        time, values = time[keep], values[keep]
        if time.size < 4:
            raise MeasureError(f"record has {time.size} distinct times, at least 4 are needed")
    return time, values


def _window(time: np.ndarray, frequency, start, stop, order: int) -> tuple[float, int]:
    """Return the end time and the number of periods of the span.

    The span is the largest whole number of periods inside [start, stop],
    and it ends at stop.
    """
    for label, value in (("frequency", frequency), ("start", start), ("stop", stop)):
        if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
            raise MeasureError(f"{label} must be a finite number (got {value!r})")
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive (got {frequency!r})")
    period = 1.0 / frequency

    # allow for times printed with 9 significant digits
    slack = 1e-6 * period + 1e-8 * max(abs(time[0]), abs(time[-1]))
    if stop <= start:
        raise MeasureError(f"window [{start:.9g}, {stop:.9g}] s is empty")
    if start < time[0] - slack:
        raise MeasureError(
            f"window starts at {start:.9g} s, before the record starts ({time[0]:.9g} s)"
        )
    if stop > time[-1] + slack:
        raise MeasureError(
            f"window ends at {stop:.9g} s, after the record ends ({time[-1]:.9g} s)"
        )

    # count whole periods
    periods = math.floor((stop - start) / period + 1e-6)
    if periods < 1:
        raise MeasureError(
            f"window [{start:.9g}, {stop:.9g}] s holds less than one period ({period:.9g} s)"
        )
    end = min(stop, time[-1])
    begin = end - periods * period

    # check the largest step over the span
    first = max(int(np.searchsorted(time, begin, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, end, side="left")), time.size - 1)
    largest = float(np.max(np.diff(time[first:last + 1]))) if last > first else 0.0
    limit = _MAX_STEP_FRACTION * period / order
    if largest > limit * (1 + 1e-9):
        raise MeasureError(
            f"largest time step in the window is {largest:.4g} s, above 1/20 of the period "
            f"of harmonic {order} ({limit:.4g} s); lower the transient step"
        )
    return end, periods


def _resample(time, values, end, periods, frequency, order):
    # Import scipy here because it is slow to load and only this step needs it.
    from scipy.interpolate import CubicSpline

    period = 1.0 / frequency
    per_period = max(_MIN_POINTS_PER_PERIOD, _POINTS_PER_HARMONIC_PERIOD * order)
    count = periods * per_period
    begin = end - periods * period
    grid = begin + np.arange(count) * (period / per_period)
    grid = np.clip(grid, time[0], time[-1])

    # fit the span and a few points around it
    first = max(int(np.searchsorted(time, begin, side="right")) - 4, 0)
    last = min(int(np.searchsorted(time, end, side="left")) + 4, time.size - 1)
    spline = CubicSpline(time[first:last + 1], values[first:last + 1])
    return grid, spline(grid)


def harmonic(time, values, frequency, start, stop, order=1) -> complex:
    """Complex peak amplitude X of one harmonic over whole periods in [start, stop].

    The harmonic is Re(X exp(j 2 pi order frequency t)) with t the record's
    own time, so the phase does not depend on the window.
    """
    if not isinstance(order, (int, np.integer)) or isinstance(order, bool) or order < 1:
        raise MeasureError(f"harmonic order must be a whole number of 1 or more (got {order!r})")
    time, values = _check_record(time, values)
    end, periods = _window(time, frequency, start, stop, int(order))
    grid, samples = _resample(time, values, end, periods, frequency, int(order))

    # correlate with the harmonic
    phasor = np.exp(-2j * np.pi * order * frequency * grid)
    return complex(2.0 * np.mean(samples * phasor))


def period_mean(time, values, frequency, start, stop) -> float:
    """Mean over the same whole periods that harmonic() uses."""
    time, values = _check_record(time, values)
    end, periods = _window(time, frequency, start, stop, 1)
    _, samples = _resample(time, values, end, periods, frequency, 1)
    return float(np.mean(samples))


def period_max(time, values, frequency, start, stop) -> float:
    """Largest value over the same whole periods that harmonic() uses.

    The spline samples are included so that a peak between two record
    points is not missed.
    """
    time, values = _check_record(time, values)
    end, periods = _window(time, frequency, start, stop, 1)
    _, samples = _resample(time, values, end, periods, frequency, 1)
    begin = end - periods / frequency
    inside = values[(time >= begin) & (time <= end)]
    peak = float(np.max(samples))
    return max(peak, float(np.max(inside))) if inside.size else peak


def emit(name: str, value: float) -> None:
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is not finite ({value})")
    print(f"{name} = {value:.8g}", flush=True)


def emit_all(figures: dict[str, float]) -> None:
    # Check every figure before printing, so that a failure prints none.
    for name, value in figures.items():
        if not math.isfinite(float(value)):
            raise MeasureError(f"figure {name} is not finite ({value})")
    for name, value in figures.items():
        emit(name, value)


def fail(program: str, reason: str, code: int = 1) -> int:
    print(f"{program}: error: {reason}", file=sys.stderr, flush=True)
    return code


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="waveform.py",
        description="Harmonic and mean of one column of a transient table over whole periods.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="""\
FILE is an ngspice wrdata table written with wr_singlescale and wr_vecnames.
The span measured is the largest whole number of periods inside the window
[START, STOP], and it ends at STOP. The time step of the table over the span
must not exceed 1/20 of the period of harmonic ORDER.

These figures are printed on stdout:
  amplitude   peak amplitude of harmonic ORDER
  phase_deg   phase of that harmonic as a cosine, referred to t = 0
  mean        mean of the column over the same span
""",
    )
    parser.add_argument("file", metavar="FILE", help="ngspice wrdata table whose first column is time")
    parser.add_argument("column", metavar="COLUMN", help="name of the real column to measure")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--stop", type=float, required=True, help="window stop in s")
    parser.add_argument("--order", type=int, default=1, help="harmonic order (default 1)")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.file)
        time = column(table, "time", args.file, complex_expected=False)
        values = column(table, args.column, args.file, complex_expected=False)
        amplitude = harmonic(time, values, args.frequency, args.start, args.stop, args.order)
        mean = period_mean(time, values, args.frequency, args.start, args.stop)
        emit_all({"amplitude": abs(amplitude), "phase_deg": math.degrees(np.angle(amplitude)), "mean": mean})
    except MeasureError as exc:
        return fail("waveform.py", str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())


def run_ngspice(folder: Path, name: str, text: str, expected: list[str],
                errors: re.Pattern, failure: type[Exception] = MeasureError) -> float:
    """Run NAME.sp in folder, check its log and outputs, and return its wall time in seconds.

    Every fault is raised as failure: a missing ngspice, a nonzero exit, a log
    line that errors matches, or an expected output not written. The run has
    no wall-clock limit of its own, since the bench's minutes in the sign-off
    configuration bound it.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in expected:
        (folder / output).unlink(missing_ok=True)
    started = time.monotonic()
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True
        )
    except FileNotFoundError:
        raise failure("ngspice not found") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise failure(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    error = errors.search(output)
    if error:
        line = output[error.start():].strip().splitlines()[0]
        raise failure(f"{deck}: ngspice reported {line!r}; see {log}")
    for output_name in expected:
        if not (folder / output_name).is_file():
            raise failure(f"{deck}: ngspice wrote no {output_name}; see {log}")
    return time.monotonic() - started
