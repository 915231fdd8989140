"""Back-off mode change figures"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.drive import positive, read_params  # noqa: E402
from measure.waveform import MeasureError, column, emit_all, fail, read_table, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 60e9
BAND = 0.05
SETTLED_FROM_S = 15e-9
FINAL_S = 1e-9
EXIT_UNSETTLED = 3

# bo pin crossings closer than this are one step (both bits of 01 to 10)
GROUP_S = 0.5e-9
SAMPLES_PER_PERIOD = 64

LEVELS = {"00": 0, "01": 1, "10": 2}

_SPICE_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|error:|simulation interrupted|aborted|timestep too small|unable to find definition|"
    r"no such command|is not a valid .* line|undefined parameter|unable to open|too (few|many) parameters|"
    r"mismatched XSPICE/co-simulator|can not be reused",
    re.IGNORECASE | re.MULTILINE,
)


def progress(text: str) -> None:
    print(f"backoff_step.py: {text}", file=sys.stderr, flush=True)


# bo steps

def crossings(time: np.ndarray, values: np.ndarray, threshold: np.ndarray) -> list[tuple[float, int]]:
    """Times at which values cross threshold, with the new logic value."""
    high = values > threshold
    found = []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        above = values[index] - threshold[index]
        after = values[index + 1] - threshold[index + 1]
        fraction = above / (above - after) if above != after else 0.0
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])), int(high[index + 1])))
    return found


def bo_steps(time, bo1, bo0, vddl) -> tuple[str, list[tuple[float, str, str]]]:
    """The code at the start and each step as (time, code before, code after).

    The step time is the first pin crossing of the step, at half of vddl.
    """
    threshold = 0.5 * vddl
    start = f"{int(bo1[0] > threshold[0])}{int(bo0[0] > threshold[0])}"
    events = sorted(
        [(t, 1, value) for t, value in crossings(time, bo1, threshold)]
        + [(t, 0, value) for t, value in crossings(time, bo0, threshold)]
    )
    bits = [int(start[1]), int(start[0])]
    code = start
    steps = []
    index = 0
    while index < len(events):
        first = events[index][0]
        while index < len(events) and events[index][0] - first <= GROUP_S:
            _, bit, value = events[index]
            bits[bit] = value
            index += 1
        after = f"{bits[1]}{bits[0]}"
        if after != code:
            steps.append((first, code, after))
            code = after
    for at, before, after in steps:
        if before not in LEVELS or after not in LEVELS:
            raise MeasureError(f"bo takes the code {after if after not in LEVELS else before} at {at * 1e9:.3f} ns")
        if abs(LEVELS[after] - LEVELS[before]) != 1:
            raise MeasureError(f"bo jumps from {before} to {after} at {at * 1e9:.3f} ns")
    if start not in LEVELS:
        raise MeasureError(f"bo starts at {start}")
    return start, steps


# period average

def period_average(time, values, frequency) -> tuple[np.ndarray, np.ndarray]:
    """Mean over one period centred on each point of a uniform grid."""
    period = 1.0 / frequency
    step = period / SAMPLES_PER_PERIOD
    grid = np.arange(time[0], time[-1], step)
    if grid.size <= SAMPLES_PER_PERIOD:
        raise MeasureError(f"record spans {(time[-1] - time[0]) / period:.2f} periods, too short to average")
    largest = float(np.max(np.diff(time)))
    if largest > period / 20:
        raise MeasureError(f"largest time step is {largest:.4g} s, above 1/20 of the period")
    samples = np.interp(grid, time, values)
    kernel = np.ones(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    averaged = np.convolve(samples, kernel, mode="valid")
    centres = grid[: averaged.size] + 0.5 * (SAMPLES_PER_PERIOD - 1) * step
    return centres, averaged


def window_mean(grid, averaged, start, stop) -> float:
    inside = (grid >= start) & (grid <= stop)
    if not np.any(inside):
        raise MeasureError(f"no averaged point between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.mean(averaged[inside]))


def settling(grid, averaged, start, steps, end, band, final, period) -> tuple[list[dict], dict[str, float]]:
    """Settling of the averaged current after each step, and the final current of each code.

    Every hold of a code ends with the mean over the last final seconds of
    averages that end before the next step or the end of the record. The
    final current of a code is that of its last hold, and a step must bring
    the current within band times its change of that value.
    """
    # read the end of every hold
    holds = []
    edges = [grid[0]] + [at for at, _, _ in steps] + [end]
    codes = [start] + [after for _, _, after in steps]
    for begin, stop, code in zip(edges, edges[1:], codes):
        if stop - begin <= final + 0.5 * period:
            raise MeasureError(f"code {code} at {begin * 1e9:.3f} ns is held less than {final * 1e9:g} ns")
        value = window_mean(grid, averaged, stop - 0.5 * period - final, stop - 0.5 * period)
        holds.append({"code": code, "begin": begin, "stop": stop, "value": value})
    # The last hold of 01 is on the way back, which comes from below and
    # settles in a few ns, while the way down carries a slow thermal tail.
    finals = {hold["code"]: hold["value"] for hold in holds}

    # settle each step on the final current of its code
    results = []
    for index, (at, code_before, code_after) in enumerate(steps):
        before = holds[index]["value"]
        stop = holds[index + 1]["stop"]
        value = finals[code_after]
        size = abs(value - before)
        if size < 1e-3 * max(abs(value), abs(before)) or size == 0:
            raise MeasureError(
                f"step {code_before} to {code_after} at {at * 1e9:.3f} ns moves the current by {size * 1e3:.4g} mA only"
            )

        # leave out the averages that reach past the next step
        inside = (grid >= at) & (grid < stop - 0.5 * period)
        outside = np.abs(averaged[inside] - value) > band * size
        times = grid[inside]
        settled = not outside[-1]
        settle = float(times[np.nonzero(outside)[0][-1]] - at) if np.any(outside) else 0.0
        results.append(
            {"at": at, "before": code_before, "after": code_after, "current": value, "size": size,
             "settle": settle if settled else stop - at, "settled": settled, "held": stop - at,
             "left": holds[index + 1]["value"]}
        )
    return results, finals


# figures

def measure(stem, frequency=FREQUENCY, band=BAND, settled_from=SETTLED_FROM_S, final=FINAL_S) -> dict[str, float]:
    table_path = Path(f"{stem}.txt")
    params_path = Path(f"{stem}.params")
    params = read_params(params_path)
    if "tstop" not in params:
        raise MeasureError(f"{params_path}: no tstop")

    # read the record
    table = read_table(table_path)
    if next(iter(table)) != "time":
        raise MeasureError(f"{table_path}: first column is not time")
    time_s = column(table, "time", table_path, complex_expected=False)
    if time_s[-1] < params["tstop"] * (1 - 1e-8):
        raise MeasureError(
            f"{table_path}: record ends at {time_s[-1]:.9g} s, before tstop = {params['tstop']:.9g} s (truncated)"
        )
    if np.any(np.diff(time_s) <= 0):
        raise MeasureError(f"{table_path}: time does not rise")
    vddl = column(table, "v(vddl)", table_path, complex_expected=False)
    bo1 = column(table, "v(bo1)", table_path, complex_expected=False)
    bo0 = column(table, "v(bo0)", table_path, complex_expected=False)
    current = column(table, "i_out", table_path, complex_expected=False)
    collectors = [name for name in table if name.startswith("vce")]
    if not collectors:
        raise MeasureError(f"{table_path}: no vce* column")
    pins = [name for name in table if name.startswith("v(iref")]
    if not pins:
        raise MeasureError(f"{table_path}: no v(iref*) column")

    # find the steps
    start, steps = bo_steps(time_s, bo1, bo0, vddl)
    if not steps:
        raise MeasureError(f"{table_path}: bo never steps (stays at {start})")
    if steps[0][0] < settled_from:
        raise MeasureError(f"{table_path}: first step at {steps[0][0] * 1e9:.3f} ns, before the settling ends")
    codes = " ".join([start] + [after for _, _, after in steps])
    progress(f"{table_path}: {time_s.size} points to {time_s[-1] * 1e9:.3f} ns, bo {codes}")

    # settle each step
    grid, averaged = period_average(time_s, current, frequency)
    results, finals = settling(grid, averaged, start, steps, float(grid[-1]), band, final, 1.0 / frequency)
    for result in results:
        outcome = "settled in" if result["settled"] else "NOT settled within the band after"
        progress(
            f"{result['before']} to {result['after']} at {result['at'] * 1e9:.3f} ns: "
            f"final {result['current'] * 1e3:.3f} mA, {result['left'] * 1e3:.3f} mA when it is left, "
            f"step {result['size'] * 1e3:.3f} mA, {outcome} {result['settle'] * 1e9:.3f} ns of {result['held'] * 1e9:.3f} ns"
        )

    # take the peak VCE after the settling
    late = time_s >= settled_from
    vce_max = max(float(np.max(column(table, name, table_path, complex_expected=False)[late])) for name in collectors)
    iref_max = max(float(np.max(column(table, name, table_path, complex_expected=False)[late])) for name in pins)

    figures = {
        "settle_ns": 1e9 * max(result["settle"] for result in results),
        "vce_max_v": vce_max,
        "iref_max_v": iref_max,
        "steps": float(len(steps)),
    }
    if len(steps) > 1:
        figures["wait_ns"] = 1e9 * min(b[0] - a[0] for a, b in zip(steps, steps[1:]))
    for code, value in finals.items():
        figures[f"iout_{code}_ma"] = 1e3 * value
    unsettled = [
        f"{result['before']} to {result['after']} at {result['at'] * 1e9:.3f} ns"
        for result in results if not result["settled"]
    ]
    return figures, unsettled


# simulation

def run_spice(folder: Path, name: str, text: str, expected: list[str]) -> None:
    seconds = run_ngspice(folder, name, text, expected, _SPICE_ERROR)
    progress(f"{name}.sp: done in {seconds:.0f} s")


def deck_head(title: str, header: Path, netlist: Path, controller: int) -> str:
    return f"""\
{title}
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'netlist' / 'comla.spice'}"
.include "{ROOT / 'bench' / 'reference.spice'}"
.param controller={controller}
.include "{ROOT / 'bench' / 'backoff_step.sp'}"
"""


SAVED = (
    "v(rfout) v(vcc) v(vddl) v(bo1) v(bo0) v(iref1) v(iref2) i(vcc) "
    "l.xdut.xback.xarray.xlc2.lcoil#branch l.xdut.xfront.xlc1.lcoil#branch "
    "xdut.d1 xdut.xfront.e1 xdut.xfront.xdrv.cref1 xdut.xfront.xdrv.bias xdut.xfront.xdrv.vbe "
    "xdut.xback.xarray.c2 xdut.xback.xarray.col1 xdut.xback.xarray.emit1 xdut.xback.xarray.col2 "
    "xdut.xback.xarray.emit2 xdut.xback.xarray.col3 xdut.xback.xarray.emit3 xdut.xback.xarray.col4 "
    "xdut.xback.xarray.emit4 xdut.xback.xarray.xout.cref1 xdut.xback.xarray.xout.cref2 "
    "xdut.xback.xarray.xout.bias xdut.xback.xarray.xout.vbe xdut.xback.xarray.xout.bref1 "
    "xdut.xback.xarray.xout.bref3 xdut.xback.xarray.xout.bref4"
)

# The output-stage current is that of its collector feed Lc2 (the coil's own
# branch, which carries all of its DC), and the driver's that of Lc1.
RECORD = """\
let i_out = l.xdut.xback.xarray.xlc2.lcoil#branch
let i_drv = l.xdut.xfront.xlc1.lcoil#branch
let i_vcc = -i(vcc)
let bias_drv = v(xdut.xfront.xdrv.bias)
let bias_out = v(xdut.xback.xarray.xout.bias)
let vce_drv = v(xdut.d1) - v(xdut.xfront.e1)
let vce_drv_ref = v(xdut.xfront.xdrv.cref1) - v(xdut.xfront.e1)
let vce_drv_diode = v(xdut.xfront.xdrv.vbe)
let vce_out1 = v(xdut.xback.xarray.col1) - v(xdut.xback.xarray.emit1)
let vce_out2 = v(xdut.xback.xarray.col2) - v(xdut.xback.xarray.emit2)
let vce_out3 = v(xdut.xback.xarray.col3) - v(xdut.xback.xarray.emit3)
let vce_out4 = v(xdut.xback.xarray.col4) - v(xdut.xback.xarray.emit4)
let vce_out_ref1 = v(xdut.xback.xarray.xout.cref1) - v(xdut.xback.xarray.emit2)
let vce_out_ref2 = v(xdut.xback.xarray.xout.cref2) - v(xdut.xback.xarray.emit3)
let vce_out_ref3 = v(xdut.xback.xarray.xout.cref1) - v(xdut.xback.xarray.emit1)
let vce_out_ref4 = v(xdut.xback.xarray.xout.cref2) - v(xdut.xback.xarray.emit1)
let vce_out_diode = v(xdut.xback.xarray.xout.vbe)
let bref1 = v(xdut.xback.xarray.xout.bref1)
let bref3 = v(xdut.xback.xarray.xout.bref3)
let bref4 = v(xdut.xback.xarray.xout.bref4)
wrdata backoff_step.txt v(vddl) v(bo1) v(bo0) i_out i_drv i_vcc v(rfout) v(iref1) v(iref2) bias_drv bias_out \
bref1 bref3 bref4 vce_drv vce_drv_ref vce_drv_diode vce_out1 vce_out2 vce_out3 vce_out4 vce_out_ref1 vce_out_ref2 \
vce_out_ref3 vce_out_ref4 vce_out_diode
"""


def simulate(folder: Path, header: Path, netlist: Path) -> Path:
    """Run the AC and the mode-change transient, and return the record's stem."""
    folder.mkdir(parents=True, exist_ok=True)

    # compile the controller into the run folder
    if shutil.which("iverilog") is None:
        raise MeasureError("iverilog not found")
    sources = [ROOT / "rtl" / "comla_ctrl.sv", ROOT / "bench" / "comla_ctrl_step.sv"]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "comla_ctrl_step", "-o", "comla_ctrl_step.vvp", *map(str, sources)],
        cwd=folder, capture_output=True, text=True,
    )
    if compiled.returncode != 0 or not (folder / "comla_ctrl_step.vvp").is_file():
        raise MeasureError(f"the controller did not compile: {(compiled.stderr or compiled.stdout).strip()}")
    progress("controller compiled")

    # Libvvp runs once in a process, so the small-signal gain comes from a
    # run of its own with bo held at 00.
    ac_deck = deck_head("Comla back-off mode change, gain at full bias", header, netlist, 0) + """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 60g 60g
let s21 = 2*v(rfout)
wrdata ac.txt s21
.endc
.end
"""
    run_spice(folder, "ac", ac_deck, ["ac.txt"])
    table = read_table(folder / "ac.txt")
    s21 = column(table, "s21", folder / "ac.txt", complex_expected=True)
    if s21.size != 1 or abs(s21[0]) == 0:
        raise MeasureError(f"{folder / 'ac.txt'}: one non-zero S21 expected")
    gain_db = 20 * math.log10(abs(s21[0]))

    # drive 6 dB below the compression drive
    pin_dbm = 4.0 - gain_db - 6.0
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    progress(f"S21 {gain_db:.3f} dB, drive {pin_dbm:.3f} dBm")
    (folder / "backoff_step.params").write_text(f"pin_dbm {pin_dbm:.9g}\ns21_db {gain_db:.9g}\n")

    # step the code down and back under the tone
    tran_deck = deck_head("Comla back-off mode change under a 60 GHz tone", header, netlist, 1) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vsource[sin] = [ 0 {emf:.9g} 60g 0 0 0 ]
echo "tstop $&tstop" >> backoff_step.params
save {SAVED}
tran 0.25p $&tstop 0 0.25p
{RECORD}.endc
.end
"""
    run_spice(folder, "tran", tran_deck, ["backoff_step.txt"])
    return folder / "backoff_step"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="backoff_step.py",
        description="Settling of the output-stage current and peak VCE through a change of the back-off code.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog=f"""\
STEM.txt is an ngspice wrdata table (wr_singlescale, wr_vecnames) with the
columns time, v(vddl), v(bo1), v(bo0), i_out (output-stage current), vce*
(collector-emitter voltage of each transistor) and v(iref*) (reference pin
voltages). STEM.params gives tstop, which the record must reach. Without
STEM, the script runs the bench in $SIGNOFF_DIR from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and measures its record.

A step is a change of the code on the bo pins, each read at half of vddl,
and its time is the first pin crossing. The current is averaged over one
period. Each hold of a code ends with the mean over its last FINAL ns, and
the final current of a code is that of its last hold. These figures are
printed:
  settle_ns    longest time from a step until the current stays within
               BAND of its change of the final current of the new code
  vce_max_v    peak of the vce* columns from SETTLED ns on
  iref_max_v   peak of the v(iref*) columns from SETTLED ns on
  steps        number of steps
  wait_ns      shortest time between two steps
  iout_CODE_ma final current of each code

The exit status is 0, 1 when an input cannot be measured (nothing is printed),
and {EXIT_UNSETTLED} when the figures are printed but the current of some step is
still outside its band when the next step comes.
""",
    )
    parser.add_argument("stem", nargs="?", metavar="STEM", help="reads STEM.txt and STEM.params")
    parser.add_argument("--frequency", type=positive(float), default=FREQUENCY, help="tone frequency in Hz (60e9)")
    parser.add_argument("--band", type=positive(float), default=BAND, help="settling band as a fraction (0.05)")
    parser.add_argument("--settled", type=positive(float), default=SETTLED_FROM_S * 1e9,
                        help="end of the first settling in ns (15)")
    parser.add_argument("--final", type=positive(float), default=FINAL_S * 1e9, help="final-value window in ns (1)")
    args = parser.parse_args(argv)

    try:
        stem = args.stem
        if stem is None:
            missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
            if missing:
                raise MeasureError(f"no STEM given and {', '.join(missing)} not set")
            started = time.monotonic()
            stem = simulate(
                Path(os.environ["SIGNOFF_DIR"]).resolve(),
                Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            )
            progress(f"simulated in {time.monotonic() - started:.0f} s")
        figures, unsettled = measure(stem, args.frequency, args.band, args.settled * 1e-9, args.final * 1e-9)
        emit_all(figures)
    except MeasureError as exc:
        return fail("backoff_step.py", str(exc))
    if unsettled:
        return fail(
            "backoff_step.py",
            f"current outside its band when the next step came: {', '.join(unsettled)}",
            EXIT_UNSETTLED,
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
