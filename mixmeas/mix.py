# ------------------------------------------------------------------------------
# mix.py: conversion gain, IF purity and the gate guard
# ------------------------------------------------------------------------------
import numpy as np

from .errors import MeasurementError
from .spectrum import band_peak, decibels, tone

RF_FREQUENCY    = 403e6         # Hz
IF_FREQUENCY    = 2e6           # Hz
PURITY_BAND     = (0.5e6, 50e6) # Hz, inclusive
GATE_MEAN_LIMIT = 10e-3         # V
MIX_COLUMNS     = ("out", "emf", "gate")


def gate_mean(wave):
    """Mean differential quad-gate voltage over the window, in V."""
    return float(np.mean(wave["gate"]))


def check_gate(wave, limit=GATE_MEAN_LIMIT):
    """Refuse a run whose LO coupling has not settled to its mean."""
    mean = gate_mean(wave)
    if abs(mean) > limit:
        raise MeasurementError(
            f"gate mean is {mean * 1e3:.3f} mV, beyond {limit * 1e3:.3g} mV, so the LO coupling has not settled"
        )
    return mean


def if_gain_db(wave, rf_frequency=RF_FREQUENCY, if_frequency=IF_FREQUENCY):
    """Differential IF output over differential source EMF, in dB."""
    output = tone(wave["out"], wave.step, if_frequency)
    source = tone(wave["emf"], wave.step, rf_frequency)
    return decibels(output) - decibels(source)


def if_purity_db(wave, band=PURITY_BAND, if_frequency=IF_FREQUENCY):
    """IF tone over the largest other output bin in the band, in dB."""
    output = tone(wave["out"], wave.step, if_frequency)
    low, high = band
    _, spur = band_peak(wave["out"], wave.step, low, high, exclude=(if_frequency,))
    return decibels(output) - decibels(spur)


def mix_figures(wave):
    """Every figure of the mix bench, after the gate guard."""
    mean = check_gate(wave)
    return {
        "if_gain_db":   if_gain_db(wave),
        "if_purity_db": if_purity_db(wave),
        "gate_mean_mv": mean * 1e3,
    }
