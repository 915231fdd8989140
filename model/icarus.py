"""Comla model runs in Icarus"""

from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.rapp import FitError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "comla_pa.sv", ROOT / "model" / "comla_pa_tb.sv"]
_FAILURE = re.compile(r"(?im)^(vvp )?error\b|: error:|\bfatal\b|^sorry:|: sorry:")


def _call(argv, folder: Path, what: str) -> str:
    try:
        result = subprocess.run(argv, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise FitError(f"{argv[0]} not found; the model runs in Icarus") from None
    text = result.stdout + result.stderr
    if result.returncode != 0 or _FAILURE.search(text):
        raise FitError(f"{what} failed (exit {result.returncode}): {text.strip()[-400:]}")
    return text


def run_model(folder, param_dir, corner: str, envelope, bo=0) -> tuple[np.ndarray, np.ndarray]:
    """Complex output envelope and vcc current (A) of comla_pa for each input sample."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    envelope = np.atleast_1d(np.asarray(envelope, dtype=complex))
    codes = np.broadcast_to(np.asarray(bo, dtype=int), envelope.shape)
    if not np.all(np.isfinite(envelope)):
        raise FitError("the input envelope holds NaN or infinite samples")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FitError(f"{tool} not found; the model runs in Icarus")

    # write the samples
    inputs = folder / "model_in.txt"
    outputs = folder / "model_out.txt"
    outputs.unlink(missing_ok=True)
    with inputs.open("w") as stream:
        for code, value in zip(codes, envelope):
            stream.write(f"{code:d} {value.real:.15e} {value.imag:.15e}\n")

    # compile and run
    program = folder / "comla_pa_tb.vvp"
    _call(
        ["iverilog", "-g2012", "-o", str(program),
         f'-Pcomla_pa_tb.PARAM_DIR="{Path(param_dir).resolve()}"', f'-Pcomla_pa_tb.CORNER="{corner}"',
         *map(str, SOURCES)],
        folder, "iverilog",
    )
    log = _call(["vvp", "-n", str(program), f"+in={inputs}", f"+out={outputs}"], folder, "vvp")
    summary = [line for line in log.splitlines() if line.startswith("comla_pa_tb:")]
    print(f"icarus.py: {summary[-1] if summary else 'no summary line'}", file=sys.stderr, flush=True)

    # read the response
    if not outputs.is_file():
        raise FitError(f"{outputs}: the model wrote nothing")
    table = np.loadtxt(outputs, ndmin=2)
    if table.shape != (envelope.size, 3):
        raise FitError(f"{outputs}: {table.shape[0]} rows of {table.shape[1]} for {envelope.size} samples")
    return table[:, 0] + 1j * table[:, 1], table[:, 2]
