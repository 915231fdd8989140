"""Device figures of one npn13G2 emitter"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.compression import one_db_point  # noqa: E402
from measure.waveform import MeasureError, column, emit_all, fail, harmonic, parse_number, period_mean, read_lines, read_table  # noqa: E402

FREQUENCY = 60e9


def peak_ft(path):
    """Collector current and fT at the top of the fT curve.

    The top is found by a parabola through the highest point and its two neighbours.
    """
    # check the header line
    rows = read_lines(path)
    if not rows or rows[0][1] != ["ic_a", "ft_hz"]:
        raise MeasureError(f"{path}: the first line must be the header 'ic_a ft_hz'")
    rows = rows[1:]
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} bias points, at least 3 are needed")
    for number, fields in rows:
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 2 fields (ic_a ft_hz), found {len(fields)}")
    current = np.array([parse_number(fields[0], f"{path}:{number}") for number, fields in rows])
    ft = np.array([parse_number(fields[1], f"{path}:{number}") for number, fields in rows])
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise MeasureError(f"{path}: the collector currents must be positive and rising")
    top = int(np.argmax(ft))
    if top in (0, len(ft) - 1):
        raise MeasureError(f"{path}: fT is highest at the end of the sweep ({current[top] * 1e3:.3g} mA), so its peak was not reached")

    # Fit fT against log current, where the curve is nearly symmetric.
    x = np.log(current[top - 1:top + 2])
    a, b, c = np.polyfit(x, ft[top - 1:top + 2], 2)
    peak = -b / (2 * a)
    return float(np.exp(peak)), float(c - b * b / (4 * a)), current, ft


def ft_at(target, current, ft):
    """fT at one collector current, interpolated in log current inside the sweep."""
    if not current[0] <= target <= current[-1]:
        raise MeasureError(f"the sweep ({current[0] * 1e3:.3g} to {current[-1] * 1e3:.3g} mA) does not reach {target * 1e3:.3g} mA")
    return float(np.interp(np.log(target), np.log(current), ft))


def load_line(folder):
    """Figures of every drive step over its last nanosecond.

    Each row holds the drive in dB, the output power in dBm, the lowest VCE,
    the collector current swing and mean, and the fundamental VCE amplitude.
    """
    # read the load resistance
    rows = read_lines(folder / "steps.txt")
    if not rows or rows[0][1][:1] != ["load_ohm"] or len(rows[0][1]) != 2:
        raise MeasureError(f"{folder / 'steps.txt'}: the first line must give load_ohm")
    resistance = parse_number(rows[0][1][1], "steps.txt:1")
    if resistance <= 0:
        raise MeasureError(f"{folder / 'steps.txt'}: load_ohm must be positive, not {resistance:g}")
    rows = rows[1:]
    if len(rows) < 3:
        raise MeasureError(f"{folder / 'steps.txt'}: {len(rows)} drive steps, at least 3 are needed")

    # measure every step
    steps = []
    for number, fields in rows:
        if len(fields) != 2:
            raise MeasureError(f"steps.txt:{number}: expected 2 fields (amplitude_v file), found {len(fields)}")
        amplitude = parse_number(fields[0], f"steps.txt:{number}")
        table = read_table(folder / fields[1])
        time = column(table, "time", fields[1], False)
        start, stop = time[-1] - 1e-9, time[-1]
        load = harmonic(time, column(table, "v(load)", fields[1], False), FREQUENCY, start, stop)
        vce = column(table, "vce", fields[1], False)
        current = column(table, "ic", fields[1], False)
        window = time >= start
        steps.append((
            20 * np.log10(amplitude),
            10 * np.log10(abs(load) ** 2 / 2 / resistance / 1e-3),
            vce[window].min(),
            current[window].max() - current[window].min(),
            period_mean(time, current, FREQUENCY, start, stop),
            abs(harmonic(time, vce, FREQUENCY, start, stop)),
        ))
    return np.array(steps)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="device.py",
        description="Figures of one npn13G2 emitter from the device bench.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="""\
FOLDER must contain the files that the device bench writes:
  ft.txt      a header line, then the collector current (A) and fT (Hz)
              per bias point
  steps.txt   "load_ohm R" on the first line, then the drive amplitude (V) and
              the name of its transient table per drive step

Each step table is an ngspice wrdata table with the columns time, v(load), vce
and ic. Every step is measured over its last nanosecond at 60 GHz, and the
load-line figures are interpolated to the drive of 1 dB compression.

These figures are printed on stdout:
  ipft_ma             collector current at the peak of fT
  ft_peak_ghz         peak fT
  ft_1ma_ghz          fT at 1 mA, interpolated in log current
  op1db_emitter_dbm   output power at 1 dB compression
  knee_v              lowest VCE
  v1_v                fundamental VCE amplitude
  ipp_ma              peak-to-peak collector current
  idc_ma              mean collector current
  swing_ratio         ipp_ma over idc_ma
""",
    )
    parser.add_argument("folder", metavar="FOLDER", type=Path, help="folder with ft.txt, steps.txt and the step tables")
    args = parser.parse_args(argv)

    try:
        # find the fT peak
        ipft, ftpeak, current, ft = peak_ft(args.folder / "ft.txt")
        print(f"device.py: fT peaks at {ftpeak / 1e9:.0f} GHz at {ipft * 1e3:.2f} mA", file=sys.stderr)

        # find the 1 dB drive
        steps = load_line(args.folder)
        drive_db, pout_dbm = steps[:, 0], steps[:, 1]
        input_db, output_dbm = one_db_point(drive_db, pout_dbm)

        # interpolate to the 1 dB drive
        at = [float(np.interp(input_db, drive_db, steps[:, index])) for index in range(2, 6)]
        knee, swing, mean, amplitude = at
        emit_all({
            "ipft_ma": ipft * 1e3,
            "ft_peak_ghz": ftpeak / 1e9,
            "ft_1ma_ghz": ft_at(1e-3, current, ft) / 1e9,
            "op1db_emitter_dbm": output_dbm,
            "knee_v": knee,
            "v1_v": amplitude,
            "ipp_ma": swing * 1e3,
            "idc_ma": mean * 1e3,
            "swing_ratio": swing / mean,
        })
    except MeasureError as error:
        return fail("device.py", str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
