"""Drive transient figures"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import (  # noqa: E402
    MeasureError,
    column,
    emit_all,
    fail,
    harmonic,
    parse_number,
    period_max,
    period_mean,
    read_lines,
    read_table,
)

SETTLE_LIMIT_DB = 0.05
EXIT_UNSETTLED = 3
_SUFFIX = re.compile(r"[A-Za-z0-9_]+")


def parse_target(argument: str) -> tuple[str, str]:
    if ":" not in argument:
        return argument, ""
    stem, _, suffix = argument.rpartition(":")
    if not stem:
        raise MeasureError(f"{argument!r}: empty stem")
    if not _SUFFIX.fullmatch(suffix):
        raise MeasureError(f"{argument!r}: suffix must be letters, digits or '_' (got {suffix!r})")
    return stem, suffix


def read_params(path) -> dict[str, float]:
    params: dict[str, float] = {}
    for number, fields in read_lines(path):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', found {len(fields)} fields")
        name, value = fields
        if name in params:
            raise MeasureError(f"{path}:{number}: {name!r} given twice")
        params[name] = parse_number(value, f"{path}:{number}")
    return params


def measure_stem(stem: str, frequency: float, periods: int, load: float) -> dict[str, float]:
    """Figures of one drive run, keyed by name without suffix or unit."""
    table_path = Path(stem + ".txt")
    params_path = Path(stem + ".params")
    params = read_params(params_path)
    if "pin_dbm" not in params:
        raise MeasureError(f"{params_path}: no pin_dbm")

    # read the record
    table = read_table(table_path)
    first = next(iter(table))
    if first != "time":
        raise MeasureError(f"{table_path}: first column is {first!r}, 'time' expected (a transient table)")
    time = column(table, "time", table_path, complex_expected=False)
    vout = column(table, "v(rfout)", table_path, complex_expected=False)
    supplies = [name for name in table if name.startswith("p_")]
    collectors = [name for name in table if name.startswith("vce")]
    if not supplies:
        raise MeasureError(f"{table_path}: no p_* (supply power) column")
    if not collectors:
        raise MeasureError(f"{table_path}: no vce* column")
    if "tstop" in params and time[-1] < params["tstop"] * (1 - 1e-8):
        raise MeasureError(
            f"{table_path}: record ends at {time[-1]:.9g} s, before tstop = {params['tstop']:.9g} s (truncated)"
        )

    # place W2 at the end and W1 before it
    period = 1.0 / frequency
    end = float(time[-1])
    w2 = (end - periods * period, end)
    w1 = (end - 2 * periods * period, end - periods * period)
    if w1[0] < time[0] - 1e-6 * period:
        raise MeasureError(
            f"{table_path}: record spans {(end - time[0]) / period:.2f} periods, "
            f"2 x {periods} are needed for W1 and W2"
        )
    print(
        f"drive.py: {stem}: {time.size} points to {end:.6g} s; W1 {w1[0]:.6g}..{w1[1]:.6g} s, "
        f"W2 {w2[0]:.6g}..{w2[1]:.6g} s; supplies {', '.join(supplies)}",
        file=sys.stderr,
    )

    # measure both windows
    try:
        v_late = harmonic(time, vout, frequency, *w2)
        v_early = harmonic(time, vout, frequency, *w1)
        pdc = sum(period_mean(time, column(table, name, table_path, False), frequency, *w2) for name in supplies)
        vce_max = max(
            period_max(time, column(table, name, table_path, False), frequency, w1[0], w2[1])
            for name in collectors
        )
    except MeasureError as exc:
        raise MeasureError(f"{table_path}: {exc}") from None

    # convert to power
    if abs(v_late) == 0 or abs(v_early) == 0:
        raise MeasureError(f"{table_path}: no fundamental in v(rfout)")
    if pdc <= 0:
        raise MeasureError(
            f"{table_path}: DC power {pdc * 1e3:.6g} mW is not positive (p_* must be power drawn, positive)"
        )
    pout_w = abs(v_late) ** 2 / (2.0 * load)
    pout_early_w = abs(v_early) ** 2 / (2.0 * load)
    pin_w = 1e-3 * 10.0 ** (params["pin_dbm"] / 10.0)
    pout_dbm = 10.0 * math.log10(pout_w / 1e-3)
    pout_early_dbm = 10.0 * math.log10(pout_early_w / 1e-3)

    # The gain is referred to the available source power, so it is the
    # transducer gain and includes the loss from any input mismatch.
    return {
        "pout": pout_dbm,
        "pout_early": pout_early_dbm,
        "settle": pout_dbm - pout_early_dbm,
        "vce_max": vce_max,
        "pdc": pdc * 1e3,
        "pin": params["pin_dbm"],
        "pae": 100.0 * (pout_w - pin_w) / pdc,
        "gain": pout_dbm - params["pin_dbm"],
    }


_UNITS = {
    "pout": "dbm",
    "pout_early": "dbm",
    "settle": "db",
    "vce_max": "v",
    "pdc": "mw",
    "pin": "dbm",
    "pae": "pct",
    "gain": "db",
}


def named(figures: dict[str, float], suffix: str) -> dict[str, float]:
    return {f"{key}{suffix}_{_UNITS[key]}": value for key, value in figures.items()}


def positive(kind):
    """Argument type that accepts only finite positive values of kind."""

    def convert(text: str):
        try:
            value = kind(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a {kind.__name__}") from None
        if not (math.isfinite(value) and value > 0):
            raise argparse.ArgumentTypeError(f"{text!r} must be positive")
        return value

    return convert


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="drive.py",
        description="Single-tone drive transient figures.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog=f"""\
Each STEM names two files. STEM.txt is an ngspice wrdata transient table, and
STEM.params holds "name value" lines. The params file must give pin_dbm, the
available source power in dBm. If it also gives tstop, the record must reach
that time.

The table must contain these columns:
  v(rfout)   output voltage across the load
  p_*        power drawn from each supply or reference pin, positive when drawn
  vce*       collector-emitter voltage of each transistor

W2 is the last PERIODS whole periods of the record, and W1 is the PERIODS
periods before W2. These figures are printed on stdout for every stem, with
SUFFIX placed at {{S}}:
  pout{{S}}_dbm         fundamental output power in W2
  pout_early{{S}}_dbm   fundamental output power in W1
  settle{{S}}_db        pout minus pout_early
  vce_max{{S}}_v        peak of the vce* columns over W1 and W2
  pdc{{S}}_mw           sum of the p_* column means over W2
  pin{{S}}_dbm          available input power from STEM.params
  pae{{S}}_pct          100 (Pout - Pin) / PDC
  gain{{S}}_db          pout minus pin, the transducer gain

The exit status is 0 when every drive has settled and 1 when an input cannot
be measured, in which case nothing is printed. It is {EXIT_UNSETTLED} when the figures
are printed but some drive has not settled (|settle| above {SETTLE_LIMIT_DB} dB).
""",
    )
    parser.add_argument("--frequency", type=positive(float), default=60e9, help="drive frequency in Hz (60e9)")
    parser.add_argument("--periods", type=positive(int), default=60, help="periods in each window (60)")
    parser.add_argument("--load", type=positive(float), default=50.0, help="load resistance in ohm (50)")
    parser.add_argument("targets", nargs="+", metavar="STEM[:SUFFIX]", help="reads STEM.txt and STEM.params")
    args = parser.parse_args(argv)

    try:
        # check the suffixes
        targets = [parse_target(argument) for argument in args.targets]
        suffixes = [suffix for _, suffix in targets]
        for suffix in suffixes:
            if suffixes.count(suffix) > 1:
                raise MeasureError(f"suffix {suffix!r} given to more than one stem; the figures would clash")

        # Measure every stem before printing, so that a bad input prints nothing.
        results = []
        for stem, suffix in targets:
            figures = measure_stem(stem, args.frequency, args.periods, args.load)
            results.append((stem, suffix, figures))
        for _, suffix, figures in results:
            if not all(math.isfinite(value) for value in figures.values()):
                raise MeasureError(f"non-finite figure for suffix {suffix!r}")

        # print the figures
        for _, suffix, figures in results:
            emit_all(named(figures, suffix))
    except MeasureError as exc:
        return fail("drive.py", str(exc))

    # check settling after printing
    unsettled = [
        f"{stem} ({figures['settle']:+.3f} dB)"
        for stem, _, figures in results
        if not abs(figures["settle"]) <= SETTLE_LIMIT_DB
    ]
    if unsettled:
        return fail(
            "drive.py",
            f"drive not settled, |pout - pout_early| above {SETTLE_LIMIT_DB} dB: {', '.join(unsettled)}",
            EXIT_UNSETTLED,
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
