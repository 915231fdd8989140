"""Two-port S-parameter figures"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import MeasureError, column, emit_all, fail, read_table  # noqa: E402

Z0 = 50.0
CENTRE_HZ = 60e9
BAND_HZ = (57e9, 64e9)
STABILITY_HZ = (1e9, 150e9)
MIN_BAND_POINTS = 3

# slack for frequencies printed with 9 significant digits
_REL = 1e-8


def read_run(path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    table = read_table(path)
    first = next(iter(table))
    if first != "frequency":
        raise MeasureError(f"{path}: first column is {first!r}, 'frequency' expected (an AC table)")
    frequency = column(table, "frequency", path, complex_expected=False)
    v1 = column(table, "v1", path, complex_expected=True)
    v2 = column(table, "v2", path, complex_expected=True)

    # check the grid
    if frequency.size < 2:
        raise MeasureError(f"{path}: {frequency.size} frequency point, at least 2 are needed")
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies must be positive (first is {frequency[0]:g} Hz)")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: frequency not strictly increasing at point {bad + 1} ({frequency[bad]:g} Hz)")
    return frequency, v1, v2


def network_from_runs(port1_file, port2_file) -> skrf.Network:
    f1, v1_a, v2_a = read_run(port1_file)
    f2, v1_b, v2_b = read_run(port2_file)
    if f1.size != f2.size or not np.allclose(f1, f2, rtol=_REL, atol=0.0):
        raise MeasureError(
            f"{port1_file} and {port2_file} have different frequency grids "
            f"({f1.size} points {f1[0]:g}..{f1[-1]:g} Hz, {f2.size} points {f2[0]:g}..{f2[-1]:g} Hz)"
        )

    # Each run drives one port from a 1 V EMF behind 50 ohm and ends the
    # other in 50 ohm. The incident wave is then 0.5 V, so S11 = 2 v1 - 1
    # and S21 = 2 v2 with port 1 driven, and likewise with port 2 driven.
    s = np.empty((f1.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * v1_a - 1.0
    s[:, 1, 0] = 2.0 * v2_a
    s[:, 1, 1] = 2.0 * v2_b - 1.0
    s[:, 0, 1] = 2.0 * v1_b
    return skrf.Network(frequency=skrf.Frequency.from_f(f1, unit="Hz"), s=s, z0=Z0, name="comla")


def _check_covers(network: skrf.Network, low: float, high: float, what: str) -> None:
    f = network.f
    if f[0] > low * (1 + _REL) or f[-1] < high * (1 - _REL):
        raise MeasureError(
            f"frequency grid {f[0]:g}..{f[-1]:g} Hz does not span {low:g}..{high:g} Hz ({what})"
        )


def over_range(network: skrf.Network, low: float, high: float, what: str) -> skrf.Network:
    """The network at its grid points in [low, high] and at both ends.

    Between grid points the network is interpolated linearly in magnitude
    and unwrapped phase.
    """
    _check_covers(network, low, high, what)
    f = network.f
    inside = f[(f >= low * (1 - _REL)) & (f <= high * (1 + _REL))]
    points = np.unique(np.clip(np.concatenate(([low, high], inside)), f[0], f[-1]))
    return network.interpolate(skrf.Frequency.from_f(points, unit="Hz"), coords="polar", kind="linear")


def at_frequency(network: skrf.Network, frequency: float, what: str) -> np.ndarray:
    _check_covers(network, frequency, frequency, what)
    point = np.clip([frequency], network.f[0], network.f[-1])
    return network.interpolate(skrf.Frequency.from_f(point, unit="Hz"), coords="polar", kind="linear").s[0]


def _db(value) -> np.ndarray:
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(value))


def figures(network: skrf.Network) -> dict[str, float]:
    # check the grid
    _check_covers(network, *STABILITY_HZ, "stability range")
    f = network.f
    in_band = np.count_nonzero((f >= BAND_HZ[0] * (1 - _REL)) & (f <= BAND_HZ[1] * (1 + _REL)))
    if in_band < MIN_BAND_POINTS:
        raise MeasureError(
            f"{in_band} grid points from {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz, at least {MIN_BAND_POINTS} are needed"
        )

    # evaluate the figures
    centre = at_frequency(network, CENTRE_HZ, "60 GHz figures")
    band = over_range(network, *BAND_HZ, "band")
    wide = over_range(network, *STABILITY_HZ, "stability range")
    k = wide.stability
    if np.any(np.isnan(k)):
        raise MeasureError("Rollett K is NaN at some frequency")
    delta = np.abs(wide.s[:, 0, 0] * wide.s[:, 1, 1] - wide.s[:, 0, 1] * wide.s[:, 1, 0])

    # find the peak of S21 on the grid itself
    s21_grid = _db(network.s[:, 1, 0])
    peak = int(np.argmax(s21_grid))

    # report where the worst values lie
    k_at = wide.f[int(np.argmin(k))]
    delta_at = wide.f[int(np.argmax(delta))]
    s11_band = _db(band.s[:, 0, 0])
    print(
        f"sparam.py: {f.size} points {f[0]:g}..{f[-1]:g} Hz; worst S11 in band at "
        f"{band.f[int(np.argmax(s11_band))]:g} Hz, least K at {k_at:g} Hz, largest |delta| at {delta_at:g} Hz",
        file=sys.stderr,
    )
    return {
        "s21_60g_db": float(_db(centre[1, 0])),
        "s11_band_db": float(np.max(s11_band)),
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(delta)),
        "s22_60g_db": float(_db(centre[1, 1])),
        "s21_peak_db": float(s21_grid[peak]),
        "s21_peak_ghz": float(f[peak] / 1e9),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="sparam.py",
        description="Two-port S-parameters from two 50 ohm AC runs.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="""\
Each run drives one port from a 1 V EMF (ac 1) behind 50 ohm and ends the
other port in 50 ohm. Its ngspice wrdata table holds the complex port
voltages v1 and v2 against frequency. Both runs must use the same grid,
which must span 1 to 150 GHz with at least 3 points from 57 to 64 GHz.

These figures are printed on stdout:
  s21_60g_db    S21 at 60 GHz
  s11_band_db   largest |S11| from 57 to 64 GHz
  k_min         least Rollett K from 1 to 150 GHz
  delta_max     largest |S11 S22 - S12 S21| from 1 to 150 GHz
  s22_60g_db    S22 at 60 GHz
  s21_peak_db   largest S21 at a grid point
  s21_peak_ghz  frequency of that point

Between grid points the network is interpolated linearly in magnitude and
unwrapped phase. The worst value over a range includes both of its ends.
""",
    )
    parser.add_argument("port1_file", metavar="PORT1_FILE", help="AC table (frequency, v1, v2) with port 1 driven")
    parser.add_argument("port2_file", metavar="PORT2_FILE", help="AC table (frequency, v1, v2) with port 2 driven")
    parser.add_argument("--touchstone", metavar="OUT.s2p", help="also write the network to this Touchstone file")
    args = parser.parse_args(argv)

    try:
        network = network_from_runs(args.port1_file, args.port2_file)
        results = figures(network)

        # write the Touchstone file
        if args.touchstone:
            text = network.write_touchstone(return_string=True, form="ri")
            try:
                Path(args.touchstone).write_text(text)
            except OSError as exc:
                raise MeasureError(f"{args.touchstone}: cannot write ({exc.strerror})") from None
            print(f"sparam.py: wrote {args.touchstone}", file=sys.stderr)
        emit_all(results)
    except MeasureError as exc:
        return fail("sparam.py", str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
