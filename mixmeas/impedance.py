# ------------------------------------------------------------------------------
# impedance.py: load impedances from a one-frequency AC table
# ------------------------------------------------------------------------------
import math

from .errors import MeasurementError
from .wavefile import read_lines

PREFIX = "z_"
FREQUENCY_TOLERANCE = 1e-6      # relative


def read_impedances(path, frequency):
    """Magnitude in ohm of each z_NET column of a wrdata table at its one frequency."""
    rows = [line.split() for line in read_lines(path, MeasurementError) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: empty file")
    header, body = rows[0], rows[1:]
    if header[0] != "frequency":
        raise MeasurementError(f"{path}: header must start with 'frequency', found '{header[0]}'")
    if len(body) != 1:
        raise MeasurementError(f"{path}: {len(body)} data rows, not 1")
    if len(body[0]) != len(header):
        raise MeasurementError(f"{path}: {len(body[0])} values for {len(header)} columns")
    try:
        values = [float(field) for field in body[0]]
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric value") from None

    if not math.isclose(values[0], frequency, rel_tol=FREQUENCY_TOLERANCE):
        raise MeasurementError(f"{path}: run at {values[0]:.6g} Hz, not {frequency:.6g} Hz")
    impedances = {}
    for name, value in zip(header[1:], values[1:]):
        if not name.startswith(PREFIX):
            continue
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}: {name} is {value}")
        impedances[name[len(PREFIX):]] = value
    return impedances


def impedance_figures(impedances, nets):
    """Lowest and highest magnitude in kohm over nets, and their spread in % of the mean."""
    if not nets:
        raise MeasurementError("no net to measure")
    missing = [net for net in nets if net not in impedances]
    if missing:
        raise MeasurementError(f"no impedance of {', '.join(missing)}")
    values = [impedances[net] for net in nets]
    low, high = min(values), max(values)
    mean = sum(values) / len(values)
    return {
        "z_low_kohm":  low / 1e3,
        "z_high_kohm": high / 1e3,
        "spread_pct":  100.0 * (high - low) / mean,
    }
