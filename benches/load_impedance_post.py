#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# load_impedance_post.py: load magnitudes and their spread from impedance.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas.impedance import impedance_figures, read_impedances  # noqa: E402
from mixmeas.post import report  # noqa: E402

FREQUENCY = 2e6


def main(nets):
    """Figures over the IF nets named on the command line, each of which must be measured."""
    impedances = {}

    def measure(folder):
        impedances.update(read_impedances(folder / "impedance.dat", FREQUENCY))
        return impedance_figures(impedances, nets)

    def notes(figures):
        return [f"{net} {impedances[net] / 1e3:.4f} kohm" for net in nets]

    return report("load_impedance_post", measure, notes)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
