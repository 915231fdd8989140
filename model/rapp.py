"""Rapp amplifier law and its fit"""

from __future__ import annotations

import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

LOAD_OHM = 50.0
SMOOTHNESS_RANGE = (0.2, 50.0)


class FitError(Exception):
    pass


@dataclass
class ParameterSet:
    gain_db: float
    asat_v: float
    smoothness_p: float
    ampm_deg: float
    icc_idle_ma: float
    icc_rise_ma: float
    icc_exponent: float

    @property
    def gain(self) -> float:
        return 10.0 ** (self.gain_db / 20.0)


# the names of a parameter record, in the order written
NAMES = tuple(field.name for field in fields(ParameterSet))


# power and amplitude

def amplitude_of_dbm(power_dbm, load: float = LOAD_OHM):
    """Peak amplitude of a wave of this power into the load."""
    return np.sqrt(2.0 * load * 1e-3 * 10.0 ** (np.asarray(power_dbm, dtype=float) / 10.0))


def dbm_of_amplitude(amplitude, load: float = LOAD_OHM):
    amplitude = np.asarray(amplitude, dtype=float)
    return 10.0 * np.log10(amplitude**2 / (2.0 * load) / 1e-3)


# model law

def compressed(linear, asat: float, smoothness: float):
    """Rapp AM-AM: output amplitude for a linear output amplitude G|in|."""
    linear = np.asarray(linear, dtype=float)
    ratio = (linear / asat) ** (2.0 * smoothness)
    return linear / (1.0 + ratio) ** (1.0 / (2.0 * smoothness))


def phase_shift_deg(linear, asat: float, smoothness: float, ampm_deg: float):
    """AM-PM: the phase moves by ampm_deg as the output saturates."""
    ratio = (np.asarray(linear, dtype=float) / asat) ** (2.0 * smoothness)
    return ampm_deg * ratio / (1.0 + ratio)


def supply_current_ma(output, asat: float, idle_ma: float, rise_ma: float, exponent: float):
    """vcc current for an output amplitude, rising from idle as the output nears saturation."""
    share = np.clip(np.asarray(output, dtype=float) / asat, 0.0, None)
    return idle_ma + rise_ma * share**exponent


def respond(params: ParameterSet, envelope):
    """Complex output envelope and vcc current (mA) for a complex input envelope."""
    envelope = np.asarray(envelope, dtype=complex)
    linear = params.gain * np.abs(envelope)
    output = compressed(linear, params.asat_v, params.smoothness_p)
    phase = np.deg2rad(phase_shift_deg(linear, params.asat_v, params.smoothness_p, params.ampm_deg))
    unit = np.exp(1j * np.angle(envelope))
    current = supply_current_ma(output, params.asat_v, params.icc_idle_ma, params.icc_rise_ma, params.icc_exponent)
    return output * unit * np.exp(1j * phase), current


# fit

def _asat_for(smoothness: float, linear: np.ndarray, compression: np.ndarray) -> np.ndarray:
    """Saturation amplitude that each point asks for at this smoothness."""
    excess = compression ** (2.0 * smoothness) - 1.0
    return linear / excess ** (1.0 / (2.0 * smoothness))


def fit_amam(gain: float, inputs, outputs) -> tuple[float, float]:
    """Asat and p of the Rapp law through two points, with the small-signal gain held.

    inputs and outputs are peak amplitudes. Each point must be compressed,
    and the upper one more than the lower, or no Rapp curve passes through
    both.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != (2,) or outputs.shape != (2,):
        raise FitError(f"two drive points are needed, got {inputs.size} inputs and {outputs.size} outputs")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs)) and math.isfinite(gain)):
        raise FitError("a drive point or the gain is not finite")
    if gain <= 0 or np.any(inputs <= 0) or np.any(outputs <= 0):
        raise FitError("the gain and every amplitude must be positive")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if inputs[1] <= inputs[0]:
        raise FitError("the two drive points have the same input")
    linear = gain * inputs
    compression = linear / outputs
    if np.any(compression <= 1.0):
        db = ", ".join(f"{20 * math.log10(value):+.3f} dB" for value in compression)
        raise FitError(f"a drive point is not compressed ({db} below the small-signal gain); no Rapp curve fits")
    if compression[1] <= compression[0]:
        raise FitError("the upper drive point is less compressed than the lower one; no Rapp curve fits")

    # solve for the smoothness at which both points ask for one Asat
    def mismatch(smoothness):
        asat = _asat_for(smoothness, linear, compression)
        return math.log(asat[0] / asat[1])

    low, high = SMOOTHNESS_RANGE
    grid = np.geomspace(low, high, 400)
    values = np.array([mismatch(value) for value in grid])
    signs = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if signs.size == 0:
        raise FitError(f"no smoothness between {low} and {high} fits both drive points")
    index = int(signs[0])
    smoothness = brentq(mismatch, grid[index], grid[index + 1], xtol=1e-12, rtol=1e-12)
    asat = float(np.exp(np.mean(np.log(_asat_for(smoothness, linear, compression)))))
    return asat, float(smoothness)


def fit_ampm(gain: float, asat: float, smoothness: float, inputs, phases_deg) -> tuple[float, float]:
    """ampm_deg and a fixed phase offset through the measured output phases.

    The offset takes up whatever phase the drive runs share (the record's
    own time origin, the integration), so only the change of phase with
    drive enters ampm_deg.
    """
    inputs = np.asarray(inputs, dtype=float)
    phases = np.asarray(phases_deg, dtype=float)
    if inputs.shape != phases.shape or inputs.size < 2:
        raise FitError("two or more drive points, each with one phase, are needed for AM-PM")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(phases))):
        raise FitError("a phase is not finite")
    shape = phase_shift_deg(gain * inputs, asat, smoothness, 1.0)
    if np.ptp(shape) <= 0:
        raise FitError("the drive points do not differ in compression, so AM-PM cannot be told from an offset")
    design = np.column_stack([shape, np.ones_like(shape)])
    (ampm, offset), *_ = np.linalg.lstsq(design, phases, rcond=None)
    return float(ampm), float(offset)


def fit_current(asat: float, outputs, currents_ma, idle_ma: float) -> tuple[float, float]:
    """icc_rise_ma and icc_exponent through two drive points, from the idle current."""
    outputs = np.asarray(outputs, dtype=float)
    currents = np.asarray(currents_ma, dtype=float)
    if outputs.shape != (2,) or currents.shape != (2,):
        raise FitError("two drive points are needed for the current law")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(currents)) and math.isfinite(idle_ma)):
        raise FitError("a current or output is not finite")
    order = np.argsort(outputs)
    outputs, currents = outputs[order], currents[order]
    rise = currents - idle_ma
    if np.any(rise <= 0) or rise[1] <= rise[0] or outputs[1] <= outputs[0]:
        raise FitError(
            f"the vcc current must rise above idle ({idle_ma:.4g} mA) with drive, got "
            + ", ".join(f"{value:.4g} mA" for value in currents)
        )
    exponent = math.log(rise[1] / rise[0]) / math.log(outputs[1] / outputs[0])
    coefficient = rise[0] / (outputs[0] / asat) ** exponent
    return float(coefficient), float(exponent)


# parameter records

def write_record(path, params: ParameterSet, header_lines) -> None:
    lines = [f"# {line}" for line in header_lines]
    lines += [f"{name} {getattr(params, name):.10g}" for name in NAMES]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path) -> ParameterSet:
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise FitError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise FitError(f"{path}: not a text record") from None
    values: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] not in NAMES or parts[0] in values:
            raise FitError(f"{path}:{number}: expected one 'name value' line for each of {', '.join(NAMES)}")
        try:
            value = float(parts[1])
        except ValueError:
            raise FitError(f"{path}:{number}: {parts[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: {parts[1]!r} is not finite")
        values[parts[0]] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    params = ParameterSet(**values)
    if params.asat_v <= 0 or params.smoothness_p <= 0 or params.icc_idle_ma <= 0:
        raise FitError(f"{path}: asat_v, smoothness_p and icc_idle_ma must be positive")
    return params

