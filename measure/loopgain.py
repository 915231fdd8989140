"""Bias loop gain of the Comla stages"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import MeasureError, column, emit_all, fail, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN_NETLIST = ROOT / "netlist" / "comla.spice"
SUPPLIES = ROOT / "bench" / "supplies.spice"

# stage name, its cell and its iref pin at the top level
STAGES = (("drv", "comla_drv", "iref1"), ("out", "comla_out", "iref2"))
FOLLOWER = "xmh"
FOLLOWER_CHANNEL = {"vddl", "bias"}
BREAK_NODE = "loop_gate"

START_HZ = 10.0
STOP_HZ = 100e9
POINTS_PER_DECADE = 40

_SPICE_ERROR = re.compile(
    r"^\s*error\b|simulation interrupted|aborted|unable to find definition",
    re.IGNORECASE | re.MULTILINE,
)


# netlist

def break_loop(netlist_text: str, cell: str, follower: str = FOLLOWER) -> tuple[str, str]:
    """Open the loop of one cell at its follower's gate.

    The gate moves to BREAK_NODE, and a 0 V source with an AC value of 1
    joins BREAK_NODE to the net the gate was on, so the operating point is
    unchanged. Returns the new netlist and that net.
    """
    lines = netlist_text.splitlines()
    start = next(
        (index for index, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}\s", line)),
        None,
    )
    if start is None:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if end is None:
        raise MeasureError(f"subcircuit {cell} has no .ends")

    # find the follower by name, or in an extracted cell by its nets, where
    # it may come as several devices
    body = [(index, lines[index].split()) for index in range(start + 1, end)]
    found = [index for index, fields in body if fields[:1] and fields[0].lower() == follower]
    if len(found) > 1:
        raise MeasureError(f"{cell} has {len(found)} {follower} lines")
    if not found:
        found = [index for index, fields in body
                 if len(fields) > 5 and re.fullmatch(r"(?i)sg13_(lv|hv)_nmos", fields[5])
                 and {fields[1].lower(), fields[3].lower()} == FOLLOWER_CHANNEL]
    if not found:
        raise MeasureError(f"{cell} has no {follower} line and no NMOS from vddl to bias, so its loop cannot be opened")
    for index in found:
        fields = lines[index].split()
        if len(fields) < 6 or "=" in "".join(fields[1:5]):
            raise MeasureError(f"{cell}: follower line {lines[index]!r} has no drain, gate, source and bulk")
    gates = {lines[index].split()[2] for index in found}
    if len(gates) > 1:
        raise MeasureError(f"{cell}: the follower's devices have gates on {', '.join(sorted(gates))}")
    gate = gates.pop()
    if gate.lower() == BREAK_NODE:
        raise MeasureError(f"{cell}: the follower is already opened")

    # move the gates and insert the probe
    for index in found:
        fields = lines[index].split()
        fields[2] = BREAK_NODE
        lines[index] = " ".join(fields)
    lines.insert(found[-1] + 1, f"vloop {BREAK_NODE} {gate} dc 0 ac 1")
    return "\n".join(lines) + "\n", gate


# figures

def phase_margin(frequency, loop) -> tuple[float, float]:
    """Unity-gain frequency and phase margin in degrees of a loop gain.

    The loop gain is T = -v(return) / v(injected). The margin is 180 degrees
    less the phase lag of T at the last frequency where |T| falls through 1,
    with the lag taken between 0 and 360 degrees. A loop whose |T| never
    exceeds 1 has no margin to read.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape:
        raise MeasureError(f"frequency and loop gain must be 1-D of equal length (got {frequency.shape} and {loop.shape})")
    if frequency.size < 3:
        raise MeasureError(f"{frequency.size} frequencies, at least 3 are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("frequencies or loop gain hold NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above 1")

    # find the last fall through 1
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise MeasureError(f"loop gain does not fall below 1 by {frequency[-1]:.3g} Hz")
    index = int(falls[-1])
    share = -math.log(magnitude[index]) / math.log(magnitude[index + 1] / magnitude[index])
    crossing = float(frequency[index] * (frequency[index + 1] / frequency[index]) ** share)

    # interpolate the phase on the short way round
    step = float(np.angle(loop[index + 1] / loop[index]))
    phase = float(np.angle(loop[index])) + share * step
    lag = math.degrees(-phase) % 360.0
    return crossing, 180.0 - lag


def worst_margin(margins: dict[str, float]) -> tuple[str, float]:
    """Stage with the least phase margin, and that margin."""
    if not margins:
        raise MeasureError("no stage margins to compare")
    stage = min(margins, key=lambda name: margins[name])
    return stage, margins[stage]


# decks

def deck(header: Path, netlist_text: str, stage_pin: str, gate_net: str) -> str:
    return f"""\
Comla bias loop gain
.include "{header}"
{netlist_text}
.include "{DESIGN_NETLIST}"
.include "{SUPPLIES}"

xdut rfin rfout iref1 iref2 vcc vddl 0 bo1 bo0 comla
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}
let loop = -v({stage_pin})/v(xdut.{gate_net})
wrdata loop.txt loop
.endc
.end
"""


def run_spice(folder: Path, text: str, name: str = "loop") -> Path:
    """Run one deck in folder as NAME.sp and return the table NAME.txt that it writes."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    table_path = folder / f"{name}.txt"
    deck_path.write_text(text)
    table_path.unlink(missing_ok=True)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True
        )
    except FileNotFoundError:
        raise MeasureError("ngspice not found") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{deck_path}: ngspice exited with {result.returncode}; see {log_path}")
    error = _SPICE_ERROR.search(log)
    if error:
        line = log[error.start():].splitlines()[0].strip()
        raise MeasureError(f"{deck_path}: ngspice reported {line!r}; see {log_path}")
    if not table_path.is_file():
        raise MeasureError(f"{deck_path}: ngspice wrote no {table_path.name}; see {log_path}")
    return table_path


def read_loop(path) -> tuple[np.ndarray, np.ndarray]:
    table = read_table(path)
    first = next(iter(table))
    if first != "frequency":
        raise MeasureError(f"{path}: first column is {first!r}, 'frequency' expected (an AC table)")
    frequency = column(table, "frequency", path, complex_expected=False)
    return frequency, column(table, "loop", path, complex_expected=True)


def main() -> int:
    program = "loopgain.py"
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set; run this through signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        text = netlist.read_text()

        # open one stage's loop at a time
        figures = {}
        margins = {}
        for stage, cell, pin in STAGES:
            opened, gate = break_loop(text, cell)
            if gate != "iref":
                raise MeasureError(f"{cell}: {FOLLOWER} gate is on {gate!r}, the iref pin expected")
            gate_net = {"comla_drv": "xfront.xdrv", "comla_out": "xback.xarray.xout"}[cell] + "." + BREAK_NODE
            table = run_spice(folder / stage, deck(header, opened, pin, gate_net))
            crossing, margin = phase_margin(*read_loop(table))
            print(f"{program}: {stage}: crossing {crossing / 1e6:.4g} MHz, phase margin {margin:.2f} deg", file=sys.stderr, flush=True)
            figures[f"{stage}_crossing_mhz"] = crossing / 1e6
            figures[f"{stage}_phase_margin_deg"] = margin
            margins[stage] = margin

        # report the worst stage
        _, figures["phase_margin_deg"] = worst_margin(margins)
        emit_all(figures)
    except MeasureError as exc:
        return fail(program, str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
