"""Comla model parameter sets for every corner"""

from __future__ import annotations

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
CODES = ("00", "01", "10")
RECORDS = ROOT / "model" / "params"
RUNS = ROOT / "build" / "model"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def fit_one(corner: str, code: str) -> dict[str, str]:
    """Run the model bench at one corner and bo code, and keep its record."""
    out = RUNS / f"{corner}_bo{code}"
    print(f"params.py: fitting {corner}, bo {code} in {out.relative_to(ROOT)}", flush=True)
    started = time.monotonic()
    result = subprocess.run(
        ["signoff", "sim", "signoff/comla.toml", "model", "--corner", corner, "--out", str(out.relative_to(ROOT))],
        cwd=ROOT, env=os.environ | {"COMLA_BO": code}, capture_output=True, text=True,
    )
    seconds = time.monotonic() - started
    (RUNS / f"{corner}_bo{code}.log").write_text(result.stdout + result.stderr)
    run = out / "spec" / "model" / corner
    record = run / "params" / f"{corner}_bo{code}.txt"
    log = run / "command.log"
    if result.returncode != 0 or not record.is_file() or not log.is_file():
        raise RuntimeError(f"{corner}, bo {code}: the model bench failed; see {RUNS.relative_to(ROOT)}/{corner}_bo{code}.log")
    figures = dict(match.groups() for line in log.read_text().splitlines() if (match := FIGURE.match(line)))
    if "pout_error_db" not in figures:
        raise RuntimeError(f"{corner}, bo {code}: no pout_error_db in {log}")
    shutil.copyfile(record, RECORDS / record.name)
    print(f"params.py: {corner}, bo {code}: pout error {float(figures['pout_error_db']):.3f} dB in {seconds:.0f} s, "
          f"wrote model/params/{record.name}", flush=True)
    return {"corner": corner, "bo": code, "wall_s": f"{seconds:.0f}", **figures}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="params.py", description="Fit comla_pa at every corner and write model/params/.")
    parser.add_argument("--jobs", type=int, default=3, help="corners fitted at once, each with three ngspice runs (3)")
    parser.add_argument("--bo", nargs="+", choices=CODES, default=["00"], help="bo codes to fit (00)")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    RECORDS.mkdir(parents=True, exist_ok=True)
    RUNS.mkdir(parents=True, exist_ok=True)
    wanted = [(corner, code) for code in args.bo for corner in args.corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(fit_one, corner, code) for corner, code in wanted]
        failures, rows = [], []
        for future in futures:
            try:
                rows.append(future.result())
            except RuntimeError as exc:
                failures.append(str(exc))

    # write the summary of this run
    if rows:
        summary = RUNS / "params.csv"
        names = list(dict.fromkeys(name for row in rows for name in row))
        with summary.open("w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=names)
            writer.writeheader()
            writer.writerows(rows)
        print(f"params.py: figures in {summary.relative_to(ROOT)}", flush=True)
    for failure in failures:
        print(f"params.py: error: {failure}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
