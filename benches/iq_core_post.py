#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iq_core_post.py: gain of each channel of the I/Q core from iq_core.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas.errors import MeasurementError  # noqa: E402
from mixmeas.mix import check_gate, if_gain_db  # noqa: E402
from mixmeas.wavefile import Wave, read_wave, run_folder  # noqa: E402

CHANNELS = ("i", "q")
COLUMNS = ("out_i", "out_q", "emf", "gate_i", "gate_q")


def channel(wave, name):
    """One channel's output and gate under the names that the mix figures read."""
    return Wave(path=wave.path, time=wave.time, step=wave.step,
                columns={"out": wave[f"out_{name}"], "emf": wave["emf"], "gate": wave[f"gate_{name}"]})


def measure(folder):
    """(name, value) lines, I first, each figure once a channel."""
    wave = read_wave(folder / "iq_core.dat", COLUMNS)
    lines = []
    for name in CHANNELS:
        view = channel(wave, name)
        mean = check_gate(view)
        lines += [("if_gain_db", if_gain_db(view)), ("gate_mean_mv", mean * 1e3)]
    return sorted(lines, key=lambda line: line[0] != "if_gain_db")


def main():
    try:
        lines = measure(run_folder())
    except MeasurementError as error:
        print(f"iq_core_post: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
