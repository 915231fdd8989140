"""Load-pull figures of the output stage"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.compression import one_db_point  # noqa: E402
from measure.device import load_line  # noqa: E402
from measure.drive import read_params  # noqa: E402
from measure.waveform import MeasureError, column, emit_all, fail, harmonic, parse_number, read_lines, read_table  # noqa: E402

FREQUENCY = 60e9
WINDOW_S = 0.5e-9
SETTLE_LIMIT_DB = 0.05
MIN_LEVELS = 3


def optimum_load(resistances, powers_dbm) -> tuple[float, int]:
    """Load of the most output power, refined by a parabola in log R.

    Returns the refined resistance and the index of the best sweep point
    in the order given.
    """
    resistance = np.asarray(resistances, dtype=float)
    power = np.asarray(powers_dbm, dtype=float)
    if resistance.ndim != 1 or resistance.shape != power.shape:
        raise MeasureError(f"loads and powers must be 1-D of equal length (got {resistance.shape} and {power.shape})")
    if resistance.size < 3:
        raise MeasureError(f"{resistance.size} loads, at least 3 are needed")
    if not (np.all(np.isfinite(resistance)) and np.all(np.isfinite(power))):
        raise MeasureError("loads or powers hold NaN or infinite values")
    if np.any(resistance <= 0):
        raise MeasureError("every load must be positive")

    # sort by load
    order = np.argsort(resistance)
    resistance, power = resistance[order], power[order]
    if np.any(np.diff(resistance) == 0):
        raise MeasureError("a load is given twice")

    # find the best interior point
    best = int(np.argmax(power))
    if best in (0, resistance.size - 1):
        raise MeasureError(
            f"output power is highest at the end of the sweep ({resistance[best]:.4g} ohm), "
            "so the optimum was not reached"
        )

    # fit the vertex
    x = np.log(resistance[best - 1:best + 2])
    a, b, _ = np.polyfit(x, power[best - 1:best + 2], 2)
    return float(np.exp(-b / (2 * a))), int(order[best])


def hand_load(swing_v, emitter_swing_a, emitter_idle_a, array_idle_a) -> tuple[float, float]:
    """Load-line optimum 2 V1 / Ipp of the array, and its current swing Ipp.

    V1 and the swing per emitter come from one emitter on its load line at
    1 dB compression. The array swings that much per emitter, so Ipp scales
    with the array's idle current over the emitter's.
    """
    for name, value in (("V1", swing_v), ("emitter swing", emitter_swing_a),
                        ("emitter idle current", emitter_idle_a), ("array idle current", array_idle_a)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value!r} is not positive")
    swing_pp = emitter_swing_a * array_idle_a / emitter_idle_a
    return 2.0 * swing_v / swing_pp, swing_pp


def level_power(path, resistance) -> float:
    """Fundamental load power in dBm over the last window, which must have settled.

    The table holds one v(stage_load*) column per group, and each group's
    load is the total resistance times the number of groups.
    """
    table = read_table(path)
    time = column(table, "time", path, complex_expected=False)
    names = [name for name in table if name.startswith("v(stage_load")]
    if not names:
        raise MeasureError(f"{path}: no v(stage_load*) column")
    end = float(time[-1])
    late = early = 0.0
    for name in names:
        voltage = column(table, name, path, complex_expected=False)
        try:
            late += abs(harmonic(time, voltage, FREQUENCY, end - WINDOW_S, end)) ** 2
            early += abs(harmonic(time, voltage, FREQUENCY, end - 2 * WINDOW_S, end - WINDOW_S)) ** 2
        except MeasureError as exc:
            raise MeasureError(f"{path}: {exc}") from None
    if late <= 0 or early <= 0:
        raise MeasureError(f"{path}: no fundamental across the loads")

    # reject a level whose load power still drifts
    drift = 10 * math.log10(late / early)
    if abs(drift) > SETTLE_LIMIT_DB:
        raise MeasureError(f"{path}: load power moves by {drift:+.3f} dB between the last two windows")
    return 10 * math.log10(late / (2 * len(names) * resistance) / 1e-3)


def read_sweep(folder) -> dict[float, list[tuple[float, Path]]]:
    """Drive levels of each load, keyed by load resistance."""
    path = Path(folder) / "sweep.txt"
    rows = read_lines(path)
    if not rows or rows[0][1] != ["load_ohm", "pin_dbm", "file"]:
        raise MeasureError(f"{path}: the first line must be the header 'load_ohm pin_dbm file'")
    sweep: dict[float, list[tuple[float, Path]]] = {}
    for number, fields in rows[1:]:
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected 3 fields (load_ohm pin_dbm file), found {len(fields)}")
        resistance = parse_number(fields[0], f"{path}:{number}")
        if resistance <= 0:
            raise MeasureError(f"{path}:{number}: load {resistance:g} ohm is not positive")
        pin = parse_number(fields[1], f"{path}:{number}")
        sweep.setdefault(resistance, []).append((pin, Path(folder) / fields[2]))
    if not sweep:
        raise MeasureError(f"{path}: no drive levels")
    for resistance, levels in sweep.items():
        if len(levels) < MIN_LEVELS:
            raise MeasureError(f"{path}: {resistance:g} ohm has {len(levels)} drive levels, at least {MIN_LEVELS} are needed")
    return sweep


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="loadpull.py",
        description="Swept-load optimum of the output stage against the load-line value.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="""\
FOLDER holds what bench/loadpull.sp writes:
  loadpull.params   idle_a (array idle current) and vce_idle_v
  sweep.txt         header 'load_ohm pin_dbm file', then one line per drive level
  steps.txt         the one-emitter load line, as the device bench writes it

Each level table holds time and one v(stage_load*) column per group, whose
load is the total times the number of groups. The fundamental power is taken
over the last 0.5 ns, and must agree with the 0.5 ns before within 0.05 dB.

These figures are printed on stdout:
  ropt_ohm          load of the most output power at 1 dB compression
  rhand_ohm         2 V1 / Ipp from the one-emitter load line
  ropt_error_pct    |ropt - rhand| / rhand
  op1db_best_dbm    output power at 1 dB compression at the best swept load
  v1_v              collector swing of one emitter at 1 dB compression
  ipp_ma            array current swing, the emitter's scaled by idle current
""",
    )
    parser.add_argument("folder", metavar="FOLDER", type=Path, help="run folder of the load-pull bench")
    args = parser.parse_args(argv)

    try:
        params = read_params(args.folder / "loadpull.params")
        if "idle_a" not in params:
            raise MeasureError(f"{args.folder / 'loadpull.params'}: no idle_a")

        # find the 1 dB point of every load
        loads, powers = [], []
        for resistance, levels in sorted(read_sweep(args.folder).items()):
            levels.sort()
            pin = np.array([level for level, _ in levels])
            pout = np.array([level_power(path, resistance) for _, path in levels])
            input_dbm, output_dbm = one_db_point(pin, pout)
            if input_dbm < pin[1]:
                raise MeasureError(f"{resistance:g} ohm compresses by 1 dB below its second drive level ({pin[1]:.2f} dBm)")
            print(f"loadpull.py: {resistance:g} ohm: OP1dB {output_dbm:.2f} dBm at {input_dbm:.2f} dBm", file=sys.stderr)
            loads.append(resistance)
            powers.append(output_dbm)
        ropt, best = optimum_load(loads, powers)

        # take V1 and the swing from one emitter at 1 dB compression
        steps = load_line(args.folder)
        drive_db, step_dbm = steps[:, 0], steps[:, 1]
        input_db, _ = one_db_point(drive_db, step_dbm)
        swing = float(np.interp(input_db, drive_db, steps[:, 3]))
        amplitude = float(np.interp(input_db, drive_db, steps[:, 5]))
        emitter_idle = float(steps[0, 4])
        rhand, swing_pp = hand_load(amplitude, swing, emitter_idle, params["idle_a"])
        print(
            f"loadpull.py: one emitter swings {swing * 1e3:.3g} mA and {amplitude:.3g} V at 1 dB compression "
            f"from {emitter_idle * 1e3:.3g} mA; array idle {params['idle_a'] * 1e3:.4g} mA",
            file=sys.stderr,
        )

        emit_all({
            "ropt_ohm": ropt,
            "rhand_ohm": rhand,
            "ropt_error_pct": 100.0 * abs(ropt - rhand) / rhand,
            "op1db_best_dbm": powers[best],
            "v1_v": amplitude,
            "ipp_ma": swing_pp * 1e3,
        })
    except MeasureError as exc:
        return fail("loadpull.py", str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
