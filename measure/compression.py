"""1 dB compression point"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import MeasureError, emit_all, fail, parse_number, read_lines  # noqa: E402


def one_db_point(pin_dbm, pout_dbm) -> tuple[float, float]:
    """Input and output power where the gain is 1 dB below the gain at the lowest drive.

    The first crossing of 1 dB is interpolated linearly in dB between the
    two sweep points around it.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)

    # check the sweep
    if pin.ndim != 1 or pout.ndim != 1 or pin.shape != pout.shape:
        raise MeasureError(f"pin and pout must be 1-D of equal length (got {pin.shape} and {pout.shape})")
    if pin.size < 3:
        raise MeasureError(f"sweep has {pin.size} points, at least 3 are needed")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasureError("sweep holds NaN or infinite values")
    if np.any(np.diff(pin) <= 0):
        bad = int(np.argmax(np.diff(pin) <= 0)) + 1
        raise MeasureError(f"input power is not strictly increasing at point {bad + 1} ({pin[bad]:g} dBm)")

    # find the first point at 1 dB
    gain = pout[0] - pin[0]
    compression = gain + pin - pout
    reached = np.nonzero(compression >= 1.0)[0]
    if reached.size == 0:
        raise MeasureError(
            f"compression never reaches 1 dB (largest {compression.max():.3f} dB at {pin[np.argmax(compression)]:g} dBm)"
        )

    # Interpolate from the point below. The lowest drive has no
    # compression by definition, so that point always exists.
    upper = int(reached[0])
    lower = upper - 1
    fraction = (1.0 - compression[lower]) / (compression[upper] - compression[lower])
    input_dbm = pin[lower] + fraction * (pin[upper] - pin[lower])
    output_dbm = pout[lower] + fraction * (pout[upper] - pout[lower])
    return float(input_dbm), float(output_dbm)


def read_sweep(path) -> tuple[np.ndarray, np.ndarray]:
    pin, pout = [], []
    for number, fields in read_lines(path):
        # drop a trailing comment
        fields = " ".join(fields).split("#", 1)[0].split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 2 fields (pin_dbm pout_dbm), found {len(fields)}")
        pin.append(parse_number(fields[0], f"{path}:{number}"))
        pout.append(parse_number(fields[1], f"{path}:{number}"))
    return np.array(pin), np.array(pout)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="compression.py",
        description="1 dB compression point of a drive sweep.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="""\
SWEEP holds one "pin_dbm pout_dbm" pair a line, with the input powers strictly
increasing. Blank lines and # comments are allowed. The small-signal gain is
taken at the lowest drive.

These figures are printed on stdout:
  ip1db_dbm   input power where the gain has dropped by 1 dB
  op1db_dbm   output power at that drive
""",
    )
    parser.add_argument("sweep", metavar="SWEEP", help="file of 'pin_dbm pout_dbm' lines, pin strictly increasing")
    args = parser.parse_args(argv)

    try:
        pin, pout = read_sweep(args.sweep)
        print(f"compression.py: {pin.size} sweep points read from {args.sweep}", file=sys.stderr)
        input_dbm, output_dbm = one_db_point(pin, pout)
        emit_all({"ip1db_dbm": input_dbm, "op1db_dbm": output_dbm})
    except MeasureError as exc:
        return fail("compression.py", str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
