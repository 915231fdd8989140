"""Comla model fit against the transistors"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.drive import SETTLE_LIMIT_DB, measure_stem, read_params  # noqa: E402
from measure.waveform import MeasureError, column, emit_all, harmonic, period_mean, read_table, run_ngspice  # noqa: E402
from model import carrier  # noqa: E402
from model.icarus import run_model  # noqa: E402
from model.rapp import (  # noqa: E402
    FitError,
    ParameterSet,
    amplitude_of_dbm,
    dbm_of_amplitude,
    fit_amam,
    fit_ampm,
    fit_current,
    write_record,
)

ROOT = Path(__file__).resolve().parent.parent
DESIGN_NETLIST = ROOT / "netlist" / "comla.spice"
SUPPLIES = ROOT / "bench" / "supplies.spice"
RECORDS = ROOT / "model" / "params"

FREQUENCY = 60e9
PERIODS = 60
LOAD = 50.0
TARGET_DBM = 4.0
STEP_DB = 4.0

# the only place that instantiates comla; {pins} takes bo1 bo0 once comla has them
INSTANCE = "xdut rfin rfout iref1 iref2 vcc vddl 0{pins} comla"
BASE_PORTS = ["rfin", "rfout", "iref1", "iref2", "vcc", "vddl", "gnd"]
CODES = ("00", "01", "10")

LEVELS = {"low": -STEP_DB, "held": 0.0, "high": STEP_DB}

SAVED = (
    "v(rfout) v(vcc) v(vddl) v(iref1) v(iref2) i(vcc) i(vddl) i(vmeter1) i(vmeter2) "
    "xdut.d1 xdut.xfront.e1 xdut.xback.xarray.col1 xdut.xback.xarray.emit1 xdut.xback.xarray.col2 "
    "xdut.xback.xarray.emit2 xdut.xback.xarray.col3 xdut.xback.xarray.emit3 xdut.xback.xarray.col4 "
    "xdut.xback.xarray.emit4"
)

_SPICE_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|error:|simulation interrupted|aborted|timestep too small|unable to find definition|"
    r"no such command|is not a valid .* line|undefined parameter|unable to open|too (few|many) parameters",
    re.IGNORECASE | re.MULTILINE,
)


def progress(text: str) -> None:
    print(f"fit.py: {text}", file=sys.stderr, flush=True)


# netlist ports

def comla_ports(path: Path = DESIGN_NETLIST) -> list[str]:
    match = re.search(r"(?im)^\s*\.subckt\s+comla\s+([^\n]*(?:\n\+[^\n]*)*)", path.read_text())
    if not match:
        raise FitError(f"{path}: no .subckt comla line")
    return match.group(1).replace("\n+", " ").lower().split()


def instance_line(ports: list[str], code: str) -> str:
    if ports == BASE_PORTS:
        if code != "00":
            raise FitError(f"bo {code} needs the back-off pins, and comla has no bo1 bo0 ports yet")
        return INSTANCE.format(pins="")
    if ports == BASE_PORTS + ["bo1", "bo0"]:
        return INSTANCE.format(pins=" bo1 bo0")
    raise FitError(f"comla has the ports {' '.join(ports)}, which this bench does not know")


def bo_alters(code: str, vddl: float, has_pins: bool) -> str:
    """alter lines that set the bo pins through the sources of bench/supplies.spice."""
    if not has_pins:
        return ""
    return "\n".join(
        f"alter {source} dc = {vddl * int(bit):g}" for source, bit in (("vbo1", code[0]), ("vbo0", code[1]))
    )


def full_bias_record(corner: str, record_dir: Path, records: Path = RECORDS) -> Path:
    """Copy the committed bo 00 record of a corner beside a back-off fit, since the model loads it first."""
    source = records / f"{corner}_bo00.txt"
    if not source.is_file():
        raise FitError(f"{source}: no bo 00 record of {corner}; fit bo 00 first")
    record_dir.mkdir(parents=True, exist_ok=True)
    target = record_dir / source.name
    target.write_text(source.read_text())
    return target


# decks

def deck_head(title: str, header: Path, netlist: Path, instance: str, emf: float) -> str:
    return f"""\
{title}
.include "{header}"
.include "{netlist}"
.include "{DESIGN_NETLIST}"
.include "{SUPPLIES}"

{instance}

* 50 ohm source and load
vsource source 0 dc 0 ac 1 sin(0 {emf:.9g} {FREQUENCY:g} 0 0 0)
rsource source rfin 50
rload rfout 0 50
"""


def small_signal_deck(head: str, alters: str) -> str:
    return f"""{head}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{alters}
op
let icc_idle = -i(vcc)
echo "icc_idle_a $&icc_idle" > op.params
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let s21 = 2*v(rfout)
wrdata ac.txt s21
.endc
.end
"""


def drive_deck(head: str, alters: str, pin_dbm: float, stem: str) -> str:
    return f"""{head}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{alters}
echo "pin_dbm {pin_dbm:.9g}" > {stem}.params
echo "tstop 15e-9" >> {stem}.params
save {SAVED}
tran 0.25p 15n 0 0.25p
let icc = -i(vcc)
let p_vcc = -v(vcc)*i(vcc)
let p_vddl = -v(vddl)*i(vddl)
let p_iref1 = v(iref1)*i(vmeter1)
let p_iref2 = v(iref2)*i(vmeter2)
let vce_drv = v(xdut.d1) - v(xdut.xfront.e1)
let vce_out1 = v(xdut.xback.xarray.col1) - v(xdut.xback.xarray.emit1)
let vce_out2 = v(xdut.xback.xarray.col2) - v(xdut.xback.xarray.emit2)
let vce_out3 = v(xdut.xback.xarray.col3) - v(xdut.xback.xarray.emit3)
let vce_out4 = v(xdut.xback.xarray.col4) - v(xdut.xback.xarray.emit4)
wrdata {stem}.txt v(rfout) icc p_vcc p_vddl p_iref1 p_iref2 vce_drv vce_out1 vce_out2 vce_out3 vce_out4
.endc
.end
"""


def run_spice(folder: Path, name: str, text: str, expected: list[str]) -> None:
    """Run one deck in its own folder and check its log and outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    seconds = run_ngspice(folder, name, text, expected, _SPICE_ERROR, FitError)
    progress(f"{(folder / name).relative_to(folder.parent)}.sp: done in {seconds:.0f} s")


# records

def read_small_signal(folder: Path) -> tuple[complex, float]:
    """S21 at the frequency and the idle vcc current in A."""
    table = read_table(folder / "ac.txt")
    frequency = column(table, "frequency", folder / "ac.txt", complex_expected=False)
    s21 = column(table, "s21", folder / "ac.txt", complex_expected=True)
    if frequency.size != 1 or abs(frequency[0] - FREQUENCY) > 1.0:
        raise MeasureError(f"{folder / 'ac.txt'}: one point at {FREQUENCY:g} Hz expected")
    params = read_params(folder / "op.params")
    if set(params) != {"icc_idle_a"}:
        raise MeasureError(f"{folder / 'op.params'}: icc_idle_a expected")
    if not params["icc_idle_a"] > 0:
        raise MeasureError(f"{folder / 'op.params'}: idle vcc current {params['icc_idle_a']:.4g} A is not positive")
    return complex(s21[0]), params["icc_idle_a"]


def read_drive(stem: Path) -> dict[str, float]:
    """Output amplitude, phase, vcc current and settling of one drive run."""
    figures = measure_stem(str(stem), FREQUENCY, PERIODS, LOAD)
    table = read_table(stem.with_suffix(".txt"))
    time_axis = column(table, "time", stem, complex_expected=False)
    end = float(time_axis[-1])
    window = (end - PERIODS / FREQUENCY, end)
    vout = harmonic(time_axis, column(table, "v(rfout)", stem, False), FREQUENCY, *window)
    icc = period_mean(time_axis, column(table, "icc", stem, False), FREQUENCY, *window)

    # the sine source is a cosine at -90 degrees
    source_phase = -math.pi / 2
    return {
        "pout_dbm": figures["pout"],
        "settle_db": figures["settle"],
        "pin_dbm": figures["pin"],
        "vce_max_v": figures["vce_max"],
        "amplitude": abs(vout),
        "phase": float(np.angle(vout)) - source_phase,
        "icc_a": icc,
    }


def phase_deg(run: dict[str, float], s21: complex) -> float:
    """Output phase of a drive run against the small-signal phase."""
    return math.degrees(math.remainder(run["phase"] - float(np.angle(s21)), 2 * math.pi))


# main

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="fit.py", description="Fit comla_pa to the transistors at one corner.")
    parser.add_argument("--bo", choices=CODES, default=os.environ.get("COMLA_BO", "00"),
                        help="bo code of the fitted set (default: COMLA_BO, else 00)")
    args = parser.parse_args(argv)

    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDDL")
                   if not os.environ.get(name)]
        if missing:
            raise FitError(f"{', '.join(missing)} not set; run this through signoff")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
        vddl = float(os.environ["SIGNOFF_VDDL"])
        for path in (header, netlist):
            if not path.is_file():
                raise FitError(f"{path}: no such file")
        ports = comla_ports()
        instance = instance_line(ports, args.bo)
        alters = bo_alters(args.bo, vddl, "bo1" in ports)
        title = f"Comla model fit, {corner}, bo {args.bo}"
        progress(f"corner {corner}, bo {args.bo}, in {folder}")

        # take the small-signal gain and the idle current
        run_spice(folder / "ac", "ac", small_signal_deck(deck_head(title, header, netlist, instance, 0.0), alters),
                  ["ac.txt", "op.params"])
        s21, idle_a = read_small_signal(folder / "ac")
        gain_db = 20 * math.log10(abs(s21))
        compression_dbm = TARGET_DBM - gain_db
        progress(f"S21 {gain_db:.3f} dB, idle vcc {idle_a * 1e3:.3f} mA, compression drive {compression_dbm:.3f} dBm")

        # run the three drives side by side, one thread each
        def drive(level: str):
            pin_dbm = compression_dbm + LEVELS[level]
            emf = 2 * float(amplitude_of_dbm(pin_dbm))
            head = deck_head(f"{title}, drive {level}", header, netlist, instance, emf)
            run_spice(folder / level, level, drive_deck(head, alters, pin_dbm, level), [f"{level}.txt", f"{level}.params"])
            return read_drive(folder / level / level)

        with ThreadPoolExecutor(max_workers=len(LEVELS)) as pool:
            futures = {level: pool.submit(drive, level) for level in LEVELS}
            runs = {level: future.result() for level, future in futures.items()}
        for level, run in runs.items():
            progress(f"{level}: Pin {run['pin_dbm']:.3f} dBm, Pout {run['pout_dbm']:.3f} dBm, "
                     f"settle {run['settle_db']:+.4f} dB, icc {run['icc_a'] * 1e3:.3f} mA, "
                     f"phase {phase_deg(run, s21):+.2f} deg")
        unsettled = [f"{level} ({run['settle_db']:+.3f} dB)" for level, run in runs.items()
                     if not abs(run["settle_db"]) <= SETTLE_LIMIT_DB]
        if unsettled:
            raise FitError(f"drive not settled, |pout - pout_early| above {SETTLE_LIMIT_DB} dB: {', '.join(unsettled)}")

        # fit on the two outer levels only
        fitted = [runs["low"], runs["high"]]
        gain = abs(s21)
        inputs = [float(amplitude_of_dbm(run["pin_dbm"])) for run in fitted]
        outputs = [run["amplitude"] for run in fitted]
        asat, smoothness = fit_amam(gain, inputs, outputs)
        phases = [phase_deg(run, s21) for run in fitted]
        ampm, offset = fit_ampm(gain, asat, smoothness, inputs, phases)
        rise_ma, exponent = fit_current(asat, outputs, [run["icc_a"] * 1e3 for run in fitted], idle_a * 1e3)
        params = ParameterSet(gain_db, asat, smoothness, ampm, idle_a * 1e3, rise_ma, exponent)

        # write the record that the model reads
        record_dir = folder / "params"
        record = record_dir / f"{corner}_bo{args.bo}.txt"
        if args.bo != "00":
            full_bias_record(corner, record_dir)
        write_record(record, params, [
            f"Generated by model/fit.py (make model-params) from signoff sim signoff/comla.toml model --corner {corner}, bo {args.bo}",
            f"Fitted on the extracted layout: S21 {gain_db:.3f} dB at 60 GHz, idle vcc current {idle_a * 1e3:.3f} mA,",
            *(f"Pout {run['pout_dbm']:.3f} dBm and vcc current {run['icc_a'] * 1e3:.3f} mA at {run['pin_dbm']:.3f} dBm available"
              for run in fitted),
        ])

        # run the model at every drive
        held = runs["held"]
        drives = [float(amplitude_of_dbm(runs[level]["pin_dbm"])) for level in LEVELS]
        response, icc = run_model(folder / "icarus", record_dir, corner, drives, int(args.bo, 2))
        model = dict(zip(LEVELS, zip(response, icc)))
        pout_model = float(dbm_of_amplitude(abs(model["held"][0])))
        for level, (value, current) in model.items():
            progress(f"model at {level}: Pout {float(dbm_of_amplitude(abs(value))):.3f} dBm against "
                     f"{runs[level]['pout_dbm']:.3f} dBm, icc {current * 1e3:.3f} mA against {runs[level]['icc_a'] * 1e3:.3f} mA")
        phase_model = math.degrees(float(np.angle(model["held"][0])))
        phase_held = phase_deg(held, s21) - offset

        # run the modulated carrier 6 dB below the compression drive
        signal = carrier.Carrier()
        reference, envelope = signal.envelope(compression_dbm - 6.0)
        response, _ = run_model(folder / "carrier", record_dir, corner, envelope, int(args.bo, 2))
        evm = carrier.evm_pct(signal, reference, response)
        aclr = carrier.aclr_dbc(signal, response)
        progress(f"carrier at {compression_dbm - 6.0:.3f} dBm average: EVM {evm:.3f}%, ACLR {aclr:.2f} dBc")

        emit_all({
            "gain_db": params.gain_db,
            "asat_v": params.asat_v,
            "smoothness_p": params.smoothness_p,
            "ampm_deg": params.ampm_deg,
            "icc_idle_ma": params.icc_idle_ma,
            "icc_rise_ma": params.icc_rise_ma,
            "icc_exponent": params.icc_exponent,
            "pin_dbm": held["pin_dbm"],
            "pout_dbm": pout_model,
            "pout_transistor_dbm": held["pout_dbm"],
            "pout_error_db": abs(pout_model - held["pout_dbm"]),
            "phase_error_deg": abs(phase_model - phase_held),
            "icc_error_pct": 100 * abs(model["held"][1] / held["icc_a"] - 1),
            "evm_pct": evm,
            "aclr_dbc": aclr,
        })
    except (FitError, MeasureError, OSError, ValueError) as exc:
        print(f"fit.py: error: {exc}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
