# ------------------------------------------------------------------------------
# conftest.py: synthetic waveforms and post-script runner
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
# the layout scripts import their shared module as a sibling
sys.path.insert(1, str(ROOT / "layout"))

from mixmeas import read_wave  # noqa: E402

START = 0.5e-6      # s
STEP  = 50e-12      # s
STEPS = 20000       # 1 us


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def grid(step=STEP, steps=STEPS, start=START):
    """Window times with the closing sample, as linearize writes them."""
    return start + step * np.arange(steps + 1)


def cosines(time, tones):
    """Sum of cosines from (amplitude, frequency) pairs or (amplitude, frequency, phase)."""
    signal = np.zeros_like(time)
    for amplitude, frequency, *phase in tones:
        signal += amplitude * np.cos(2 * np.pi * frequency * time + sum(phase))
    return signal


def two_tone(time, amplitude, response, rf=(403e6, 404e6), intermediate=(2e6, 3e6)):
    """Equal RF tones in the EMF, and a response applied to the same tones at IF."""
    emf = cosines(time, [(amplitude, frequency) for frequency in rf])
    tones = cosines(time, [(amplitude, frequency) for frequency in intermediate])
    return {"out": response(tones), "emf": emf}


def write_columns(path, time, columns):
    """Write a file in the wrdata layout, nine significant digits a value."""
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter="  ")
    return path


@pytest.fixture
def waves(tmp_path):
    """Write columns on the standard grid to a file and read them back."""
    def make(columns, name="wave.dat", time=None):
        time = grid() if time is None else time
        path = write_columns(tmp_path / name, time, {key: value(time) if callable(value) else value
                                                     for key, value in columns.items()})
        return read_wave(path)
    return make


# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------
def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in figure_lines(text))}


def assert_refused(result, script, *words):
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert result.stderr.startswith(f"{script}: ")
    for word in words:
        assert word in result.stderr


@pytest.fixture
def run_post():
    """Run a bench post script from the project root on a given run folder."""
    def run(script, folder):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run(
            [sys.executable, str(ROOT / "benches" / script)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
        )
    return run
