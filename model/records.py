"""Long model records: AM-AM sweep and carrier spectrum"""

from __future__ import annotations

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import carrier  # noqa: E402
from model.icarus import run_model  # noqa: E402
from model.params import CORNERS  # noqa: E402
from model.rapp import FitError, amplitude_of_dbm, dbm_of_amplitude, read_record  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "model" / "params"
BUILD = ROOT / "build" / "model"
TARGET_DBM = 4.0


def available() -> list[str]:
    corners = [corner for corner in CORNERS if (RECORDS / f"{corner}_bo00.txt").is_file()]
    if not corners:
        raise FitError("model/params holds no bo 00 record; run make model-params")
    return corners


def compression_dbm(corner: str) -> float:
    return TARGET_DBM - read_record(RECORDS / f"{corner}_bo00.txt").gain_db


def point_1db(pin_dbm: np.ndarray, gain_db: np.ndarray, small_db: float) -> tuple[float, float]:
    """Input and output power where the gain has fallen 1 dB."""
    drop = small_db - gain_db
    if drop[-1] < 1.0:
        raise FitError("the sweep ends before 1 dB of compression")
    index = int(np.argmax(drop >= 1.0))
    share = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    pin = pin_dbm[index - 1] + share * (pin_dbm[index] - pin_dbm[index - 1])
    return float(pin), float(pin + small_db - 1.0)


# AM-AM and AM-PM sweep

def sweep() -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows, figures = [], []
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5.5, 6.0), sharex=True)
    for corner in available():
        params = read_record(RECORDS / f"{corner}_bo00.txt")

        # sweep from 30 dB below to 10 dB above the compression drive
        relative = np.arange(-30.0, 10.0 + 1e-9, 0.25)
        pin = compression_dbm(corner) + relative
        output, current = run_model(BUILD / "sweep" / corner, RECORDS, corner, amplitude_of_dbm(pin))
        pout = dbm_of_amplitude(np.abs(output))
        phase = np.degrees(np.angle(output))
        for values in zip(relative, pin, pout, pout - pin, phase, current * 1e3):
            rows.append([corner, *(f"{value:.6f}" for value in values)])

        # read the 1 dB point and the end of the sweep
        in_1db, out_1db = point_1db(pin, pout - pin, params.gain_db)
        at_compression = float(pout[np.argmin(np.abs(relative))])
        figures.append((corner, at_compression, in_1db, out_1db, float(pout[-1]), float(phase[-1]), float(current[-1] * 1e3)))
        print(f"records.py: sweep {corner}: Pout {at_compression:.2f} dBm at the compression drive, "
              f"OP1dB {out_1db:.2f} dBm at {in_1db:.2f} dBm in, {pout[-1]:.2f} dBm and {current[-1] * 1e3:.1f} mA at +10 dB",
              flush=True)
        top.plot(relative, pout - pin - params.gain_db, label=corner)
        middle.plot(relative, phase, label=corner)
        bottom.plot(relative, current * 1e3, label=corner)

    # write the record and the picture
    BUILD.mkdir(parents=True, exist_ok=True)
    with (BUILD / "sweep.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "relative_db", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "icc_ma"])
        writer.writerows(rows)
    with (BUILD / "sweep.txt").open("w") as stream:
        stream.write("corner pout_at_compression_dbm ip1db_dbm op1db_dbm pout_plus10_dbm phase_plus10_deg icc_plus10_ma\n")
        for entry in figures:
            stream.write(" ".join([entry[0], *(f"{value:.3f}" for value in entry[1:])]) + "\n")
    for axis in (top, middle, bottom):
        axis.axvspan(-4, 4, color="0.9")
        axis.grid(True, alpha=0.4)
    top.set_ylabel("Gain less G (dB)")
    top.legend(fontsize=7)
    middle.set_ylabel("Phase (deg)")
    bottom.set_ylabel("vcc current (mA)")
    bottom.set_xlabel("Available input power against the compression drive (dB)")
    figure.suptitle("comla_pa at bo 00 (model), fitted span shaded", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_amam.png", dpi=90)
    print("records.py: wrote build/model/sweep.csv, build/model/sweep.txt and doc/model_amam.png", flush=True)


# carrier spectrum

def spectrum(symbols: int) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from scipy.signal import welch

    signal = carrier.Carrier(symbols=symbols)
    lines = ["corner average_dbm evm_pct aclr_dbc pout_avg_dbm icc_avg_ma"]
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in available():
        params = read_record(RECORDS / f"{corner}_bo00.txt")
        average = compression_dbm(corner) - 6.0
        reference, envelope = signal.envelope(average)
        output, current = run_model(BUILD / "spectrum" / corner, RECORDS, corner, envelope)
        evm = carrier.evm_pct(signal, reference, output)
        aclr = carrier.aclr_dbc(signal, output)
        pout = 10 * math.log10(np.mean(np.abs(output) ** 2) / (2 * carrier.LOAD_OHM) / 1e-3)
        lines.append(f"{corner} {average:.3f} {evm:.3f} {aclr:.2f} {pout:.3f} {np.mean(current) * 1e3:.3f}")
        print(f"records.py: spectrum {corner}: {symbols} symbols at {average:.2f} dBm, EVM {evm:.3f}%, ACLR {aclr:.2f} dBc",
              flush=True)

        # plot power in each MHz, at tt with the undistorted input scaled by the gain
        if corner == "tt":
            for values, label in ((envelope * params.gain, "input times G"), (output, "model output")):
                frequency, density = welch(values, fs=signal.sample_rate, nperseg=4096, window="hann",
                                           return_onesided=False, scaling="density")
                order = np.argsort(frequency)
                dbm_mhz = 10 * np.log10(density[order] / (2 * carrier.LOAD_OHM) * 1e6 / 1e-3)
                axis.plot(frequency[order] / 1e9, dbm_mhz, label=label, linewidth=0.8)
                np.savetxt(BUILD / f"spectrum_tt_{label.split()[0]}.txt",
                           np.column_stack([frequency[order], dbm_mhz]), header="frequency_hz dbm_per_mhz")

    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "spectrum.txt").write_text("\n".join(lines) + "\n")
    for edge in (-carrier.CHANNEL_SPACING, carrier.CHANNEL_SPACING):
        axis.axvspan((edge - carrier.SYMBOL_RATE / 2) / 1e9, (edge + carrier.SYMBOL_RATE / 2) / 1e9, color="0.9")
    axis.set_xlim(-5, 5)
    axis.set_xlabel("Offset from the carrier (GHz)")
    axis.set_ylabel("Power (dBm/MHz)")
    axis.set_title("pi/2-16QAM at 6 dB below the compression drive, tt (model)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_spectrum.png", dpi=90)
    print("records.py: wrote build/model/spectrum.txt and doc/model_spectrum.png", flush=True)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="records.py", description="Long records of comla_pa alone.")
    parser.add_argument("record", choices=("sweep", "spectrum"))
    parser.add_argument("--symbols", type=int, default=65536, help="symbols in the spectrum record (65536)")
    args = parser.parse_args(argv)
    try:
        sweep() if args.record == "sweep" else spectrum(args.symbols)
    except (FitError, OSError) as exc:
        print(f"records.py: error: {exc}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
