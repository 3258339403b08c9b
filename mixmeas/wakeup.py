# ------------------------------------------------------------------------------
# wakeup.py: wake-up time from an en step
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError, WaveFileError
from .wavefile import read_table

LO_PERIOD      = 1 / 401e6  # s, the moving-mean window of current and bias lines
IF_FREQUENCY   = 2e6        # Hz
IF_PERIOD      = 1 / IF_FREQUENCY  # s, the window of the output levels and the gain
RF_FREQUENCY   = 403e6      # Hz
RF_SPAN        = 1e-6       # s, 403 whole RF periods at the end of the run
CURRENT_BAND   = 0.01       # of the settled supply current
LEVEL_BAND     = 5e-3       # V, each output level and bias line
GAIN_BAND_DB   = 0.3        # dB, the IF gain of each window
SETTLED_SPAN   = 0.5e-6     # s, end of the run that gives the settled values
DRIFT_SHARE    = 0.2        # of the band, most that the span's halves may differ
ENABLE_SWING   = 0.5        # V, least en step that counts as an edge
FLOOR_GAIN     = 1e-12      # of the EMF, where a window carries no IF at all

ENABLE_COLUMN  = "en"
CURRENT_COLUMN = "idd"
EMF_COLUMN     = "emf"
OUTPUT_PREFIX  = "out_"
BIAS_PREFIX    = "bias_"


@dataclass(frozen=True)
class Settling:
    """Settled value of one averaged signal and the time it takes after the edge."""

    name: str
    settled: float
    time: float


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_wakeup(path):
    """Columns of a wake-up run: time, en, idd, emf, bias lines and output pairs."""
    path = Path(path)
    header, table = read_table(path)
    for name in (ENABLE_COLUMN, CURRENT_COLUMN, EMF_COLUMN):
        if name not in header:
            raise WaveFileError(f"{path}: no column '{name}' (has {' '.join(header)})")
    if not output_names(header):
        raise WaveFileError(f"{path}: no output column '{OUTPUT_PREFIX}*' (has {' '.join(header)})")
    if not bias_names(header):
        raise WaveFileError(f"{path}: no bias line column '{BIAS_PREFIX}*' (has {' '.join(header)})")
    if len(table) < 3:
        raise WaveFileError(f"{path}: {len(table)} data rows")

    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise WaveFileError(f"{path}: non-finite value in data row {row + 1}")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveFileError(f"{path}: time does not increase at every row")
    return {name: table[:, index] for index, name in enumerate(header)}


def output_names(names):
    """Output columns in file order: out_p and out_n, or the four of the I/Q pair."""
    return [name for name in names if name.startswith(OUTPUT_PREFIX)]


def bias_names(names):
    """Bias line columns in file order, such as bias_rf and bias_lo."""
    return [name for name in names if name.startswith(BIAS_PREFIX)]


def channels(names):
    """Output pairs by channel: {"gain": (out_p, out_n)} or gain_i and gain_q."""
    pairs = {}
    for name in output_names(names):
        stem, _, side = name.removeprefix(OUTPUT_PREFIX).rpartition("_")
        if side not in ("p", "n"):
            raise MeasurementError(f"output column '{name}' ends in neither _p nor _n")
        pairs.setdefault("gain" + (f"_{stem}" if stem else ""), {})[side] = name
    for channel, sides in pairs.items():
        if set(sides) != {"p", "n"}:
            raise MeasurementError(f"{channel}: output '{next(iter(sides.values()))}' has no partner")
    return {channel: (sides["p"], sides["n"]) for channel, sides in pairs.items()}


# ------------------------------------------------------------------------------
# Averaging and edges
# ------------------------------------------------------------------------------
def moving_mean(time, values, window=LO_PERIOD):
    """Mean over the window ending at each sample, of the piecewise-linear signal.

    Samples closer than one window to the start have no mean and are dropped.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[-1] - time[0] < window:
        raise MeasurementError(f"run of {(time[-1] - time[0]) * 1e9:.3g} ns is shorter than the window")

    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    kept = time >= time[0] + window * (1 - 1e-9)
    start = np.maximum(time[kept] - window, time[0])

    # Integral up to each window start, inside its own segment
    index = np.clip(np.searchsorted(time, start, side="right") - 1, 0, len(time) - 2)
    into = start - time[index]
    slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    value_at_start = values[index] + slope * into
    before = integral[index] + into * (values[index] + value_at_start) / 2

    return time[kept], (integral[kept] - before) / window


def window_amplitude(time, values, frequency, window):
    """Amplitude at frequency over the window ending at each kept sample."""
    carrier = np.exp(-2j * np.pi * frequency * np.asarray(time, dtype=float))
    kept, real = moving_mean(time, values * carrier.real, window)
    _, imaginary = moving_mean(time, values * carrier.imag, window)
    return kept, 2 * np.abs(real + 1j * imaginary)


def rf_amplitude(time, emf):
    """Amplitude of the 403 MHz EMF over the last whole RF_SPAN of the run."""
    if time[-1] - time[0] < RF_SPAN:
        raise MeasurementError(f"run of {(time[-1] - time[0]) * 1e6:.3g} us is shorter than the RF span")
    _, amplitude = window_amplitude(time, emf, RF_FREQUENCY, RF_SPAN)
    if amplitude[-1] <= 0:
        raise MeasurementError("the RF EMF is zero, so the gain has no reference")
    return float(amplitude[-1])


def rising_edge(time, enable):
    """Time at which en crosses the middle of its step, which must be one rising edge."""
    low, high = float(np.min(enable)), float(np.max(enable))
    if high - low < ENABLE_SWING:
        raise MeasurementError(f"en moves by {(high - low) * 1e3:.3g} mV, no edge")
    middle = (low + high) / 2
    if enable[0] >= middle:
        raise MeasurementError("en starts high, so the run does not start in power-down")
    if enable[-1] <= middle:
        raise MeasurementError("en ends low, so the circuit never wakes")

    above = enable > middle
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise MeasurementError(f"en crosses its middle {len(changes)} times, not once")
    index = changes[0]
    fraction = (middle - enable[index]) / (enable[index + 1] - enable[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settling(name, time, averaged, edge, band, relative=False, span=SETTLED_SPAN):
    """Settled value from the end of the run, and the time after the edge from
    which the averaged signal stays within the band about it."""
    if time[-1] - edge < 2 * span:
        raise MeasurementError(f"{name}: run ends {(time[-1] - edge) * 1e6:.3g} us after the edge, "
                               f"under {2 * span * 1e6:.3g} us")
    if time[0] > edge:
        raise MeasurementError(f"{name}: the averaged signal starts after the edge")

    after = time >= edge
    final = time >= time[-1] - span
    settled = float(np.mean(averaged[final]))
    width = band * abs(settled) if relative else band

    outside = np.flatnonzero(after & (np.abs(averaged - settled) > width))
    if outside.size and outside[-1] >= np.flatnonzero(final)[0]:
        raise MeasurementError(f"{name}: never settles, outside its band in the last "
                               f"{span * 1e6:.3g} us of the run")

    # A level still creeping at the end would make the settled value, and every
    # time measured against it, wrong, so the span's two halves must agree
    halves = np.array_split(averaged[final], 2)
    drift = abs(float(np.mean(halves[1]) - np.mean(halves[0])))
    if drift > DRIFT_SHARE * width:
        raise MeasurementError(f"{name}: still drifting at the end of the run, the halves of the last "
                               f"{span * 1e6:.3g} us differ by {drift / width:.2f} of the band")

    settle = time[outside[-1] + 1] - edge if outside.size else 0.0
    return Settling(name, settled, float(settle))


def wakeup_settlings(columns):
    """Settling after the en edge of the supply current, every output level,
    every bias line and the IF gain of every channel.

    The output levels and the gain are taken over one IF period, because the
    RF is on, and the gain's time is that of the window's end.
    """
    time = columns["time"]
    edge = rising_edge(time, columns[ENABLE_COLUMN])
    if edge - time[0] < IF_PERIOD:
        raise MeasurementError("less than one IF period of power-down before the edge")

    current_time, current = moving_mean(time, columns[CURRENT_COLUMN])
    found = [settling(CURRENT_COLUMN, current_time, current, edge, CURRENT_BAND, relative=True)]
    for name in output_names(columns):
        level_time, level = moving_mean(time, columns[name], IF_PERIOD)
        found.append(settling(name, level_time, level, edge, LEVEL_BAND))
    for name in bias_names(columns):
        line_time, line = moving_mean(time, columns[name])
        found.append(settling(name, line_time, line, edge, LEVEL_BAND))

    emf = rf_amplitude(time, columns[EMF_COLUMN])
    for channel, (positive, negative) in channels(columns).items():
        gain_time, amplitude = window_amplitude(time, columns[positive] - columns[negative], IF_FREQUENCY,
                                                IF_PERIOD)
        gain_db = 20 * np.log10(np.maximum(amplitude / emf, FLOOR_GAIN))
        found.append(settling(channel, gain_time, gain_db, edge, GAIN_BAND_DB))
    return edge, found


def wakeup_figures(columns):
    """wakeup_us, the last of every settling time, the time of each kind and
    each settled value."""
    edge, found = wakeup_settlings(columns)
    kinds = {
        "current_us": [item for item in found if item.name == CURRENT_COLUMN],
        "output_us":  [item for item in found if item.name.startswith(OUTPUT_PREFIX)],
        "bias_us":    [item for item in found if item.name.startswith(BIAS_PREFIX)],
        "gain_us":    [item for item in found if item.name.startswith("gain")],
    }
    figures = {"wakeup_us": 1e6 * max(item.time for item in found)}
    for kind, items in kinds.items():
        figures[kind] = 1e6 * max(item.time for item in items)
    figures["idd_ua"] = 1e6 * kinds["current_us"][0].settled
    for item in kinds["output_us"] + kinds["bias_us"]:
        figures[f"{item.name}_mv"] = 1e3 * item.settled
    for item in kinds["gain_us"]:
        figures[f"{item.name}_db"] = item.settled
    return figures
