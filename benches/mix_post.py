#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mix_post.py: IF gain, purity and gate mean from mix.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas import MIX_COLUMNS, MeasurementError, mix_figures, read_wave, run_folder  # noqa: E402


def main():
    try:
        wave = read_wave(run_folder() / "mix.dat", MIX_COLUMNS)
        figures = mix_figures(wave)
    except MeasurementError as error:
        print(f"mix_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
