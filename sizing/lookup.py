#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lookup.py: device sizing from a gm/ID table
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("vgs", "vds", "vsb", "id", "gm", "gds", "vth", "vdsat", "cgg", "gm_id", "id_w", "ft")
BIAS_TOLERANCE  = 1e-6     # V
WIDTH_TOLERANCE = 1e-3     # relative spread of id/id_w within one table


class TableError(Exception):
    pass


@dataclass
class OperatingPoint:
    width: float        # um
    fingers: float
    vgs: float          # V
    vth: float          # V
    vdsat: float        # V
    id: float           # A
    gm: float           # S
    gds: float          # S
    cgg: float          # F
    gm_id: float        # 1/V
    id_w: float         # A/um
    ft: float           # Hz


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")

    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(item.strip() for item in header) != COLUMNS:
            raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
        rows = []
        for row in reader:
            if not row:
                continue
            if len(row) != len(COLUMNS):
                raise TableError(f"{path}:{reader.line_num}: {len(row)} fields, expected {len(COLUMNS)}")
            try:
                rows.append([float(item) for item in row])
            except ValueError:
                raise TableError(f"{path}:{reader.line_num}: unparsed line {','.join(row)!r}") from None

    if not rows:
        raise TableError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    table = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    if np.any(table["id"] <= 0) or np.any(table["id_w"] <= 0):
        raise TableError(f"{path}: current is not positive everywhere")

    widths = table["id"] / table["id_w"]
    if np.ptp(widths) > WIDTH_TOLERANCE * np.median(widths):
        raise TableError(f"{path}: id/id_w is not one finger width")
    table["width"] = float(np.median(widths))
    table["path"] = path
    return table


def select(table, vds, vsb):
    mask = (np.abs(table["vds"] - vds) < BIAS_TOLERANCE) & (np.abs(table["vsb"] - vsb) < BIAS_TOLERANCE)
    if np.count_nonzero(mask) < 2:
        raise TableError(f"{table['path']}: no sweep at Vds {vds:g} V, Vsb {vsb:g} V")
    order = np.argsort(table["vgs"][mask])
    sweep = {name: table[name][mask][order] for name in COLUMNS}
    if np.any(np.diff(sweep["vgs"]) <= 0):
        raise TableError(f"{table['path']}: repeated Vgs at Vds {vds:g} V, Vsb {vsb:g} V")
    return sweep


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
def crossing(values, target, start=0):
    for index in range(start, len(values) - 1):
        low, high = values[index], values[index + 1]
        if min(low, high) <= target <= max(low, high) and low != high:
            return index, (target - low) / (high - low)
    return None


def point(sweep, index, fraction, width_finger, current):
    def linear(name, divisor=None):
        values = sweep[name] if divisor is None else sweep[name] / sweep[divisor]
        return values[index] + fraction * (values[index + 1] - values[index])

    # Currents run exponentially in weak inversion, so they are interpolated in log.
    def geometric(name):
        low, high = sweep[name][index], sweep[name][index + 1]
        return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))

    id_w = geometric("id_w")
    gm_id = linear("gm_id")
    width = current / id_w
    fingers = width / width_finger
    gm = gm_id * current
    cgg = linear("cgg") * fingers
    return OperatingPoint(
        width=width,
        fingers=fingers,
        vgs=linear("vgs"),
        vth=linear("vth"),
        vdsat=linear("vdsat"),
        id=current,
        gm=gm,
        gds=linear("gds", "id") * current,
        cgg=cgg,
        gm_id=gm_id,
        id_w=id_w,
        ft=gm / (2 * math.pi * cgg),
    )


def at_gm_id(table, gm_id, current, vds=0.3, vsb=0.0):
    """Width and bias for a drain current at a gm/ID, on the falling side of the gm/ID peak."""
    sweep = select(table, vds, vsb)
    peak = int(np.argmax(sweep["gm_id"]))
    found = crossing(sweep["gm_id"], gm_id, start=peak)
    if found is None:
        low = sweep["gm_id"][peak:].min()
        high = sweep["gm_id"][peak]
        raise TableError(f"{table['path']}: gm/ID {gm_id:g} outside {low:.3g} to {high:.3g} "
                         f"at Vds {vds:g} V, Vsb {vsb:g} V")
    return point(sweep, *found, table["width"], current)


def at_density(table, id_w, current, vds=0.3, vsb=0.0):
    """Width and bias for a drain current at a current density (A/um)."""
    sweep = select(table, vds, vsb)
    if id_w <= 0 or np.any(np.diff(sweep["id_w"]) <= 0):
        raise TableError(f"{table['path']}: current density is not rising with Vgs")
    found = crossing(np.log(sweep["id_w"]), math.log(id_w))
    if found is None:
        raise TableError(f"{table['path']}: {id_w:g} A/um outside {sweep['id_w'][0]:.3g} to "
                         f"{sweep['id_w'][-1]:.3g} at Vds {vds:g} V, Vsb {vsb:g} V")
    return point(sweep, *found, table["width"], current)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="size a device from a gm/ID table")
    parser.add_argument("table", type=Path)
    parser.add_argument("--current", type=float, required=True, help="drain current (A)")
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--gm-id", type=float, help="gm/ID (1/V)")
    target.add_argument("--id-w", type=float, help="current density (A/um)")
    parser.add_argument("--vds", type=float, default=0.3)
    parser.add_argument("--vsb", type=float, default=0.0)
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table)
        if args.gm_id is not None:
            op = at_gm_id(table, args.gm_id, args.current, args.vds, args.vsb)
        else:
            op = at_density(table, args.id_w, args.current, args.vds, args.vsb)
    except TableError as error:
        print(f"lookup: {error}", file=sys.stderr)
        return 1

    rows = [
        ("width",   op.width,        "um"),
        ("fingers", op.fingers,      ""),
        ("ID/W",    op.id_w * 1e6,   "uA/um"),
        ("gm/ID",   op.gm_id,        "1/V"),
        ("Vgs",     op.vgs,          "V"),
        ("Vth",     op.vth,          "V"),
        ("Vdsat",   op.vdsat,        "V"),
        ("gm",      op.gm * 1e6,     "uS"),
        ("gds",     op.gds * 1e6,    "uS"),
        ("cgg",     op.cgg * 1e15,   "fF"),
        ("fT",      op.ft * 1e-9,    "GHz"),
    ]
    for name, value, unit in rows:
        print(f"{name:8s} {value:10.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
