#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iip3_post.py: two-tone intercept from iip3_low.dat and iip3_high.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas import IIP3_COLUMNS, MeasurementError, iip3_figures, measure_level, read_wave, run_folder  # noqa: E402


def main():
    try:
        folder = run_folder()
        waves = [read_wave(folder / name, IIP3_COLUMNS) for name in ("iip3_low.dat", "iip3_high.dat")]
        low, high = (measure_level(wave) for wave in waves)
        figures = iip3_figures(low, high)
    except MeasurementError as error:
        print(f"iip3_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
