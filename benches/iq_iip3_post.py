#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iq_iip3_post.py: two-tone intercept of each channel of the I/Q pair
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas.iip3 import iip3_figures, measure_level  # noqa: E402
from mixmeas.iq import CHANNELS, report_pairs  # noqa: E402
from mixmeas.wavefile import Wave, read_wave  # noqa: E402

RUNS    = ("iq_iip3_low.dat", "iq_iip3_high.dat")
COLUMNS = ("out_i", "out_q", "emf")


def single(wave, name):
    """One channel as the single mixer's IIP3 columns."""
    columns = {"out": wave[f"out_{name}"], "emf": wave["emf"]}
    return Wave(path=wave.path, time=wave.time, step=wave.step, columns=columns)


def measure(folder):
    waves = [read_wave(folder / run, COLUMNS) for run in RUNS]
    channels = {name: iip3_figures(*(measure_level(single(wave, name)) for wave in waves)) for name in CHANNELS}
    pairs = [("iip3_dbm", channels[name]["iip3_dbm"]) for name in CHANNELS]
    for name in CHANNELS:
        pairs += [(f"{name}_{figure}", value) for figure, value in channels[name].items()]
    return pairs


if __name__ == "__main__":
    sys.exit(report_pairs("iq_iip3_post", measure))
