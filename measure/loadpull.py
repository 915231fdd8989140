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


def level_power(path, resistance, prefix="v(stage_load") -> float:
    """Fundamental load power in dBm over the last window, which must have settled.

    The table holds one column per group whose name starts with prefix, and
    each group's load is the total resistance times the number of groups.
    """
    table = read_table(path)
    time = column(table, "time", path, complex_expected=False)
    names = [name for name in table if name.startswith(prefix)]
    if not names:
        raise MeasureError(f"{path}: no {prefix}*) column")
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


def read_sweep(folder) -> dict[float, list[tuple[float, float, Path]]]:
    """Drive levels of each load, keyed by load resistance.

    Each level is the array's available input power in dBm, the emitter's
    drive amplitude in V and the level's table.
    """
    path = Path(folder) / "sweep.txt"
    rows = read_lines(path)
    header = ["load_ohm", "pin_dbm", "emitter_v", "file"]
    if not rows or rows[0][1] != header:
        raise MeasureError(f"{path}: the first line must be the header '{' '.join(header)}'")
    sweep: dict[float, list[tuple[float, float, Path]]] = {}
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: expected {len(header)} fields ({' '.join(header)}), found {len(fields)}")
        resistance = parse_number(fields[0], f"{path}:{number}")
        if resistance <= 0:
            raise MeasureError(f"{path}:{number}: load {resistance:g} ohm is not positive")
        pin = parse_number(fields[1], f"{path}:{number}")
        amplitude = parse_number(fields[2], f"{path}:{number}")
        if amplitude <= 0:
            raise MeasureError(f"{path}:{number}: emitter drive {amplitude:g} V is not positive")
        sweep.setdefault(resistance, []).append((pin, amplitude, Path(folder) / fields[3]))
    if not sweep:
        raise MeasureError(f"{path}: no drive levels")
    for resistance, levels in sweep.items():
        if len(levels) < MIN_LEVELS:
            raise MeasureError(f"{path}: {resistance:g} ohm has {len(levels)} drive levels, at least {MIN_LEVELS} are needed")
    return sweep


def compression_point(drive_db, pout_dbm, what) -> float:
    """Output power at 1 dB compression, placed above the second drive level."""
    input_db, output_dbm = one_db_point(drive_db, pout_dbm)
    if input_db < drive_db[1]:
        raise MeasureError(f"{what} compresses by 1 dB below its second drive level ({drive_db[1]:.2f})")
    return output_dbm


def compression_curves(folder) -> tuple[list[float], list[float], list[float], float]:
    """OP1dB of the array and of the emitter at each swept load.

    Returns the loads (ohm, rising), the array's and the emitter's output
    power at 1 dB compression (dBm, the emitter's on units times each load),
    and the number of units, idle_a over emitter_idle_a.
    """
    folder = Path(folder)
    params = read_params(folder / "loadpull.params")
    for name in ("idle_a", "emitter_idle_a"):
        if not params.get(name, 0) > 0:
            raise MeasureError(f"{folder / 'loadpull.params'}: no positive {name}")
    units = params["idle_a"] / params["emitter_idle_a"]

    # find the 1 dB point of the array and of the emitter at every load
    loads, array_dbm, emitter_dbm = [], [], []
    for resistance, levels in sorted(read_sweep(folder).items()):
        levels.sort()
        pin = np.array([level for level, _, _ in levels])
        drive_db = np.array([20 * math.log10(amplitude) for _, amplitude, _ in levels])
        array_pout = np.array([level_power(path, resistance) for _, _, path in levels])
        emitter_pout = np.array([level_power(path, units * resistance, "v(emitter_load") for _, _, path in levels])
        loads.append(resistance)
        array_dbm.append(compression_point(pin, array_pout, f"the array on {resistance:g} ohm"))
        emitter_dbm.append(compression_point(drive_db, emitter_pout, f"the emitter on {units * resistance:.4g} ohm"))
        print(
            f"loadpull.py: {resistance:g} ohm: array OP1dB {array_dbm[-1]:.2f} dBm, "
            f"emitter on {units * resistance:.4g} ohm {emitter_dbm[-1]:.2f} dBm",
            file=sys.stderr,
        )
    return loads, array_dbm, emitter_dbm, units


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="loadpull.py",
        description="Swept-load optimum of the output stage against one emitter's, scaled by the unit count.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="""\
FOLDER holds what bench/loadpull.sp writes:
  loadpull.params   idle_a (array idle current) and emitter_idle_a
  sweep.txt         header 'load_ohm pin_dbm emitter_v file', then one line per
                    drive level: the array's load and available input power,
                    the emitter's drive amplitude and the level's table

Each level table holds time, one v(stage_load*) column per group, whose load
is the total times the number of groups, and v(emitter_load), whose load is
the total times the number of units (idle_a over emitter_idle_a). Each power
is the fundamental over the last 0.5 ns, which must agree with the 0.5 ns
before within 0.05 dB.

The load-line value R_LOPT = 2 V1 / Ipp of the array is one emitter's optimum
load divided by the number of units, since the array is sized as that many
emitters on that load line.

These figures are printed on stdout:
  ropt_ohm              array load of the most output power at 1 dB compression
  rhand_ohm             the emitter's optimum load over the number of units
  ropt_error_pct        |ropt - rhand| / rhand
  op1db_best_dbm        array output power at 1 dB compression at its best load
  emitter_optimum_ohm   the emitter's optimum load
  emitter_op1db_dbm     the emitter's output power at 1 dB compression there
  units                 idle_a over emitter_idle_a
""",
    )
    parser.add_argument("folder", metavar="FOLDER", type=Path, help="run folder of the load-pull bench")
    args = parser.parse_args(argv)

    try:
        loads, array_dbm, emitter_dbm, units = compression_curves(args.folder)

        # compare the optima
        ropt, best = optimum_load(loads, array_dbm)
        emitter_ohm, emitter_best = optimum_load([units * load for load in loads], emitter_dbm)
        rhand = emitter_ohm / units
        emit_all({
            "ropt_ohm": ropt,
            "rhand_ohm": rhand,
            "ropt_error_pct": 100.0 * abs(ropt - rhand) / rhand,
            "op1db_best_dbm": array_dbm[best],
            "emitter_optimum_ohm": emitter_ohm,
            "emitter_op1db_dbm": emitter_dbm[emitter_best],
            "units": units,
        })
    except MeasureError as exc:
        return fail("loadpull.py", str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
