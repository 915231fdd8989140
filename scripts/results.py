"""Comla results table at one corner"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Figures of the table, by bench: figure name, row label, unit
TABLE = {
    "sparam": [("s21_60g_db", "S21 at 60 GHz", "dB"), ("s11_band_db", "Worst S11, 57 to 64 GHz", "dB"),
               ("k_min", "Least Rollett K, 1 to 150 GHz", ""), ("delta_max", "Largest \\|delta\\|, 1 to 150 GHz", "")],
    "drive": [("pout_dbm", "Pout at 4 dBm linear drive", "dBm"), ("vce_max_v", "Peak VCE at that drive", "V"),
              ("pae_pct", "PAE at that drive", "%"), ("pout_hi_dbm", "Pout at 6 dBm linear drive", "dBm")],
    "idle": [("pdc_mw", "DC power without drive", "mW"), ("iout_ma", "Output-stage current", "mA")],
    "func": [("gain_db", "Tone gain after power-up", "dB")],
    "bias_step": [("overshoot_pct", "Bias loop overshoot", "%")],
    "interstage": [("g2_db", "Gain from the driver collector to the load", "dB"),
                   ("zd1_re_ohm", "Resistance at the driver collector", "ohm")],
    "loadpull": [("ropt_ohm", "Swept-load optimum of the output stage", "ohm"),
                 ("rhand_ohm", "Hand-calculated optimum load", "ohm"), ("ropt_error_pct", "Optimum against hand value", "%")],
    "device": [("ipft_ma", "Peak-fT current per emitter", "mA"), ("knee_v", "Knee at 1 dB compression", "V"),
               ("swing_ratio", "Swing ratio Ipp/Idc at 1 dB compression", "")],
}


# "name = number" as the decks and scripts print their figures
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
LOGS = ("run.log", "post.log", "command.log")
RUNS = Path("build/results")


def read_figures(folder):
    """Figures printed into the logs of one run folder; the last value of a name counts."""
    folder = Path(folder)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise SystemExit(f"results: no log in {folder}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = float(match[2])
    return figures


def run(bench, corner):
    """Run one bench through signoff sim into its own folder and return its figures."""
    print(f"results: {bench} at {corner}", file=sys.stderr, flush=True)
    out = RUNS / bench
    done = subprocess.run(["signoff", "sim", "signoff/comla.toml", bench, "--corner", corner, "--out", str(out)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        last = (done.stdout.strip() or done.stderr.strip()).splitlines()[-1:]
        raise SystemExit(f"results: {bench} failed: {' '.join(last)}")
    folder = out / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"results: {bench} left no run folder {folder}")
    figures = read_figures(folder)
    if not figures:
        raise SystemExit(f"results: {bench} printed no figures in {folder}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args()

    # run the benches side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        runs = {bench: pool.submit(run, bench, args.corner) for bench in args.benches}
        results = {bench: future.result() for bench, future in runs.items()}

    print(f"| Figure ({args.corner}, extracted layout) | Value | Unit | Bench |")
    print("|---|---|---|---|")
    for bench in args.benches:
        figures = results[bench]
        for name, label, unit in TABLE.get(bench, []):
            if name not in figures:
                raise SystemExit(f"results: {bench} did not print {name}")
            print(f"| {label} | {figures[name]:.4g} | {unit} | {bench} |", flush=True)


if __name__ == "__main__":
    main()
