"""Load-pull of the Comla output stage"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import device  # noqa: E402
from measure.compression import one_db_point  # noqa: E402
from measure.drive import read_params  # noqa: E402
from measure.waveform import (  # noqa: E402
    MeasureError,
    column,
    emit_all,
    fail,
    harmonic,
    parse_number,
    period_max,
    period_mean,
    read_table,
)

ROOT = Path(__file__).resolve().parent.parent
DESIGN_NETLIST = ROOT / "netlist" / "comla.spice"
COIL_MODEL = ROOT / "netlist" / "comla_coil.spice"
DEVICE_DECK = ROOT / "bench" / "device.sp"

FREQUENCY = 60e9
SOURCE_OHM = 50.0
REFERENCE_A = 1e-3
LOADS_OHM = np.geomspace(14.0, 60.0, 8)

# transient and measurement window
STOP_S = 2e-9
STEP_S = 0.25e-12
WINDOW_S = 0.5e-9
SETTLE_LIMIT_DB = 0.05

# Drive levels in dB around the input power that would give the class-A
# output power V1 Idc / 2 at small-signal gain. At the typical corner the
# 1 dB point falls about 2.5 dB above that power at every load, so the
# levels after the first are packed there in 1 dB steps. The first level
# sets the small-signal gain.
DRIVE_OFFSETS_DB = (-15.0, -2.0, 0.0, 1.0, 2.0, 3.0, 4.0, 6.0)
KNEE_GUESS_V = 0.3

# ideal bench elements
BLOCK_F = 100e-12
OUT_BIAS_OHM = 1e6
TIMEOUT_S = 1200

_SPICE_NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE
)
_SCALE = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
_SPICE_ERROR = re.compile(
    r"^\s*error\b|timestep too small|simulation interrupted|aborted|unable to find definition",
    re.IGNORECASE | re.MULTILINE,
)


@dataclass(frozen=True)
class Coil:
    inductance: float
    resistance: float


# design values

def spice_value(text: str, where: str) -> float:
    """Value of a SPICE number with an optional scale suffix (15p, 1.2k, 2meg)."""
    match = _SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{where}: {text!r} is not a SPICE number")
    scale = match.group(2).lower() if match.group(2) else None
    value = float(match.group(1)) * _SCALE[scale]
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} overflows")
    return value


def _logical_lines(text: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            first, previous = lines[-1]
            lines[-1] = (first, previous + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_coil(text: str, instance: str, where: str) -> Coil:
    """Inductance and DC resistance of one comla_coil instance of a netlist."""
    found = [
        (number, line)
        for number, line in _logical_lines(text)
        if line.split()[0].lower() == instance.lower()
    ]
    if not found:
        raise MeasureError(f"{where}: no {instance} line, so the coil values are unknown")
    if len(found) > 1:
        lines = ", ".join(str(number) for number, _ in found)
        raise MeasureError(f"{where}: {instance} is placed {len(found)} times (lines {lines})")
    number, line = found[0]

    # split nodes, subcircuit and parameters
    fields = re.sub(r"\s*=\s*", "=", line).split()
    positional = [field for field in fields if "=" not in field]
    params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    if positional[-1].lower() != "comla_coil":
        raise MeasureError(f"{where}:{number}: {instance} is a {positional[-1]!r}, comla_coil expected")
    for key in ("l", "rdc"):
        if key not in params:
            raise MeasureError(f"{where}:{number}: {instance} gives no {key}=")

    coil = Coil(
        spice_value(params["l"], f"{where}:{number}"),
        spice_value(params["rdc"], f"{where}:{number}"),
    )
    if coil.inductance <= 0 or coil.resistance < 0:
        raise MeasureError(f"{where}:{number}: {instance} has l={params['l']} rdc={params['rdc']}")
    return coil


def read_coils(path) -> tuple[Coil, Coil]:
    """Collector feed (xlc2) and emitter coil (xle2) of the output stage."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror})") from None
    return parse_coil(text, "xlc2", str(path)), parse_coil(text, "xle2", str(path))


# figures

def optimum_load(resistances, powers_dbm) -> tuple[float, int]:
    """Load of the most output power, refined by a parabola in log R.

    Returns the refined resistance and the index of the best sweep point
    in the order given.
    """
    resistance = np.asarray(resistances, dtype=float)
    power = np.asarray(powers_dbm, dtype=float)
    if resistance.ndim != 1 or resistance.shape != power.shape:
        raise MeasureError(f"loads and powers must be 1-D of equal length (got {resistance.shape} and {power.shape})")
    if resistance.size < 3:
        raise MeasureError(f"{resistance.size} loads, at least 3 are needed")
    if not (np.all(np.isfinite(resistance)) and np.all(np.isfinite(power))):
        raise MeasureError("loads or powers hold NaN or infinite values")
    if np.any(resistance <= 0):
        raise MeasureError("every load must be positive")

    # sort by load
    order = np.argsort(resistance)
    resistance, power = resistance[order], power[order]
    if np.any(np.diff(resistance) == 0):
        raise MeasureError("a load is given twice")

    # find the best interior point
    best = int(np.argmax(power))
    if best in (0, resistance.size - 1):
        raise MeasureError(
            f"output power is highest at the end of the sweep ({resistance[best]:.4g} ohm), "
            "so the optimum was not reached"
        )

    # fit the vertex
    x = np.log(resistance[best - 1:best + 2])
    a, b, _ = np.polyfit(x, power[best - 1:best + 2], 2)
    return float(np.exp(-b / (2 * a))), int(order[best])


def hand_load(vdd, knee, idc, swing_pp, collector_rdc, emitter_rdc) -> tuple[float, float]:
    """Load-line optimum 2 V1 / Ipp and the swing V1.

    Ipp is the array's current swing at 1 dB compression, which an HBT driven
    from a low impedance carries well past 2 Idc because its mean current
    rises with drive.
    """
    if not idc > 0:
        raise MeasureError(f"idle current {idc!r} A is not positive")
    if not swing_pp > 0:
        raise MeasureError(f"current swing {swing_pp!r} A is not positive")
    swing = vdd - idc * (collector_rdc + emitter_rdc) - knee
    if not swing > 0:
        raise MeasureError(f"no collector swing is left (V1 = {swing:.4g} V)")
    return 2.0 * swing / swing_pp, swing


def count_units(netlist_text: str, cell: str = "comla_out") -> int:
    """Emitter units of the array: the npn13G2 devices whose collector is on col."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", netlist_text)
    if not body:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    units = re.findall(r"(?im)^x\S*\s+col\s+\S+\s+\S+\s+\S+\s+npn13g2\b", body[0])
    if not units:
        raise MeasureError(f"{cell} has no npn13G2 on col")
    return len(units)


def emitter_swing(bench: Bench) -> float:
    """Current swing of one emitter at 1 dB compression on the device testbench's load line."""
    folder = bench.folder / "emitter"
    folder.mkdir(exist_ok=True)
    lines = DEVICE_DECK.read_text().split("\n")
    text = "\n".join([lines[0], f'.include "{bench.header}"', *lines[1:]])
    run_spice(folder, "device", text, ["steps.txt"])
    steps = device.load_line(folder)
    input_db, _ = one_db_point(steps[:, 0], steps[:, 1])
    return float(np.interp(input_db, steps[:, 0], steps[:, 3]))


def tuning_element(susceptance: float, frequency: float) -> tuple[str, float]:
    """Shunt element that cancels a susceptance, as ('inductor', H) or ('capacitor', F)."""
    if not math.isfinite(susceptance) or susceptance == 0:
        raise MeasureError(f"collector susceptance {susceptance!r} S cannot be tuned out")
    omega = 2 * math.pi * frequency
    if susceptance > 0:
        return "inductor", 1.0 / (omega * susceptance)
    return "capacitor", -susceptance / omega


def drive_levels(gain_db: float, idle_a: float, vdd: float) -> list[float]:
    """Available input powers in dBm that bracket the 1 dB point."""
    class_a_dbm = 10 * math.log10((vdd - KNEE_GUESS_V) * idle_a / 2 / 1e-3)
    return [round(class_a_dbm - gain_db + offset, 2) for offset in DRIVE_OFFSETS_DB]


# decks

@dataclass(frozen=True)
class Bench:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    collector: Coil
    emitter: Coil


def _environment() -> tuple[Path, Path, Path, float]:
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run this through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    return folder, header, netlist, parse_number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")


def deck(bench: Bench, title: str, elements: str, control: str, ac: int = 0) -> str:
    collector, emitter = bench.collector, bench.emitter
    return f"""\
{title}
.include "{bench.header}"
.include "{bench.netlist}"
.include "{COIL_MODEL}"

* supplies, and the reference with 100 kohm source resistance
vcc vcc 0 {{vdd}}
vddl vddl 0 {{vddl}}
iref 0 iref {REFERENCE_A:g}
rsource_ref iref 0 100k

* output stage on the design's coils
xdut in col emit out iref vcc vddl 0 comla_out
xle2 emit 0 comla_coil l={emitter.inductance:.6g} rdc={emitter.resistance:.6g}
vmeter vcc feed 0
xlc2 feed col comla_coil l={collector.inductance:.6g} rdc={collector.resistance:.6g}
rout out 0 {OUT_BIAS_OHM:g}

* 50 ohm source
vsource source 0 dc 0 ac {ac} sin(0 0 {FREQUENCY:g} 0 0 0)
rsource source in {SOURCE_OHM:g}

{elements}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def tuning_lines(kind: str, value: float) -> str:
    # Return the tuning inductor to ground through a block to keep it off the collector bias.
    if kind == "inductor":
        return f"* collector tuning\nltune col tune {value:.6g}\nctune_block tune 0 {BLOCK_F:g}\n"
    return f"* collector tuning\nctune col 0 {value:.6g}\n"


def load_lines(resistance: float) -> str:
    return f"* swept load behind a DC block\ncblock col load {BLOCK_F:g}\nrload load 0 {resistance:.6g}\n"


def run_spice(folder: Path, name: str, text: str, outputs: list[str]) -> None:
    """Run one deck in folder and check that it wrote every output."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    # start ngspice
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=TIMEOUT_S,
        )
    except FileNotFoundError:
        raise MeasureError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck_path}: ngspice ran longer than {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)

    # check the run
    if result.returncode != 0:
        raise MeasureError(f"{deck_path}: ngspice exited with {result.returncode}; see {log_path}")
    error = _SPICE_ERROR.search(log)
    if error:
        line = log[error.start():].splitlines()[0].strip()
        raise MeasureError(f"{deck_path}: ngspice reported {line!r}; see {log_path}")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasureError(f"{deck_path}: ngspice wrote no {output}; see {log_path}")


# measurement steps

def collector_admittance(bench: Bench) -> tuple[float, float, float]:
    """Idle collector current and the collector admittance with the load absent."""
    elements = "* probe current into the collector\niprobe 0 col dc 0 ac 1\n"
    control = """\
op
let idle_a = i(vmeter)
echo "idle_a $&idle_a" > admittance.txt
ac lin 1 60g 60g
let admittance = 1/v(col)
let conductance_s = real(admittance)
let susceptance_s = imag(admittance)
echo "conductance_s $&conductance_s" >> admittance.txt
echo "susceptance_s $&susceptance_s" >> admittance.txt"""
    run_spice(bench.folder, "admittance", deck(bench, "Comla output stage collector admittance", elements, control), ["admittance.txt"])

    params = read_params(bench.folder / "admittance.txt")
    for name in ("idle_a", "conductance_s", "susceptance_s"):
        if name not in params:
            raise MeasureError(f"{bench.folder / 'admittance.txt'}: no {name}")
    return params["idle_a"], params["conductance_s"], params["susceptance_s"]


def small_signal_gains(bench: Bench, tuning: str, loads: list[str]) -> dict[str, float]:
    """Transducer gain in dB at each load, keyed by the load as written in the deck."""
    control = f"""\
foreach resistance {' '.join(loads)}
  alter rload = $resistance
  ac lin 1 60g 60g
  let amplitude = abs(v(load))
  echo "load{{$resistance}} $&amplitude" >> gain.txt
  destroy
end"""
    elements = tuning + "\n" + load_lines(float(loads[0]))
    text = deck(bench, "Comla output stage small-signal gain", elements, control, ac=1)
    run_spice(bench.folder, "gain", text, ["gain.txt"])

    # refer the load power to the available source power
    params = read_params(bench.folder / "gain.txt")
    available = 1.0 / (8 * SOURCE_OHM)
    gains = {}
    for load in loads:
        key = f"load{load}"
        if key not in params or not params[key] > 0:
            raise MeasureError(f"{bench.folder / 'gain.txt'}: no gain for {load} ohm")
        gains[load] = 10 * math.log10(params[key] ** 2 / (2 * float(load)) / available)
    return gains


@dataclass(frozen=True)
class Sweep:
    resistance: float
    pin_dbm: np.ndarray
    pout_dbm: np.ndarray
    knee_v: np.ndarray
    idle_a: float
    input_dbm: float
    output_dbm: float


def measure_level(path: Path, resistance: float) -> tuple[float, float, float]:
    """Load power in dBm, lowest VCE and mean collector current of one drive level."""
    table = read_table(path)
    time_s = column(table, "time", path, complex_expected=False)
    if time_s[-1] < STOP_S * (1 - 1e-9):
        raise MeasureError(f"{path}: record ends at {time_s[-1]:.6g} s, before {STOP_S:.6g} s (truncated)")
    load = column(table, "v(load)", path, complex_expected=False)
    vce = column(table, "vce", path, complex_expected=False)
    current = column(table, "icol", path, complex_expected=False)

    end = float(time_s[-1])
    start = end - WINDOW_S
    try:
        late = abs(harmonic(time_s, load, FREQUENCY, start, end))
        early = abs(harmonic(time_s, load, FREQUENCY, start - WINDOW_S, start))
        knee = -period_max(time_s, -vce, FREQUENCY, start, end)
        idle = period_mean(time_s, current, FREQUENCY, start, end)
    except MeasureError as exc:
        raise MeasureError(f"{path}: {exc}") from None

    # Reject a level whose load voltage still drifts, because its power is not the steady state.
    if late <= 0 or early <= 0:
        raise MeasureError(f"{path}: no fundamental across the load")
    drift = 20 * math.log10(late / early)
    if abs(drift) > SETTLE_LIMIT_DB:
        raise MeasureError(f"{path}: load voltage still moves by {drift:+.3f} dB over the last {WINDOW_S * 1e9:g} ns; lengthen the transient")
    return 10 * math.log10(late**2 / (2 * resistance) / 1e-3), knee, idle


def sweep_load(bench: Bench, index: int, load: str, tuning: str, levels: list[float]) -> Sweep:
    resistance = float(load)
    pins = [f"{level:.2f}" for level in levels]
    stem = f"load{index}"
    outputs = [f"{stem}_pin{pin}.txt" for pin in pins]
    control = f"""\
foreach pin {' '.join(pins)}
  let emf = sqrt(8*{SOURCE_OHM:g}*1e-3*10^($pin/10))
  alter @vsource[sin] = [ 0 $&emf {FREQUENCY:g} 0 0 0 ]
  save v(load) v(col) v(emit) i(vmeter)
  tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}
  let vce = v(col) - v(emit)
  let icol = i(vmeter)
  wrdata {stem}_pin{{$pin}}.txt v(load) vce icol
  destroy
end"""
    elements = tuning + "\n" + load_lines(resistance)
    run_spice(bench.folder, stem, deck(bench, f"Comla output stage drive sweep into {load} ohm", elements, control), outputs)

    # measure every level
    rows = np.array([measure_level(bench.folder / output, resistance) for output in outputs])
    pin = np.array([float(value) for value in pins])
    input_dbm, output_dbm = one_db_point(pin, rows[:, 0])
    if input_dbm < pin[1]:
        raise MeasureError(
            f"{load} ohm compresses by 1 dB below the second drive level ({pin[1]:.2f} dBm), "
            "where the two lowest levels are too far apart to place it"
        )
    return Sweep(resistance, pin, rows[:, 0], rows[:, 1], float(rows[0, 2]), input_dbm, output_dbm)


def main() -> int:
    program = "loadpull.py"
    try:
        folder, header, netlist, vdd = _environment()
        collector, emitter = read_coils(DESIGN_NETLIST)
        bench = Bench(folder, header, netlist, vdd, collector, emitter)
        print(
            f"{program}: Lc2 {collector.inductance * 1e12:.4g} pH {collector.resistance:.4g} ohm, "
            f"Le2 {emitter.inductance * 1e12:.4g} pH {emitter.resistance:.4g} ohm",
            file=sys.stderr,
            flush=True,
        )

        # Tune out the collector susceptance. The design's Lc2 also resonates
        # the output match, which this testbench leaves out, so the net
        # susceptance can be inductive and then a capacitor cancels it.
        idle, conductance, susceptance = collector_admittance(bench)
        kind, value = tuning_element(susceptance, FREQUENCY)
        tuning = tuning_lines(kind, value)
        unit = "pH" if kind == "inductor" else "fF"
        scale = 1e12 if kind == "inductor" else 1e15
        print(
            f"{program}: collector {conductance * 1e3:.4g} mS {susceptance * 1e3:+.4g} mS at idle {idle * 1e3:.4g} mA, "
            f"tuned by a {value * scale:.4g} {unit} {kind}",
            file=sys.stderr,
            flush=True,
        )

        # set the drive range of every load
        loads = [f"{resistance:.4g}" for resistance in LOADS_OHM]
        gains = small_signal_gains(bench, tuning, loads)

        # sweep the loads one at a time
        sweeps = []
        for index, load in enumerate(loads, start=1):
            started = time.monotonic()
            levels = drive_levels(gains[load], idle, vdd)
            sweep = sweep_load(bench, index, load, tuning, levels)
            sweeps.append(sweep)
            print(
                f"{program}: load {index}/{len(loads)} {load} ohm: gain {gains[load]:.2f} dB, "
                f"OP1dB {sweep.output_dbm:.2f} dBm at {sweep.input_dbm:.2f} dBm "
                f"({levels[0]:.1f} to {levels[-1]:.1f} dBm, {time.monotonic() - started:.0f} s)",
                file=sys.stderr,
                flush=True,
            )

        # find the optimum and the hand value
        ropt, best = optimum_load([sweep.resistance for sweep in sweeps], [sweep.output_dbm for sweep in sweeps])
        chosen = sweeps[best]
        knee = float(np.interp(chosen.input_dbm, chosen.pin_dbm, chosen.knee_v))

        # take the current swing of the array from one emitter
        units = count_units(netlist.read_text())
        per_emitter = emitter_swing(bench)
        rhand, swing = hand_load(vdd, knee, chosen.idle_a, units * per_emitter, collector.resistance, emitter.resistance)
        print(
            f"{program}: V1 {swing:.4g} V, Ipp {units} x {per_emitter * 1e3:.4g} mA",
            file=sys.stderr,
            flush=True,
        )

        emit_all({
            "ropt_ohm": ropt,
            "rhand_ohm": rhand,
            "ropt_error_pct": 100.0 * abs(ropt - rhand) / rhand,
            "knee_v": knee,
            "idc_ma": chosen.idle_a * 1e3,
            "ipp_ma": units * per_emitter * 1e3,
            "op1db_best_dbm": chosen.output_dbm,
        })
    except MeasureError as exc:
        return fail(program, str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
