#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iip2_post.py: IIP2 and both IM3 intercepts from iip2_low.dat and iip2_high.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas.iip2 import IIP2_COLUMNS, WINDOW, iip2_figures, measure_products  # noqa: E402
from mixmeas.post import report  # noqa: E402
from mixmeas.wavefile import read_wave  # noqa: E402


def measure(folder):
    waves = [read_wave(folder / name, IIP2_COLUMNS, period=WINDOW) for name in ("iip2_low.dat", "iip2_high.dat")]
    low, high = (measure_products(wave) for wave in waves)
    return iip2_figures(low, high)


if __name__ == "__main__":
    sys.exit(report("iip2_post", measure))
