# ------------------------------------------------------------------------------
# wavefile.py: reader for ngspice wrdata waveform files
# ------------------------------------------------------------------------------
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError, WaveFileError

WINDOW_PERIOD    = 1e-6     # s
WINDOW_TOLERANCE = 1e-3     # of the period
GRID_TOLERANCE   = 1e-3     # of a step
PRINT_ROUNDING   = 1e-8     # of the largest time, wrdata keeps nine digits


@dataclass(frozen=True)
class Wave:
    """Named columns on a uniform grid, cut to exactly one window period."""

    path: Path
    time: np.ndarray
    step: float
    columns: dict

    def __getitem__(self, name):
        if name not in self.columns:
            raise WaveFileError(f"{self.path}: no column '{name}'")
        return self.columns[name]

    @property
    def period(self):
        return self.step * len(self.time)


def run_folder(environment=None):
    """The folder named by SIGNOFF_DIR, where a bench writes its files."""
    environment = os.environ if environment is None else environment
    folder = environment.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def read_wave(path, names=(), period=WINDOW_PERIOD):
    """Read a wrdata file, check its grid and window, and keep one period."""
    path = Path(path)
    header, data = read_table(path)
    columns = {name: data[:, index] for index, name in enumerate(header)}
    return wave_from_arrays(columns, names, period, path)


def wave_from_arrays(columns, names=(), period=WINDOW_PERIOD, path=Path("(arrays)")):
    """Check named arrays as read_wave checks a file, and keep one period."""
    if "time" not in columns:
        raise WaveFileError(f"{path}: no time column")
    missing = [name for name in names if name not in columns]
    if missing:
        raise WaveFileError(f"{path}: missing column {', '.join(missing)} (has {' '.join(columns)})")

    arrays = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
    length = len(arrays["time"])
    for name, values in arrays.items():
        if values.shape != (length,):
            raise WaveFileError(f"{path}: column '{name}' has shape {values.shape}, time has {length} rows")
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise WaveFileError(f"{path}: {values[bad[0]]} in column '{name}', data row {bad[0] + 1}")
    if length < 3:
        raise WaveFileError(f"{path}: {length} data rows, too few for a window")

    step, count = _window(path, arrays["time"], period)
    kept = {name: values[:count] for name, values in arrays.items()}
    return Wave(path=path, time=kept["time"], step=step, columns=kept)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
def read_lines(path, error=WaveFileError):
    """Lines of a text file, or the given error when it is missing or unreadable."""
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise error(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{path}: cannot read ({reason})") from None


def read_table(path):
    lines = read_lines(path)
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise WaveFileError(f"{path}: empty file")

    header = numbered[0][1]
    if header[0] != "time":
        raise WaveFileError(f"{path}: header must start with 'time', found '{header[0]}'")
    if len(set(header)) != len(header):
        raise WaveFileError(f"{path}: repeated column name in header '{' '.join(header)}'")

    body = numbered[1:]
    for number, fields in body:
        if len(fields) != len(header):
            raise WaveFileError(f"{path}:{number}: {len(fields)} values for {len(header)} columns")
    try:
        data = np.array([fields for _, fields in body], dtype=float).reshape(len(body), len(header))
    except ValueError:
        raise WaveFileError(f"{path}:{_first_garbled(body)}: non-numeric value") from None
    return header, data


def _first_garbled(body):
    for number, fields in body:
        try:
            [float(field) for field in fields]
        except ValueError:
            return number
    return "?"


# ------------------------------------------------------------------------------
# Grid and window
# ------------------------------------------------------------------------------
def _window(path, time, period):
    if np.any(np.diff(time) <= 0):
        raise WaveFileError(f"{path}: time does not increase at every row")

    span = time[-1] - time[0]
    step = span / (len(time) - 1)
    ideal = time[0] + step * np.arange(len(time))
    deviation = np.abs(time - ideal)
    allowed = GRID_TOLERANCE * step + PRINT_ROUNDING * np.max(np.abs(time))
    if deviation.max() > allowed:
        worst = int(np.argmax(deviation))
        raise WaveFileError(
            f"{path}: non-uniform time grid, row {worst + 1} is {deviation[worst] / step:.3g} steps off"
        )

    # The closing sample repeats the phase of the first, so it is dropped
    # whenever the span itself is the period.
    count = len(time) - 1 if abs(span - period) <= abs(span + step - period) else len(time)
    window = count * step
    if not math.isclose(window, period, rel_tol=WINDOW_TOLERANCE):
        raise WaveFileError(f"{path}: window is {window * 1e6:.6g} us, not {period * 1e6:.6g} us")
    return step, count
