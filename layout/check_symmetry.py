#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# check_symmetry.py: p/n balance figures of an extracted block
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas.errors import MeasurementError  # noqa: E402
from mixmeas.symmetry import LEAVES, figures, leaf_figures, read_balance  # noqa: E402


def main(arguments):
    if len(arguments) != 1:
        print("usage: check_symmetry.py CELL (reads $SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist:
        print("check_symmetry: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        result = read_balance(Path(netlist), arguments[0])
        values = leaf_figures(result) if arguments[0] in LEAVES else figures(result)
    except MeasurementError as error:
        print(f"check_symmetry: {error}", file=sys.stderr)
        return 1

    # pair by pair, for the log
    for stem, (p, n) in result["totals"].items():
        print(f"note: {stem} totals {p:.3f} and {n:.3f} fF")
    for (first, second), coupling in result["couplings"].items():
        print(f"note: {first} into {second} {coupling:+.3f} fF")
    for (first, second), coupling in result["mirrors"].items():
        print(f"note: {first} and {second} mirror couplings differ by {coupling:.3f} fF")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
