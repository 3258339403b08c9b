#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mix_post.py: IF gain, purity and gate mean from mix.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas import MIX_COLUMNS, mix_figures, read_wave, report  # noqa: E402


def measure(folder):
    return mix_figures(read_wave(folder / "mix.dat", MIX_COLUMNS))


if __name__ == "__main__":
    sys.exit(report("mix_post", measure))
