"""Comla datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.sparam import network_from_runs  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
STYLES = {
    "tt": ("k", "-"),
    "slow_cold": ("tab:blue", "--"),
    "slow_hot": ("tab:red", "--"),
    "fast_cold": ("tab:blue", ":"),
    "fast_hot": ("tab:red", ":"),
}


def save(figure, output: Path, label: str, title: str) -> None:
    figure.suptitle(f"{title}, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"plots: wrote {output}", file=sys.stderr)


def plot_sparam(args) -> None:
    """S21, S11 and Rollett K of every corner from one sparam run folder each."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for corner in CORNERS:
        folder = args.runs / corner
        print(f"plots: reading {folder}", file=sys.stderr)
        network = network_from_runs(folder / "port1.txt", folder / "port2.txt")
        frequency = network.f / 1e9
        colour, line = STYLES[corner]
        left.plot(frequency, 20 * np.log10(np.abs(network.s[:, 1, 0])), color=colour, linestyle=line, label=f"S21 {corner}")
        left.plot(frequency, 20 * np.log10(np.abs(network.s[:, 0, 0])), color=colour, linestyle=line, linewidth=0.7)
        right.semilogy(frequency, network.stability, color=colour, linestyle=line, label=corner)

    # mark the band and the limits
    left.axvspan(57, 64, color="0.9")
    left.axhline(10, color="0.5", linewidth=0.6)
    left.axhline(-8, color="0.5", linewidth=0.6)
    left.set(xlabel="Frequency (GHz)", ylabel="S21 (thick), S11 (thin), dB", xlim=(1, 150), ylim=(-40, 25))
    left.grid(True, linewidth=0.3)
    left.legend(loc="lower center", fontsize=7, ncol=2)
    right.axhline(1, color="k", linewidth=0.6)
    right.set(xlabel="Frequency (GHz)", ylabel="Rollett K", xlim=(1, 150), ylim=(0.5, 1e4))
    right.grid(True, linewidth=0.3)
    right.legend(loc="upper right", fontsize=7)
    save(figure, args.output, args.label, "Comla S-parameters")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from testbench run folders.")
    commands = parser.add_subparsers(dest="command", required=True)

    sparam = commands.add_parser("sparam", help="S-parameters and K at the five corners")
    sparam.add_argument("runs", type=Path, help="folder of the sparam runs, one sub-folder per corner")
    sparam.add_argument("output", type=Path, help="PNG file to write")
    sparam.add_argument("--label", required=True, help="run that made the data, printed in the title")
    sparam.set_defaults(plot=plot_sparam)

    args = parser.parse_args()
    args.plot(args)


if __name__ == "__main__":
    main()
