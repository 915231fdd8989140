"""pi/2-16QAM single carrier, EVM and ACLR"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from model.rapp import LOAD_OHM, FitError

# IEEE 802.11ad single-carrier PHY
SYMBOL_RATE = 1.76e9
CHANNEL_SPACING = 2.16e9

# Gray-coded levels of each 16QAM axis, two bits an axis
_LEVELS = np.array([-3.0, -1.0, 3.0, 1.0]) / math.sqrt(10.0)


def rrc_taps(rolloff: float, span: int, oversample: int) -> np.ndarray:
    """Root-raised-cosine taps over span symbols, scaled to unit energy."""
    if not (0 < rolloff <= 1) or span < 2 or oversample < 2:
        raise FitError("RRC needs a roll-off in (0, 1], a span of 2 or more and 2 or more samples a symbol")
    t = (np.arange(span * oversample + 1) - span * oversample / 2) / oversample
    taps = np.empty_like(t)
    for index, x in enumerate(t):
        if abs(x) < 1e-12:
            taps[index] = 1 - rolloff + 4 * rolloff / math.pi
        elif abs(abs(x) - 1 / (4 * rolloff)) < 1e-9:
            taps[index] = rolloff / math.sqrt(2) * (
                (1 + 2 / math.pi) * math.sin(math.pi / (4 * rolloff)) + (1 - 2 / math.pi) * math.cos(math.pi / (4 * rolloff))
            )
        else:
            taps[index] = (math.sin(math.pi * x * (1 - rolloff)) + 4 * rolloff * x * math.cos(math.pi * x * (1 + rolloff))) / (
                math.pi * x * (1 - (4 * rolloff * x) ** 2)
            )
    return taps / math.sqrt(np.sum(taps**2))


def circular_filter(samples: np.ndarray, taps: np.ndarray) -> np.ndarray:
    """Filter a periodic record with centred taps, so that the record stays periodic."""
    size = samples.size
    if taps.size > size:
        raise FitError("the record is shorter than the filter")
    kernel = np.zeros(size, dtype=complex)
    half = taps.size // 2
    kernel[: taps.size - half] = taps[half:]
    kernel[size - half:] = taps[:half]
    return np.fft.ifft(np.fft.fft(samples) * np.fft.fft(kernel))


@dataclass
class Carrier:
    symbols: int = 2048
    oversample: int = 8
    rolloff: float = 0.25
    span: int = 32
    seed: int = 60

    @property
    def sample_rate(self) -> float:
        return SYMBOL_RATE * self.oversample

    def constellation(self) -> np.ndarray:
        """pi/2-16QAM symbols: Gray 16QAM, turned by pi/2 from one symbol to the next."""
        generator = np.random.default_rng(self.seed)
        bits = generator.integers(0, 2, size=(self.symbols, 4))
        real = _LEVELS[2 * bits[:, 0] + bits[:, 1]]
        imaginary = _LEVELS[2 * bits[:, 2] + bits[:, 3]]
        return (real + 1j * imaginary) * np.exp(1j * np.pi / 2 * np.arange(self.symbols))

    def shape(self, symbols: np.ndarray) -> np.ndarray:
        """RRC-shaped envelope of one period of symbols."""
        upsampled = np.zeros(self.symbols * self.oversample, dtype=complex)
        upsampled[:: self.oversample] = symbols
        return circular_filter(upsampled, rrc_taps(self.rolloff, self.span, self.oversample))

    def envelope(self, average_dbm: float) -> tuple[np.ndarray, np.ndarray]:
        """Symbols and the shaped envelope (V peak of the available wave) at this average power."""
        symbols = self.constellation()
        shaped = self.shape(symbols)
        power_w = np.mean(np.abs(shaped) ** 2) / (2 * LOAD_OHM)
        target_w = 1e-3 * 10 ** (average_dbm / 10)
        return symbols, shaped * math.sqrt(target_w / power_w)

    def received(self, response: np.ndarray) -> np.ndarray:
        """Matched-filter samples at the symbol instants."""
        response = np.asarray(response, dtype=complex)
        if response.shape != (self.symbols * self.oversample,):
            raise FitError(f"{response.size} response samples for {self.symbols * self.oversample}")
        if not np.all(np.isfinite(response)):
            raise FitError("the response holds NaN or infinite samples")
        filtered = circular_filter(response, rrc_taps(self.rolloff, self.span, self.oversample))
        return filtered[:: self.oversample]

    def spectrum(self, response: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """Frequencies and power of each bin of the periodic record (W into the load)."""
        response = np.asarray(response, dtype=complex)
        bins = np.fft.fftshift(np.fft.fft(response)) / response.size
        frequency = np.fft.fftshift(np.fft.fftfreq(response.size, 1 / self.sample_rate))
        return frequency, np.abs(bins) ** 2 / (2 * LOAD_OHM)


def evm_pct(signal: Carrier, symbols: np.ndarray, response: np.ndarray) -> float:
    """RMS error vector over RMS symbol after the best complex gain."""
    received = signal.received(response)
    symbols = np.asarray(symbols, dtype=complex)
    if received.shape != symbols.shape:
        raise FitError(f"{received.size} received symbols for {symbols.size}")
    scale = np.vdot(symbols, received) / np.vdot(symbols, symbols)
    if abs(scale) == 0:
        raise FitError("the response carries none of the signal")
    error = received / scale - symbols
    return float(100 * math.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(symbols) ** 2)))


def aclr_dbc(signal: Carrier, response: np.ndarray) -> float:
    """Worse adjacent channel (2.16 GHz away) over the main one, each a symbol rate wide."""
    frequency, power = signal.spectrum(response)
    if signal.sample_rate / 2 < CHANNEL_SPACING + SYMBOL_RATE / 2:
        raise FitError("the sample rate does not reach the adjacent channels")
    half = SYMBOL_RATE / 2

    def band(centre):
        return float(np.sum(power[np.abs(frequency - centre) <= half]))

    main = band(0.0)
    if main <= 0:
        raise FitError("no power in the main channel")
    worst = max(band(-CHANNEL_SPACING), band(CHANNEL_SPACING))
    return float(10 * math.log10(max(worst, 1e-30 * main) / main))
