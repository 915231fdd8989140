"""Output-stage bias loop in every back-off setting"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.loopgain import BREAK_NODE, DESIGN_NETLIST, SUPPLIES, break_loop, phase_margin, read_loop, run_spice  # noqa: E402
from measure.waveform import MeasureError, column, emit_all, fail, read_table  # noqa: E402

PROGRAM = "backoff_loop.py"
CELL = "comla_out"
GATE_NET = "xback.xarray.xout." + BREAK_NODE
SETTINGS = {"00": (0, 0), "01": (0, 1), "10": (1, 0)}

# reference units conducting in each setting
ACTIVE = {"00": (1, 2), "01": (1, 2, 3), "10": (1, 2, 3, 4)}

STEP_AT = 4e-9
STOP = 14e-9
EDGE = 50e-12
BEFORE = 0.5e-9  # mean over this span before the step
AFTER = 1e-9  # settled value over the last span of the record
POINTS_PER_DECADE = 40


def alters(bits: tuple[int, int]) -> str:
    """Set the bo pins through the sources of bench/supplies.spice, at the vddl level."""
    return "\n".join([
        "let level = @vddl[dc]",
        f"let high1 = level*{bits[0]}",
        f"let high0 = level*{bits[1]}",
        "alter vbo1 dc = $&high1",
        "alter vbo0 dc = $&high0",
    ])


def loop_deck(header: Path, netlist_text: str, bits: tuple[int, int]) -> str:
    return f"""\
Comla output bias loop gain in back-off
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
{alters(bits)}
ac dec {POINTS_PER_DECADE} 10 100g
let loop = -v(iref2)/v(xdut.{GATE_NET})
wrdata loop.txt loop
.endc
.end
"""


def step_deck(header: Path, netlist_text: str, bits: tuple[int, int], units: tuple[int, ...]) -> str:
    """A 10% step of iref2 with a real edge, as bench/bias_step.sp makes it."""
    probes = " ".join(f"@q.xdut.xback.xarray.xout.xqr{unit}.qnpn13g2[ic]" for unit in units)
    lets = "\n".join(f"let ref{unit} = @q.xdut.xback.xarray.xout.xqr{unit}.qnpn13g2[ic]" for unit in units)
    names = " ".join(f"ref{unit}" for unit in units)
    return f"""\
Comla output bias loop after a 10 percent reference step in back-off
.include "{header}"
{netlist_text}
.include "{DESIGN_NETLIST}"
.include "{Path(SUPPLIES).with_name('reference.spice')}"
.include "{Path(SUPPLIES).with_name('supply_path.spice')}"

vcc vcc_supply 0 {{vdd}}
vddl vddl_supply 0 {{vddl}}
vrail reference_rail 0 {{reference_rail}}
vbo1 bo1_driver 0 dc 0
rbo1 bo1_driver bo1 1k
cbo1 bo1 0 20f
vbo0 bo0_driver 0 dc 0
rbo0 bo0_driver bo0 1k
cbo0 bo0 0 20f
iprogram1 0 program1 {{iref_drv}}
xreference1 iref1_source program1 reference_rail comla_reference
vmeter1 iref1_source iref1 0
iprogram2 0 program2 pwl(0 {{iref_out}} {STEP_AT:g} {{iref_out}} {STEP_AT + EDGE:g} {{1.1*iref_out}})
xreference2 iref2_source program2 reference_rail comla_reference
vmeter2 iref2_source iref2 0

xdut rfin rfout iref1 iref2 vcc vddl 0 bo1 bo0 comla
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{alters(bits)}
save iref2 xdut.xback.xarray.xout.bias l.xdut.xback.xarray.xlc2.lcoil#branch {probes}
tran 1p {STOP:g} 0 1p
{lets}
let bias = v(xdut.xback.xarray.xout.bias)
let stage = l.xdut.xback.xarray.xlc2.lcoil#branch
wrdata step.txt bias stage {names}
.endc
.end
"""


# figures

def overshoot_pct(time, values, step_at: float) -> float:
    """Overshoot of a rising step in percent of the step, from the mean before it and the mean at the end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 10:
        raise MeasureError(f"time and values must be 1-D of equal length, 10 points or more (got {time.shape}, {values.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    end = time[-1]
    if not time[0] <= step_at - BEFORE or not step_at + AFTER < end - AFTER:
        raise MeasureError(f"the record from {time[0]:.3g} to {end:.3g} s does not hold the step at {step_at:.3g} s "
                           f"with {BEFORE:.3g} s before it and {AFTER:.3g} s of settling at the end")

    def mean(start, stop):
        inside = (time >= start) & (time <= stop)
        return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    before = mean(step_at - BEFORE, step_at)
    after = mean(end - AFTER, end)
    if not after > before:
        raise MeasureError(f"the signal does not rise with the step ({before:.6g} before, {after:.6g} after)")
    peak = float(np.max(values[time >= step_at]))
    return 100.0 * (peak - after) / (after - before)


def worst(figures: dict[str, float], pick) -> tuple[str, float]:
    """The key whose figure pick (min or max) selects, and that figure."""
    if not figures:
        raise MeasureError("no figures to compare")
    key = pick(figures, key=lambda name: figures[name])
    return key, figures[key]


def step_overshoot(path: Path, units: tuple[int, ...]) -> float:
    """Worst overshoot of the bias line, the stage current and each conducting reference collector."""
    table = read_table(path)
    time = column(table, "time", path, complex_expected=False)
    names = ["bias", "stage"] + [f"ref{unit}" for unit in units]
    found = {name: overshoot_pct(time, column(table, name, path, complex_expected=False), STEP_AT) for name in names}
    return worst(found, max)[1]


def main() -> int:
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
        opened, gate = break_loop(text, CELL)
        if gate != "iref":
            raise MeasureError(f"{CELL}: the follower's gate is on {gate!r}, the iref pin expected")

        # open the loop, then step the reference, in each setting
        figures, margins, overshoots = {}, {}, {}
        for code, bits in SETTINGS.items():
            table = run_spice(folder / f"bo{code}", loop_deck(header, opened, bits))
            crossing, margin = phase_margin(*read_loop(table))
            step = run_spice(folder / f"bo{code}", step_deck(header, text, bits, ACTIVE[code]), "step")
            overshoot = step_overshoot(step, ACTIVE[code])
            print(f"{PROGRAM}: bo {code}: crossing {crossing / 1e6:.4g} MHz, phase margin {margin:.2f} deg, "
                  f"overshoot {overshoot:.2f}%", file=sys.stderr, flush=True)
            figures[f"crossing_bo{code}_mhz"] = crossing / 1e6
            figures[f"pm_bo{code}_deg"] = margin
            figures[f"overshoot_bo{code}_pct"] = overshoot
            margins[code], overshoots[code] = margin, overshoot

        # report the worst setting
        figures["pm_min_deg"] = worst(margins, min)[1]
        figures["overshoot_max_pct"] = worst(overshoots, max)[1]
        emit_all(figures)
    except MeasureError as exc:
        return fail(PROGRAM, str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
