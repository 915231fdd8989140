"""Comla crossing runs outside the corners"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from derived import simulate, write_config

# Crossings that the specification's ranges allow: the supply at the other
# end of its range, and passives against transistors.
CROSSINGS = {
    "slow_cold_1v05": dict(process="ss", vdd=1.05, temp=0, res="wcs", cap="wcs", hbt="wcs", vddl=1.08),
    "fast_hot_0v95": dict(process="ff", vdd=0.95, temp=85, res="bcs", cap="bcs", hbt="bcs", vddl=1.32),
    "slow_hot_fast_passives": dict(process="ss", vdd=0.95, temp=85, res="bcs", cap="bcs", hbt="wcs", vddl=1.08),
    "fast_cold_slow_passives": dict(process="ff", vdd=1.05, temp=0, res="wcs", cap="wcs", hbt="bcs", vddl=1.32),
}

# A power-up from exactly zero, at the typical corner, in the cold at
# typical process, and at both cold corners.
ZERO_START = {
    "typical_cold": dict(process="tt", vdd=1.0, temp=0, vddl=1.2),
}

CONFIG = Path("build/crossings/crossings.toml")


def corner_text():
    """One [[corner]] table per crossing."""
    lines = []
    for name, corner in {**CROSSINGS, **ZERO_START}.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{corner["process"]}"',
                  f'vdd = {corner["vdd"]}', f'temp = {corner["temp"]}']
        lines += [f'{key} = "{corner[key]}"' for key in ("res", "cap", "hbt") if key in corner]
        lines += [f'params = {{vddl = {corner["vddl"]}}}', ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--zero", nargs="*", default=[], help="power-up benches also run from exactly zero")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="runs side by side")
    args = parser.parse_args()

    write_config(CONFIG, corner_text(), "scripts/crossings.py")
    jobs = [(bench, corner, []) for corner in CROSSINGS for bench in args.benches]
    for bench in args.zero:
        jobs += [(bench, corner, ["--at", "standing=0"]) for corner in ("tt", *ZERO_START, "slow_cold", "fast_cold")]

    # run side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: simulate(CONFIG, *job), jobs))

    failed = 0
    print("| Run | Figures | Rows |")
    print("|---|---|---|")
    for label, figures, rows in results:
        missed = [row for row in rows if "missed" in row or "not measured" in row]
        failed += figures.startswith("FAILED")
        print(f"| {label} | {figures} | {'; '.join(missed) if missed else 'every row met'} |", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
