#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mix_post.py: IF gain, purity, LO leakage and load ripple from mix.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas import LOAD_COLUMNS, MIX_COLUMNS, load_figures, mix_figures, read_wave, report  # noqa: E402


def measure(folder):
    wave = read_wave(folder / "mix.dat", MIX_COLUMNS + LOAD_COLUMNS)
    return {**mix_figures(wave), **load_figures(wave)}


if __name__ == "__main__":
    sys.exit(report("mix_post", measure))
