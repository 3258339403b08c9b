# ------------------------------------------------------------------------------
# iq.py: image rejection and channel figures of the I/Q pair
# ------------------------------------------------------------------------------
import cmath
import math
import sys

import numpy as np

from .errors import MeasurementError
from .mix import IF_FREQUENCY, LO_FREQUENCY, MODES, mix_figures, mode_wave
from .spectrum import tone
from .wavefile import Wave, run_folder

# The Q quad sees the LO a quarter period after the I quad. A delay of the LO
# advances the IF phase when RF lies above the LO, so the wanted tone at
# 403 MHz leaves Q leading I by 90 degrees and the image at 399 MHz leaves it
# lagging.
EXPECTED_QUADRATURE = 90.0          # degrees, Q over I
CHANNELS            = ("i", "q")
IQ_COLUMNS          = ("out_i", "out_q", "emf", "gate_i", "gate_q")
PHASOR_COLUMNS      = ("out_i", "out_q")
SETTLE_SPAN         = 25e-9         # s, averaged at each end of the window
IQ_MODE_COLUMNS     = tuple(f"{name}_{mode}" for mode in MODES for name in IQ_COLUMNS)


# ------------------------------------------------------------------------------
# Quadrature error and image rejection
# ------------------------------------------------------------------------------
def phasors(wave, frequency=IF_FREQUENCY):
    """Complex I and Q output tones at the IF."""
    return tuple(tone(wave[f"out_{channel}"], wave.step, frequency) for channel in CHANNELS)


def imbalance(i_phasor, q_phasor, expected=EXPECTED_QUADRATURE):
    """Amplitude ratio Q over I and the phase departure from the expected quadrature, in degrees."""
    for name, value in (("I", i_phasor), ("Q", q_phasor)):
        if not cmath.isfinite(value):
            raise MeasurementError(f"{name} phasor {value} is not finite")
        if abs(value) == 0:
            raise MeasurementError(f"{name} channel has no tone at the IF")
    ratio = q_phasor / i_phasor
    departure = math.degrees(cmath.phase(ratio)) - expected
    departure = (departure + 180.0) % 360.0 - 180.0
    return abs(ratio), departure


def image_rejection_db(ratio, departure):
    """Wanted over image after an ideal quadrature combiner, in dB."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise MeasurementError(f"amplitude ratio {ratio!r} must be finite and above zero")
    if not math.isfinite(departure):
        raise MeasurementError(f"phase departure {departure!r} must be finite")
    cross = 2 * ratio * math.cos(math.radians(departure))
    wanted = 1 + ratio ** 2 + cross
    image = 1 + ratio ** 2 - cross
    if wanted <= 0 or image <= 0:
        raise MeasurementError(
            f"amplitude ratio {ratio:.9g} and phase departure {departure:.6g} deg give no finite rejection"
        )
    return 10 * math.log10(wanted / image)


def rejection_figures(wave, frequency=IF_FREQUENCY):
    """Image rejection, gain error and phase error from the IF phasors."""
    ratio, departure = imbalance(*phasors(wave, frequency))
    return [
        ("irr_db",          image_rejection_db(ratio, departure)),
        ("gain_error_pct",  (ratio - 1) * 100),
        ("phase_error_deg", departure),
    ]


# ------------------------------------------------------------------------------
# Channel figures
# ------------------------------------------------------------------------------
def channel(wave, name):
    """One channel as the single mixer's columns out, emf and gate."""
    if name not in CHANNELS:
        raise MeasurementError(f"no channel '{name}', only {', '.join(CHANNELS)}")
    columns = {"out": wave[f"out_{name}"], "emf": wave["emf"], "gate": wave[f"gate_{name}"]}
    return Wave(path=wave.path, time=wave.time, step=wave.step, columns=columns)


def gate_swing_mv(wave, name, frequency=LO_FREQUENCY):
    """Differential LO fundamental at one quad's gates, peak, in mV."""
    return abs(tone(wave[f"gate_{name}"], wave.step, frequency)) * 1e3


def settling_mv(wave, column, span=SETTLE_SPAN):
    """Mean over the window's first span less the mean over its last, in mV."""
    values = wave[column]
    count = round(span / wave.step)
    if count < 1 or 2 * count > len(values):
        raise MeasurementError(f"{span * 1e9:.3g} ns spans do not fit a {wave.period * 1e6:.3g} us window")
    return float(np.mean(values[:count]) - np.mean(values[-count:])) * 1e3


def mix_pairs(wave):
    """Every figure of the I/Q mix bench. Per-channel figures repeat their name, I first."""
    channels = {name: mix_figures(channel(wave, name)) for name in CHANNELS}
    pairs = []
    for figure in ("if_gain_db", "if_purity_db", "gate_mean_mv"):
        pairs += [(figure, channels[name][figure]) for name in CHANNELS]
    pairs += [(f"gain_{name}_db", channels[name]["if_gain_db"]) for name in CHANNELS]
    pairs += rejection_figures(wave)
    pairs += [(f"gate_{name}_lo_mv", gate_swing_mv(wave, name)) for name in CHANNELS]
    pairs.append(("sink_bias_settling_mv", settling_mv(wave, "sink")))
    return pairs


def step_pairs(wave):
    """Each channel's gain with hg low and with hg high, and the step, I first."""
    gains = {}
    for mode in MODES:
        copy = mode_wave(wave, mode, IQ_COLUMNS)
        gains[mode] = {name: mix_figures(channel(copy, name))["if_gain_db"] for name in CHANNELS}
    pairs = [("if_gain_db", gains["low"][name]) for name in CHANNELS]
    pairs += [("hg_gain_db", gains["high"][name]) for name in CHANNELS]
    pairs += [("gain_step_db", gains["high"][name] - gains["low"][name]) for name in CHANNELS]
    return pairs


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------
def report_pairs(script, measure, notes=lambda pairs: ()):
    """Print (name, value) pairs as 'name = value', a name may repeat, or the error and status 1."""
    try:
        pairs = list(measure(run_folder()))
    except MeasurementError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    for line in notes(pairs):
        print(f"note: {line}")
    for name, value in pairs:
        print(f"{name} = {value:.6g}")
    return 0
