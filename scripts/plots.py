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


def main():
    parser = argparse.ArgumentParser(description="Plot S-parameters and Rollett K from the sparam testbench's port files.")
    parser.add_argument("folder", type=Path, help="run folder of the sparam testbench, holding port1.txt and port2.txt")
    parser.add_argument("output", type=Path, help="PNG file to write")
    parser.add_argument("--label", required=True, help="run that made the data, printed in the title")
    args = parser.parse_args()

    # read both port runs
    print(f"plots: reading {args.folder}", file=sys.stderr)
    network = network_from_runs(args.folder / "port1.txt", args.folder / "port2.txt")
    frequency = network.f / 1e9

    # draw the magnitudes and K
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for (row, column), name in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22")):
        left.plot(frequency, 20 * np.log10(np.abs(network.s[:, row, column])), label=name)
    left.axvspan(57, 64, color="0.9")
    left.set(xlabel="Frequency (GHz)", ylabel="dB", xlim=(1, 150), ylim=(-40, 25))
    left.grid(True, linewidth=0.3)
    left.legend(loc="lower left")
    right.semilogy(frequency, network.stability, label="Rollett K")
    right.axhline(1, color="k", linewidth=0.6)
    right.set(xlabel="Frequency (GHz)", xlim=(1, 150), ylim=(0.5, 1e4))
    right.grid(True, linewidth=0.3)
    right.legend(loc="upper right")
    figure.suptitle(f"Comla S-parameters, {args.label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plots: wrote {args.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
