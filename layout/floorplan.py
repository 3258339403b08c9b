#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# floorplan.py: block placement and wire loads of the top levels
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

GAP = 5.0                   # um between neighbouring blocks
TRACK_CAP = 0.1             # fF per um of track
SUPPLIES = {"vdd", "vss"}

# Rows from the bottom, blocks from the left, by instance name of the top-level
# subcircuit. The bias and coupling blocks sit under the core, the loads and
# followers beside it, so every track runs up or across once.
PLANS = {
    "mixer": ("cells/mixer.spice", ("mixer_path", "mixer"), [
        ["Xbias", "Xrfin", "Xloin"],
        ["Xcore", "Xload", "Xfolp", "Xfoln"],
    ]),
    "mixer_iq": ("cells/mixer_iq.spice", ("mixer_iq_path", "mixer_iq"), [
        ["Xbias", "Xqbias", "Xrfin", "Xloi", "Xloq"],
        ["Xfolip", "Xfolin", "Xcore", "Xload", "Xfolqp", "Xfolqn"],
    ]),
}


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def joined(text):
    return re.sub(r"\n\+", " ", text)


def ports_of(cell):
    """Port names of a leaf, from its own subcircuit line."""
    text = joined((ROOT / "cells" / f"{cell}.spice").read_text())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"cells/{cell}.spice has no .subckt {cell}")
    return match[1].split()


def instances(path, subcircuits):
    """Every instance of the given top-level subcircuits: name to (cell, nets)."""
    text = joined((ROOT / path).read_text())
    found = {}
    for name in subcircuits:
        body = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
        if not body:
            raise ValueError(f"{path} has no subcircuit {name}")
        for line in body[1].splitlines():
            fields = line.split()
            if fields and fields[0].startswith("X") and fields[-1] not in subcircuits:
                found[fields[0]] = (fields[-1], fields[1:-1])
    return found


# ------------------------------------------------------------------------------
# Outlines and pins
# ------------------------------------------------------------------------------
def outline(cell):
    """Width, height and port label positions (from the lower left) of a drawn leaf."""
    path = GDS / f"{cell}.gds"
    if not path.exists():
        raise ValueError(f"{path} is missing; run make layout")
    (top,) = [item for item in gdstk.read_gds(path).top_level() if item.name == cell]
    (x0, y0), (x1, y1) = top.bounding_box()
    pins = {}
    for label in top.labels:
        pins.setdefault(label.text, []).append((label.origin[0] - x0, label.origin[1] - y0))
    return x1 - x0, y1 - y0, pins


def placement(rows, cells):
    """Lower-left corner of every instance, rows stacked up, blocks left to right."""
    corners, y = {}, 0.0
    for row in rows:
        x, height = 0.0, 0.0
        for name in row:
            width, tall, _ = cells[name]
            corners[name] = (x, y)
            x += width + GAP
            height = max(height, tall)
        y += height + GAP
    return corners


def plan(top):
    """Instances, their outlines and their lower-left corners."""
    path, subcircuits, rows = PLANS[top]
    placed = instances(path, subcircuits)
    missing = {name for row in rows for name in row} ^ set(placed)
    if missing:
        raise ValueError(f"{top}: the plan and {path} differ in {', '.join(sorted(missing))}")
    cells = {name: outline(cell) for name, (cell, _) in placed.items()}
    return placed, cells, placement(rows, cells)


def plan_size(top):
    """Width and height of the placed blocks' bounding box, in um."""
    _, cells, corners = plan(top)
    width = max(corners[name][0] + cells[name][0] for name in cells)
    height = max(corners[name][1] + cells[name][1] for name in cells)
    return width, height


def track_lengths(top):
    """Half-perimeter length of every net that joins two or more blocks, in um."""
    placed, cells, corners = plan(top)

    points = {}
    for name, (cell, nets) in placed.items():
        ports = ports_of(cell)
        if len(ports) != len(nets):
            raise ValueError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        x0, y0 = corners[name]
        pins = cells[name][2]
        for port, net in zip(ports, nets):
            if net in SUPPLIES:
                continue
            if port not in pins:
                raise ValueError(f"{cell} has no label for its port {port}")
            points.setdefault(net, {}).setdefault(name, [(x0 + x, y0 + y) for x, y in pins[port]])

    lengths = {}
    for net, blocks in points.items():
        if len(blocks) < 2:
            continue
        xs = [x for spots in blocks.values() for x, _ in spots]
        ys = [y for spots in blocks.values() for _, y in spots]
        lengths[net] = (max(xs) - min(xs)) + (max(ys) - min(ys))
    return lengths


def family(net):
    """Nets drawn alike: both sides of a pair, and the I and Q channels' pairs."""
    return re.sub(r"_[iq](?=_|$)", "", re.sub(r"_[pn]$", "", net))


def wire_loads(top):
    """Capacitance of every joining net in fF, the longest track of its family
    on every net of it, so that pairs and channels stay balanced."""
    lengths = track_lengths(top)
    longest = {}
    for net, length in lengths.items():
        longest[family(net)] = max(length, longest.get(family(net), 0.0))
    return {net: round(TRACK_CAP * longest[family(net)], 1) for net in sorted(lengths)}


def main():
    parser = argparse.ArgumentParser(description="estimated wire loads of a top level")
    parser.add_argument("top", choices=sorted(PLANS))
    args = parser.parse_args()
    try:
        loads = wire_loads(args.top)
        width, height = plan_size(args.top)
    except ValueError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    print(f"* plan of {args.top}: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")
    for net, value in loads.items():
        print(f"CW_{net:<12} {net:<12} vss {value:g}f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
