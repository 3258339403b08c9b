#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hg_mix_post.py: gain of both modes and the high-gain step from hg_mix.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas import read_wave, report  # noqa: E402
from mixmeas.mix import MODE_COLUMNS, gain_step_figures  # noqa: E402


def measure(folder):
    return gain_step_figures(read_wave(folder / "hg_mix.dat", MODE_COLUMNS))


if __name__ == "__main__":
    sys.exit(report("hg_mix_post", measure))
