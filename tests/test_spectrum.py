# ------------------------------------------------------------------------------
# test_spectrum.py: tone amplitudes, bins and band peaks
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import START, STEP, STEPS, cosines, grid
from mixmeas import MeasurementError, amplitudes, band_peak, bin_index, decibels, tone

TIME = grid()[:-1]


def window(tones, offset=0.0):
    """Cosines with phases referred to the window start, plus a DC offset."""
    return offset + cosines(TIME - START, tones)


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("phase", [0.6, -0.6, 2.5])
def test_tone_amplitude_and_phase(phase):
    signal = window([(0.3, 7e6, phase), (0.1, 403e6), (0.05, 8e6, 1.0)])
    value = tone(signal, STEP, 7e6)
    assert abs(value) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(value) == pytest.approx(phase, abs=1e-9)


def test_tone_phase_from_absolute_time():
    # 3 MHz runs 1.5 cycles before a window that starts at 0.5 us
    value = tone(cosines(TIME, [(0.2, 3e6)]), STEP, 3e6)
    assert value.real == pytest.approx(-0.2, rel=1e-9)
    assert value.imag == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("offset", [0.25, -0.25])
def test_tone_at_dc(offset):
    value = tone(window([(0.4, 2e6)], offset), STEP, 0.0)
    assert value.real == pytest.approx(offset, rel=1e-9)
    assert value.imag == pytest.approx(0.0, abs=1e-12)


def test_tone_at_nyquist():
    signal = 0.15 * (-1.0) ** np.arange(STEPS)
    assert tone(signal, STEP, 10e9).real == pytest.approx(0.15, rel=1e-9)


def test_amplitudes_agree_with_tone():
    signal = window([(0.3, 7e6, 0.4), (0.02, 12e6)], 0.1)
    frequencies, magnitudes = amplitudes(signal, STEP)
    assert frequencies[7] == pytest.approx(7e6)
    assert magnitudes[[0, 7, 12]] == pytest.approx([0.1, 0.3, 0.02], rel=1e-9)
    assert magnitudes[3] == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Bin index
# ------------------------------------------------------------------------------
def test_bin_index_on_bins():
    assert bin_index(0.0, STEP, STEPS) == 0
    assert bin_index(403e6, STEP, STEPS) == 403
    assert bin_index(10e9, STEP, STEPS) == 10000


@pytest.mark.parametrize("frequency", [2.5e6, 403.4e6, 0.5e6])
def test_bin_index_refuses_off_bin(frequency):
    with pytest.raises(MeasurementError, match="off the bins"):
        bin_index(frequency, STEP, STEPS)


def test_bin_index_refuses_above_nyquist():
    with pytest.raises(MeasurementError, match="above Nyquist"):
        bin_index(10.001e9, STEP, STEPS)


def test_bin_index_refuses_negative():
    with pytest.raises(MeasurementError, match="negative"):
        bin_index(-2e6, STEP, STEPS)


def test_tone_refuses_off_bin():
    with pytest.raises(MeasurementError, match="off the bins"):
        tone(window([(0.3, 7e6)]), STEP, 7.5e6)


# ------------------------------------------------------------------------------
# Band peak
# ------------------------------------------------------------------------------
def test_band_peak_finds_largest_bin():
    signal = window([(0.01, 3e6), (0.05, 7e6), (0.2, 12e6)], 0.5)
    frequency, magnitude = band_peak(signal, STEP, 1e6, 10e6)
    assert frequency == pytest.approx(7e6)
    assert magnitude == pytest.approx(0.05, rel=1e-9)


def test_band_peak_honours_exclude():
    signal = window([(0.01, 3e6), (0.05, 7e6), (0.2, 12e6)])
    frequency, magnitude = band_peak(signal, STEP, 1e6, 10e6, exclude=(7e6,))
    assert frequency == pytest.approx(3e6)
    assert magnitude == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_band_peak_unequal_spurs(first, second):
    signal = window([(first, 4e6), (second, 9e6)])
    frequency, magnitude = band_peak(signal, STEP, 1e6, 10e6)
    assert frequency == pytest.approx(4e6 if first > second else 9e6)
    assert magnitude == pytest.approx(max(first, second), rel=1e-9)


def test_band_peak_edges_are_inclusive():
    signal = window([(0.04, 10e6), (0.02, 1e6), (0.5, 11e6)])
    assert band_peak(signal, STEP, 1e6, 10e6) == pytest.approx((10e6, 0.04), rel=1e-9)
    assert band_peak(signal, STEP, 0.5e6, 9.5e6) == pytest.approx((1e6, 0.02), rel=1e-9)


def test_band_peak_skips_dc():
    frequency, magnitude = band_peak(window([(0.01, 2e6)], 1.0), STEP, 0.0, 5e6)
    assert frequency == pytest.approx(2e6)
    assert magnitude == pytest.approx(0.01, rel=1e-9)


def test_band_peak_refusals():
    signal = window([(0.01, 2e6)])
    with pytest.raises(MeasurementError, match="above Nyquist"):
        band_peak(signal, STEP, 1e6, 11e9)
    with pytest.raises(MeasurementError, match="no bin"):
        band_peak(signal, STEP, 2.2e6, 2.8e6)
    with pytest.raises(MeasurementError, match="excluded"):
        band_peak(signal, STEP, 2e6, 2e6, exclude=(2e6,))


# ------------------------------------------------------------------------------
# Decibels
# ------------------------------------------------------------------------------
def test_decibels_of_amplitudes():
    assert decibels(0.1) == pytest.approx(-20.0)
    assert decibels(-2.0) == pytest.approx(20 * math.log10(2))
    assert decibels(0.6 + 0.8j) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("amplitude", [0.0, 0j, math.nan])
def test_decibels_refuses_zero(amplitude):
    with pytest.raises(MeasurementError, match="zero amplitude"):
        decibels(amplitude)
