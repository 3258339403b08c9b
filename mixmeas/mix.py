# ------------------------------------------------------------------------------
# mix.py: conversion gain, IF purity and the gate guard
# ------------------------------------------------------------------------------
import numpy as np

from .errors import MeasurementError
from .spectrum import band_peak, decibels, tone
from .wavefile import Wave

RF_FREQUENCY    = 403e6         # Hz
LO_FREQUENCY    = 401e6         # Hz
IF_FREQUENCY    = 2e6           # Hz
PURITY_BAND     = (0.5e6, 50e6) # Hz, inclusive
RIPPLE_CORNER   = 50e6          # Hz, lowest bin counted as ripple
GATE_MEAN_LIMIT = 10e-3         # V
MIX_COLUMNS     = ("out", "emf", "gate")
LOAD_COLUMNS    = ("load_p", "load_n")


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


def lo_leakage_dbv(wave, lo_frequency=LO_FREQUENCY):
    """Differential LO tone at the output, peak, in dBV."""
    return decibels(tone(wave["out"], wave.step, lo_frequency))


def ripple(signal, step, corner=RIPPLE_CORNER):
    """Peak-to-peak of what lies at and above the corner frequency, in V."""
    spectrum = np.fft.rfft(signal)
    frequencies = np.fft.rfftfreq(len(signal), step)
    spectrum[frequencies < corner] = 0
    fast = np.fft.irfft(spectrum, len(signal))
    return float(np.ptp(fast))


def load_ripple_mv(wave, columns=LOAD_COLUMNS):
    """Worse load node's LO-rate ripple, peak-to-peak in mV."""
    return max(ripple(wave[name], wave.step) for name in columns) * 1e3


def load_figures(wave):
    """LO leakage at the output and ripple at the load nodes."""
    return {
        "lo_leakage_dbv":  lo_leakage_dbv(wave),
        "load_ripple_mv":  load_ripple_mv(wave),
    }


def mix_figures(wave):
    """Every figure of the mix bench, after the gate guard."""
    mean = check_gate(wave)
    return {
        "if_gain_db":   if_gain_db(wave),
        "if_purity_db": if_purity_db(wave),
        "gate_mean_mv": mean * 1e3,
    }


# ------------------------------------------------------------------------------
# Both modes side by side
# ------------------------------------------------------------------------------
MODES        = ("low", "high")
MODE_COLUMNS = tuple(f"{name}_{mode}" for mode in MODES for name in MIX_COLUMNS)


def mode_wave(wave, mode, names=MIX_COLUMNS):
    """One copy of a side-by-side run, its columns named as in the mix bench."""
    if mode not in MODES:
        raise MeasurementError(f"no mode '{mode}', only {', '.join(MODES)}")
    columns = {name: wave[f"{name}_{mode}"] for name in names}
    return Wave(path=wave.path, time=wave.time, step=wave.step, columns=columns)


def gain_step_figures(wave):
    """Gain and purity with hg low and with hg high, and the step between them."""
    low, high = (mix_figures(mode_wave(wave, mode)) for mode in MODES)
    return {
        "if_gain_db":   low["if_gain_db"],
        "hg_gain_db":   high["if_gain_db"],
        "gain_step_db": high["if_gain_db"] - low["if_gain_db"],
        "if_purity_db": low["if_purity_db"],
        "hg_purity_db": high["if_purity_db"],
    }
