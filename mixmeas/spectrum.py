# ------------------------------------------------------------------------------
# spectrum.py: tone amplitudes on a rectangular window
# ------------------------------------------------------------------------------
import math

import numpy as np

from .errors import MeasurementError

BIN_TOLERANCE = 1e-6        # relative to the tone frequency


def bin_index(frequency, step, count):
    """The DFT bin holding a tone, which must lie on the bin and below Nyquist."""
    if not frequency >= 0:
        raise MeasurementError(f"tone frequency {frequency} Hz must not be negative")
    cycles = frequency * step * count
    index = round(cycles)
    if abs(cycles - index) > BIN_TOLERANCE * cycles:
        raise MeasurementError(
            f"{frequency / 1e6:.6g} MHz is off the bins of a {step * count * 1e6:.6g} us window"
        )
    if index > count // 2:
        raise MeasurementError(f"{frequency / 1e6:.6g} MHz is above Nyquist for a {step * 1e12:.6g} ps step")
    return index


def tone(signal, step, frequency):
    """Complex peak amplitude of one tone, phase referred to the window start."""
    count = len(signal)
    index = bin_index(frequency, step, count)
    phase = np.exp(-2j * np.pi * index * np.arange(count) / count)
    return complex(np.dot(signal, phase)) * _scale(index, count)


def amplitudes(signal, step):
    """Frequencies and one-sided peak amplitudes of every bin."""
    count = len(signal)
    frequencies = np.fft.rfftfreq(count, step)
    magnitudes = np.abs(np.fft.rfft(signal)) * 2 / count
    magnitudes[0] /= 2
    if count % 2 == 0:
        magnitudes[-1] /= 2
    return frequencies, magnitudes


def band_peak(signal, step, low, high, exclude=()):
    """Largest bin from low to high inclusive, without DC and the excluded tones."""
    count = len(signal)
    period = step * count
    first = max(1, math.ceil(low * period - BIN_TOLERANCE))
    last = math.floor(high * period + BIN_TOLERANCE)
    if last > count // 2:
        raise MeasurementError(f"band up to {high / 1e6:.6g} MHz is above Nyquist")
    if last < first:
        raise MeasurementError(f"no bin from {low / 1e6:.6g} to {high / 1e6:.6g} MHz")

    frequencies, magnitudes = amplitudes(signal, step)
    chosen = np.zeros(len(magnitudes), dtype=bool)
    chosen[first:last + 1] = True
    for frequency in exclude:
        chosen[bin_index(frequency, step, count)] = False
    if not chosen.any():
        raise MeasurementError(f"every bin from {low / 1e6:.6g} to {high / 1e6:.6g} MHz is excluded")

    candidates = np.flatnonzero(chosen)
    best = candidates[np.argmax(magnitudes[candidates])]
    return float(frequencies[best]), float(magnitudes[best])


def decibels(amplitude):
    """20 log10 of an amplitude, which must be above zero."""
    magnitude = abs(amplitude)
    if not magnitude > 0:
        raise MeasurementError("a tone of zero amplitude has no level in dB")
    return 20 * math.log10(magnitude)


def _scale(index, count):
    # DC and Nyquist have no mirror bin
    if index == 0 or 2 * index == count:
        return 1 / count
    return 2 / count
