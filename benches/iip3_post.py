#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iip3_post.py: two-tone intercept from iip3_low.dat and iip3_high.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas import IIP3_COLUMNS, iip3_figures, measure_level, read_wave, report  # noqa: E402


def measure(folder):
    waves = [read_wave(folder / name, IIP3_COLUMNS) for name in ("iip3_low.dat", "iip3_high.dat")]
    low, high = (measure_level(wave) for wave in waves)
    return iip3_figures(low, high)


if __name__ == "__main__":
    sys.exit(report("iip3_post", measure))
