"""PAE in back-off mode against full bias"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.drive import EXIT_UNSETTLED, SETTLE_LIMIT_DB, measure_stem, positive, read_params  # noqa: E402
from measure.waveform import MeasureError, emit_all, fail  # noqa: E402

BACKOFF_DB = 6.0
MATCH_DB = 0.3
SETTINGS = ("full", "bo01", "bo10")


def target_of(stem: str) -> float:
    """The output power that a back-off run aimed at, from its params file."""
    params = read_params(Path(stem + ".params"))
    if "target_dbm" not in params:
        raise MeasureError(f"{stem}.params: no target_dbm")
    return params["target_dbm"]


def best_setting(pae: dict[str, float]) -> str:
    """The back-off setting with the highest PAE."""
    if not pae:
        raise MeasureError("no back-off setting to compare")
    return max(pae, key=lambda name: pae[name])


def evaluate(compression: dict[str, float], runs: dict[str, dict[str, float]], targets: dict[str, float],
             match_db: float = MATCH_DB) -> dict[str, float]:
    """Figures of the compression run and the runs at each setting, keyed by their printed names."""
    target = compression["pout"] - BACKOFF_DB
    for name, aimed in targets.items():
        if abs(aimed - target) > 0.01:
            raise MeasureError(f"{name} aimed at {aimed:.4f} dBm, but the compression run gives {target:.4f} dBm")
    misses = {name: run["pout"] - target for name, run in runs.items()}
    worst = max(misses, key=lambda name: abs(misses[name]))
    if abs(misses[worst]) > match_db:
        raise MeasureError(f"{worst} delivers {runs[worst]['pout']:.3f} dBm, {misses[worst]:+.3f} dB from the "
                           f"{target:.3f} dBm target (at most {match_db:g} dB)")

    figures = {
        "pout_compression_dbm": compression["pout"],
        "pin_compression_dbm": compression["pin"],
        "vce_max_compression_v": compression["vce_max"],
        "target_dbm": target,
    }
    for name, run in runs.items():
        figures[f"pout_{name}_dbm"] = run["pout"]
        figures[f"pin_{name}_dbm"] = run["pin"]
        figures[f"pdc_{name}_mw"] = run["pdc"]
        figures[f"pae_{name}_pct"] = run["pae"]
        figures[f"vce_max_{name}_v"] = run["vce_max"]
        figures[f"settle_{name}_db"] = run["settle"]
    figures["pout_miss_db"] = abs(misses[worst])
    figures["vce_max_v"] = max([compression["vce_max"]] + [run["vce_max"] for run in runs.values()])
    figures["pae_full_pct"] = runs["full"]["pae"]
    backoff = {name: run["pae"] for name, run in runs.items() if name != "full"}
    figures["pae_pct"] = backoff[best_setting(backoff)]
    figures["pae_gain_ratio"] = figures["pae_pct"] / runs["full"]["pae"]
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="backoff.py",
        description="PAE at 6 dB below the compression output power, at full bias and in back-off.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog=f"""\
COMPRESSION is the stem of the run at the compression drive, and FULL, BO01
and BO10 those of the runs at full bias and at bo = 01 and 10. Each stem is
read as measure/drive.py reads it, and each back-off run's params file must
also give target_dbm, the output power that its drive was set for, which must
be {BACKOFF_DB:g} dB below the compression run's output power.

Printed, for S in compression, full, bo01 and bo10 where it applies:
  pout_S_dbm, pin_S_dbm, pdc_S_mw, pae_S_pct, vce_max_S_v, settle_S_db
  target_dbm         compression output power less {BACKOFF_DB:g} dB
  pout_miss_db       largest |pout - target| of the three runs
  vce_max_v          peak VCE of any HBT over all four runs
  pae_full_pct       PAE at full bias
  pae_pct            PAE of the better back-off setting
  pae_gain_ratio     pae_pct over pae_full_pct

The exit status is 1, with nothing printed, when a run cannot be measured or
misses the target by more than --match dB, and {EXIT_UNSETTLED} after printing when a
run has not settled (|settle| above {SETTLE_LIMIT_DB} dB).
""",
    )
    parser.add_argument("--frequency", type=positive(float), default=60e9, help="drive frequency in Hz (60e9)")
    parser.add_argument("--periods", type=positive(int), default=60, help="periods in each window (60)")
    parser.add_argument("--load", type=positive(float), default=50.0, help="load resistance in ohm (50)")
    parser.add_argument("--match", type=positive(float), default=MATCH_DB, help=f"largest output miss in dB ({MATCH_DB:g})")
    parser.add_argument("compression")
    parser.add_argument("full")
    parser.add_argument("bo01")
    parser.add_argument("bo10")
    args = parser.parse_args(argv)

    def measure(stem: str) -> dict[str, float]:
        return measure_stem(stem, args.frequency, args.periods, args.load)

    try:
        compression = measure(args.compression)
        stems = dict(zip(SETTINGS, (args.full, args.bo01, args.bo10)))
        runs = {name: measure(stem) for name, stem in stems.items()}
        targets = {name: target_of(stem) for name, stem in stems.items()}
        figures = evaluate(compression, runs, targets, args.match)
        emit_all(figures)
    except MeasureError as exc:
        return fail("backoff.py", str(exc))

    # check settling after printing
    everything = {"compression": compression, **runs}
    unsettled = [f"{name} ({run['settle']:+.3f} dB)" for name, run in everything.items()
                 if not abs(run["settle"]) <= SETTLE_LIMIT_DB]
    if unsettled:
        return fail("backoff.py", f"drive not settled, |pout - pout_early| above {SETTLE_LIMIT_DB} dB: "
                    f"{', '.join(unsettled)}", EXIT_UNSETTLED)
    return 0


if __name__ == "__main__":
    sys.exit(main())
