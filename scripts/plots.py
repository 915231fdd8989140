"""Comla datasheet plots"""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.drive import measure_stem  # noqa: E402
from measure.loadpull import compression_curves, optimum_load  # noqa: E402
from measure.sparam import network_from_runs  # noqa: E402
from model.icarus import run_model  # noqa: E402
from model.rapp import amplitude_of_dbm, dbm_of_amplitude  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
VDD = {"tt": 1.0, "slow_cold": 0.95, "slow_hot": 0.95, "fast_cold": 1.05, "fast_hot": 1.05}
STYLES = {
    "tt": ("k", "-"),
    "slow_cold": ("tab:blue", "--"),
    "slow_hot": ("tab:red", "--"),
    "fast_cold": ("tab:blue", ":"),
    "fast_hot": ("tab:red", ":"),
}


def save(figure, output: Path, label: str, title: str) -> None:
    # about 14 characters of a 10 pt title fit in an inch, so a long one wraps
    figure.suptitle(textwrap.fill(f"{title}, {label}", width=int(14 * figure.get_figwidth())), fontsize=10)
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


def sweep_points(folder: Path) -> list[dict[str, float]]:
    """Figures of every drive level of one sweep run, by rising input power."""
    stems = sorted({path.with_suffix("") for path in folder.glob("sweep*.params")})
    if len(stems) < 3:
        raise SystemExit(f"plots: {folder} holds {len(stems)} sweep levels, at least 3 are needed")
    points = [measure_stem(str(stem), 60e9, 20, 50.0) for stem in stems]
    return sorted(points, key=lambda point: point["pin"])


def model_curve(corner: str, pin_dbm: np.ndarray, bo: int = 0):
    """Pout (dBm) and vcc current (A) of comla_pa in Icarus with the fitted set of the corner."""
    folder = ROOT / "build" / "plots" / "model" / f"{corner}_bo{bo}"
    output, current = run_model(folder, ROOT / "model" / "params", corner, amplitude_of_dbm(pin_dbm), bo=bo)
    return dbm_of_amplitude(np.abs(output)), current


def plot_curves(args) -> None:
    """Pout, gain and PAE against input power, transistors and model."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for corner in args.corners:
        points = sweep_points(args.runs / corner)
        pin = np.array([point["pin"] for point in points])
        pout = np.array([point["pout"] for point in points])
        pae = np.array([point["pae"] for point in points])
        colour, _ = STYLES[corner]

        # The model carries the vcc current only, so its DC power takes the
        # rest (vddl and the reference pins) from the lowest drive level.
        grid = np.linspace(pin[0] - 2, pin[-1] + 2, 81)
        model_pout, model_icc = model_curve(corner, np.concatenate(([pin[0]], grid)))
        vdd = VDD[corner]
        overhead_mw = points[0]["pdc"] - vdd * model_icc[0] * 1e3
        model_pout, model_icc = model_pout[1:], model_icc[1:]
        model_gain = model_pout - grid
        model_pae = 100.0 * (10 ** (model_pout / 10) - 10 ** (grid / 10)) / (vdd * model_icc * 1e3 + overhead_mw)

        left.plot(pin, pout, "o", color=colour, markersize=4, label=f"Pout {corner}")
        left.plot(grid, model_pout, "-", color=colour, linewidth=0.8)
        left.plot(pin, pout - pin, "s", color=colour, markersize=3, markerfacecolor="none")
        left.plot(grid, model_gain, "--", color=colour, linewidth=0.8)
        right.plot(pin, pae, "o", color=colour, markersize=4, label=corner)
        right.plot(grid, model_pae, "-", color=colour, linewidth=0.8)
    left.axhline(3, color="0.5", linewidth=0.6)
    left.set(xlabel="Available input power (dBm)", ylabel="Pout (dBm, dots), gain (dB, squares)")
    left.grid(True, linewidth=0.3)
    left.legend(loc="lower right", fontsize=7)
    right.axhline(6, color="0.5", linewidth=0.6)
    right.set(xlabel="Available input power (dBm)", ylabel="PAE (%)")
    right.grid(True, linewidth=0.3)
    right.legend(loc="upper left", fontsize=7)
    save(figure, args.output, args.label, "Comla drive, transistors (marks) and model (lines)")


def plot_loadpull(args) -> None:
    """OP1dB of the output stage against its load, with the two optima."""
    loads, array_dbm, emitter_dbm, units = compression_curves(args.run)
    ropt, _ = optimum_load(loads, array_dbm)
    emitter_ohm, _ = optimum_load([units * load for load in loads], emitter_dbm)
    rhand = emitter_ohm / units
    scaled = np.array(emitter_dbm) + 10 * np.log10(units)

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    axes.semilogx(loads, array_dbm, "o-", color="k", markersize=4, label="output stage")
    axes.semilogx(loads, scaled, "s--", color="tab:blue", markersize=3, label=f"one emitter on {units:.1f} x R, times {units:.1f}")
    axes.axvline(ropt, color="k", linewidth=0.6)
    axes.axvline(rhand, color="tab:blue", linewidth=0.6)
    # label the optima near the top, clear of the curves' ends
    along = axes.get_xaxis_transform()
    axes.text(ropt, 0.35, f"swept {ropt:.1f} ohm ", fontsize=7, ha="right", transform=along)
    axes.text(rhand, 0.25, f" hand {rhand:.1f} ohm", fontsize=7, ha="left", color="tab:blue", transform=along)
    axes.set(xlabel="Load resistance (ohm)", ylabel="OP1dB (dBm)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center", fontsize=7)
    save(figure, args.output, args.label, "Output-stage load-pull")


def plot_backoff(args) -> None:
    """PAE against output power at each bo code, model lines and the backoff run's points."""
    corner = args.corner
    compression = measure_stem(str(args.run / "compression"), 60e9, 20, 50.0)
    target = compression["pout"] - 6.0
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for code, colour in (("00", "k"), ("01", "tab:blue"), ("10", "tab:red")):
        point = measure_stem(str(args.run / f"backoff{code}"), 60e9, 20, 50.0)

        # The model carries the vcc current only, so its DC power takes the
        # rest (vddl and the reference pins) from the transistor run.
        grid = np.linspace(point["pin"] - 14, point["pin"] + 8, 67)
        model_pout, model_icc = model_curve(corner, np.concatenate(([point["pin"]], grid)), bo=int(code, 2))
        vdd = VDD[corner]
        overhead_mw = point["pdc"] - vdd * model_icc[0] * 1e3
        model_pout, model_icc = model_pout[1:], model_icc[1:]
        model_pae = 100.0 * (10 ** (model_pout / 10) - 10 ** (grid / 10)) / (vdd * model_icc * 1e3 + overhead_mw)
        axes.plot(model_pout, model_pae, "-", color=colour, linewidth=0.8)
        axes.plot(point["pout"], point["pae"], "o", color=colour, markersize=5,
                  label=f"bo {code}: {point['pae']:.2f}% at {point['pdc']:.1f} mW")
    axes.axvline(target, color="0.5", linewidth=0.6)
    axes.axvline(compression["pout"], color="0.5", linewidth=0.6, linestyle="--")
    axes.text(target, 0.95, " 6 dB back-off", fontsize=7, va="top", transform=axes.get_xaxis_transform())
    axes.text(compression["pout"], 0.95, " compression", fontsize=7, va="top", transform=axes.get_xaxis_transform())
    axes.set(xlabel="Output power (dBm)", ylabel="PAE (%)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7)
    save(figure, args.output, args.label, f"Comla back-off, transistors (dots) and model (lines), {corner}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from testbench run folders.")
    commands = parser.add_subparsers(dest="command", required=True)

    sparam = commands.add_parser("sparam", help="S-parameters and K at the five corners")
    sparam.add_argument("runs", type=Path, help="folder of the sparam runs, one sub-folder per corner")
    sparam.add_argument("output", type=Path, help="PNG file to write")
    sparam.add_argument("--label", required=True, help="run that made the data, printed in the title")
    sparam.set_defaults(plot=plot_sparam)

    curves = commands.add_parser("curves", help="Pout, gain and PAE against input power, with the model")
    curves.add_argument("runs", type=Path, help="folder of the sweep runs, one sub-folder per corner")
    curves.add_argument("output", type=Path, help="PNG file to write")
    curves.add_argument("--corners", nargs="+", choices=CORNERS, default=["tt", "slow_hot", "fast_cold"])
    curves.add_argument("--label", required=True, help="run that made the data, printed in the title")
    curves.set_defaults(plot=plot_curves)

    loadpull = commands.add_parser("loadpull", help="OP1dB of the output stage against its load")
    loadpull.add_argument("run", type=Path, help="run folder of the loadpull testbench")
    loadpull.add_argument("output", type=Path, help="PNG file to write")
    loadpull.add_argument("--label", required=True, help="run that made the data, printed in the title")
    loadpull.set_defaults(plot=plot_loadpull)

    backoff = commands.add_parser("backoff", help="PAE against output power at each bo code")
    backoff.add_argument("run", type=Path, help="run folder of the backoff testbench at one corner")
    backoff.add_argument("output", type=Path, help="PNG file to write")
    backoff.add_argument("--corner", choices=CORNERS, default="tt")
    backoff.add_argument("--label", required=True, help="run that made the data, printed in the title")
    backoff.set_defaults(plot=plot_backoff)

    args = parser.parse_args()
    args.plot(args)


if __name__ == "__main__":
    main()
