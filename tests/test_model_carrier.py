"""Modulated carrier tests"""

from __future__ import annotations

import math

import numpy as np
import pytest

from model import carrier
from model.rapp import LOAD_OHM, FitError, ParameterSet, respond

SIGNAL = carrier.Carrier()
LEVELS = np.array([-3.0, -1.0, 1.0, 3.0]) / math.sqrt(10.0)


@pytest.fixture(scope="module")
def clean():
    return SIGNAL.envelope(-18.0)


def test_envelope_power_and_seed(clean):
    symbols, envelope = clean
    assert np.mean(np.abs(envelope) ** 2) / (2 * LOAD_OHM) == pytest.approx(1e-3 * 10 ** -1.8, rel=1e-9)
    again, _ = carrier.Carrier().envelope(-18.0)
    assert np.array_equal(symbols, again)
    assert not np.array_equal(symbols, carrier.Carrier(seed=61).constellation())


def test_constellation_is_pi_over_2_16qam(clean):
    symbols, _ = clean
    turned = symbols * np.exp(-1j * np.pi / 2 * np.arange(symbols.size))
    for axis in (turned.real, turned.imag):
        assert np.max(np.min(np.abs(axis[:, None] - LEVELS[None, :]), axis=1)) < 1e-12
    assert np.mean(np.abs(symbols) ** 2) == pytest.approx(1.0, rel=0.05)
    assert np.unique(np.round(turned, 9)).size == 16


# EVM

def test_clean_evm_near_zero(clean):
    symbols, envelope = clean
    evm = carrier.evm_pct(SIGNAL, symbols, envelope)
    print(f"clean EVM {evm:.3f}%")
    assert evm < 0.3


def test_evm_ignores_gain_and_phase(clean):
    symbols, envelope = clean
    assert carrier.evm_pct(SIGNAL, symbols, 3.0 * np.exp(0.5j) * envelope) == pytest.approx(
        carrier.evm_pct(SIGNAL, symbols, envelope), rel=1e-9)


def test_evm_of_known_symbol_compression(clean):
    symbols, _ = clean

    # compress each symbol by its ring, then shape
    gain = 1.0 / np.sqrt(1.0 + (np.abs(symbols) / 2.0) ** 2)
    response = SIGNAL.shape(symbols * gain)

    # best gain and error over the rings, by hand
    weight = np.abs(symbols) ** 2
    scale = np.sum(weight * gain) / np.sum(weight)
    expected = 100 * math.sqrt(np.sum(weight * (gain / scale - 1) ** 2) / np.sum(weight))
    evm = carrier.evm_pct(SIGNAL, symbols, response)
    print(f"ring compression: EVM {evm:.3f}%, by hand {expected:.3f}%")
    assert 2.0 < expected < 10.0
    assert evm == pytest.approx(expected, rel=0.02)


def test_evm_rises_with_rapp_drive(clean):
    symbols, envelope = clean
    params = ParameterSet(16.0, 1.0, 1.5, 0.0, 22.0, 17.0, 2.0)
    values = []
    for boost_db in (-6.0, 0.0, 6.0):
        output, _ = respond(params, envelope * 10 ** (boost_db / 20) * 3.0)
        values.append(carrier.evm_pct(SIGNAL, symbols, output))
    print("Rapp EVM at rising drive: " + ", ".join(f"{value:.2f}%" for value in values))
    assert values[0] < values[1] < values[2]
    assert values[2] > 2 * values[0]


def test_evm_refuses_garbled_response(clean):
    symbols, envelope = clean
    with pytest.raises(FitError, match="NaN"):
        carrier.evm_pct(SIGNAL, symbols, np.where(np.arange(envelope.size) == 7, np.nan, envelope))
    with pytest.raises(FitError, match="response samples"):
        carrier.evm_pct(SIGNAL, symbols, envelope[:-8])


# ACLR

def _tone(offset_hz: float, power_ratio: float, envelope: np.ndarray) -> np.ndarray:
    """A tone on the FFT bin nearest the offset with this power against the envelope's."""
    bin_hz = SIGNAL.sample_rate / envelope.size
    frequency = round(offset_hz / bin_hz) * bin_hz
    amplitude = math.sqrt(power_ratio * np.mean(np.abs(envelope) ** 2))
    return amplitude * np.exp(2j * np.pi * frequency * np.arange(envelope.size) / SIGNAL.sample_rate)


def test_clean_aclr_far_below_clipped(clean):
    _, envelope = clean
    peak = np.max(np.abs(envelope))
    clipped = np.where(np.abs(envelope) > 0.5 * peak, envelope / np.abs(envelope) * 0.5 * peak, envelope)
    clean_aclr = carrier.aclr_dbc(SIGNAL, envelope)
    clipped_aclr = carrier.aclr_dbc(SIGNAL, clipped)
    print(f"ACLR clean {clean_aclr:.1f} dBc, clipped {clipped_aclr:.1f} dBc")
    assert clean_aclr < -45
    assert clipped_aclr > -35
    assert clipped_aclr > clean_aclr + 15


@pytest.mark.parametrize("lower, upper", [(-30.0, -36.0), (-36.0, -30.0)])
def test_aclr_of_known_tones_takes_the_worse_side(clean, lower, upper):
    _, envelope = clean
    response = (envelope + _tone(-carrier.CHANNEL_SPACING, 10 ** (lower / 10), envelope)
                + _tone(carrier.CHANNEL_SPACING, 10 ** (upper / 10), envelope))

    # The main channel, one symbol rate wide, holds 1 - a/2 + a/pi of an RRC signal's power.
    share = 1 - SIGNAL.rolloff / 2 + SIGNAL.rolloff / math.pi
    assert carrier.aclr_dbc(SIGNAL, response) == pytest.approx(-30.0 - 10 * math.log10(share), abs=0.03)


def test_aclr_refuses_too_low_a_sample_rate():
    slow = carrier.Carrier(symbols=256, oversample=2)
    _, envelope = slow.envelope(-18.0)
    with pytest.raises(FitError, match="sample rate"):
        carrier.aclr_dbc(slow, envelope)
