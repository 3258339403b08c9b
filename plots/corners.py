# ------------------------------------------------------------------------------
# corners.py: conversion gain at every corner of a sign-off run
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plots.common import save_png  # noqa: E402
from sweeps.runs import ROOT, config_rows  # noqa: E402

CONFIG = "signoff/mixer.toml"
ROW    = "conversion_gain"
UNIT   = "dB"
HEADER = ["row", "where", "value", "unit", "netlist"]
VALUES = ROOT / "build" / "signoff" / "mixer" / "spec" / "values.csv"
PLOT   = ROOT / "doc" / "corners.png"


class ValuesError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    where:   str
    value:   float
    unit:    str
    netlist: str


# ------------------------------------------------------------------------------
# Values file
# ------------------------------------------------------------------------------
def read_values(path, row, unit=UNIT):
    """Every entry of one row in a values.csv that signoff wrote, in file order."""
    path = Path(path)
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise ValuesError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError, csv.Error) as reason:
        raise ValuesError(f"{path}: cannot read ({reason})") from None
    if not lines:
        raise ValuesError(f"{path}: empty file")
    if lines[0] != HEADER:
        raise ValuesError(f"{path}: header is {','.join(lines[0])!r}, not {','.join(HEADER)!r}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise ValuesError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)} fields")
        if fields[0] != row:
            continue
        if not all(field.strip() for field in fields):
            raise ValuesError(f"{path}:{number}: empty field")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValuesError(f"{path}:{number}: value {fields[2]!r} is not a number")
        if fields[3] != unit:
            raise ValuesError(f"{path}:{number}: unit {fields[3]!r}, not {unit!r}")
        values.append(Value(fields[1], value, fields[3], fields[4]))
    if not values:
        raise ValuesError(f"{path}: no {row} row")
    return values


def least_by_corner(values):
    """The least value at each corner, corners in their first order."""
    least = {}
    for value in values:
        if value.where not in least or value.value < least[value.where].value:
            least[value.where] = value
    return list(least.values())


def crossing_values(folder, known):
    """The row at the crossings, from the spec/values.csv of each mix run of make crossings."""
    paths = sorted(Path(folder).glob("mix_*/spec/values.csv"))
    if not paths:
        raise ValuesError(f"{folder}: no mix_*/spec/values.csv")
    found = [value for path in paths for value in read_values(path, ROW)]
    return [value for value in least_by_corner(found) if value.where not in known]


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
def plot(corners, crossings, limit, run, out, sources, crossing_label):
    figure, axes = plt.subplots(figsize=(6.4 if crossings else 4.8, 3.2))
    groups = [(corners, "tab:blue", "corners of the sign-off run"), (crossings, "tab:orange", crossing_label)]
    position = 0
    for values, colour, label in groups:
        if not values:
            continue
        places = range(position, position + len(values))
        bars = axes.bar(places, [value.value for value in values], color=colour, width=0.6, label=label)
        axes.bar_label(bars, fmt="%.2f", fontsize=6)
        position += len(values)
    names = [value.where for value in corners + crossings]
    axes.set_xticks(range(len(names)), names, rotation=30 if crossings else 0, ha="right" if crossings else "center",
                    fontsize=7)
    axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.annotate(f"{ROW} row, at least {limit:g} {UNIT}", (-0.45, limit), xytext=(0, 2), textcoords="offset points",
                  ha="left", va="bottom", fontsize=7, bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    axes.set_ylim(0, 1.25 * max(value.value for value in corners + crossings))
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title(textwrap.fill(run, 90 if crossings else 68), fontsize=7)
    axes.grid(axis="y", alpha=0.3)
    if crossings:
        axes.legend(fontsize=6, loc="upper right", ncols=2)
    figure.tight_layout()
    save_png(figure, out, f"Generated by plots/corners.py from {sources} ({run})")
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--crossings", type=Path,
                        help="folder of make crossings runs (build/sweeps/crossings), plotted beside the corners")
    parser.add_argument("--run", help="words naming the sign-off run, for the title")
    parser.add_argument("--out", type=Path, default=PLOT)
    args = parser.parse_args(argv)

    try:
        corners = least_by_corner(read_values(args.values, ROW))
        known = {value.where for value in corners}
        crossings = [] if args.crossings is None else crossing_values(args.crossings, known)
    except ValuesError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1

    limit = config_rows(CONFIG)[ROW]["min"]
    sources = shown_path(args.values)
    if args.crossings is not None:
        sources += f" and {shown_path(args.crossings)}/mix_*/spec/values.csv"
    netlists = ", ".join(sorted({value.netlist for value in corners + crossings}))
    run = args.run or f"sign-off run in {shown_path(args.values.parent.parent)}"
    run = f"{run}; netlist as signoff labels it: {netlists}"
    crossing_label = None if args.crossings is None else f"crossings, {shown_path(args.crossings)}"
    plot(corners, crossings, limit, run, args.out, sources, crossing_label)

    for value in corners + crossings:
        print(f"{value.where}: {value.value:.2f} {value.unit}")
    print(f"wrote {shown_path(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
