#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# coupling.py: placement and wiring of the coupling cells
# ------------------------------------------------------------------------------
import argparse
from pathlib import Path

import gdstk

from drawing import M1, M2, M3, M4, OUTPUT, Drawing, generate, guard_ring, head_pads, top_plate, write

# MIM side and bias resistor (w, l) of each cell, in um
CAP_SIDE = {"rf_coupling": 31.5, "lo_coupling": 22.2, "iq_lo_coupling": 31.5}
BIAS_RESISTOR = (0.35, 21.0)

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# The p side is the mirror image of the n side about x = 0: capacitor,
# resistor and every wire. The bottom-plate strips face outwards, away from
# the resistors.
CAP_GAP = 8.0              # between the two capacitor cells, holding the resistors
RESISTOR_X = 1.2           # resistor centre from the axis
HEAD_INSET = 1.0           # top head centre below the top plate's upper edge
PIN_WIDTH = 2.0
TAB_WIDTH = 1.0
RING_MARGIN = 1.6
RING_WIDTH = 0.45


# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
def device_list(cell):
    side = CAP_SIDE[cell]
    width, length = BIAS_RESISTOR
    return {
        "coupling": ("sky130_fd_pr__cap_mim_m3_1", f"w {side} l {side}"),
        "bias": ("sky130_fd_pr__res_high_po_0p35", f"w {width} l {length} guard 0"),
    }


def flipped(box, flip):
    """x extent of a box of a cell, mirrored about the cell's own y axis if flip."""
    x0, _, x1, _ = box
    return (-x1, -x0) if flip else (x0, x1)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(cell, output):
    cells = generate(device_list(cell), cell)
    cap, resistor = cells["coupling"], cells["bias"]
    top = gdstk.Cell(cell)
    draw = Drawing(top)

    (cx0, cy0), (cx1, cy1) = cap.bounding_box()
    cap_width = cx1 - cx0
    plate = top_plate(cap)
    bottom_pad, top_pad = head_pads(resistor)
    head = (top_pad[1] + top_pad[3]) / 2
    y_resistor = plate[3] - HEAD_INSET - head
    y_bias = y_resistor + (bottom_pad[1] + bottom_pad[3]) / 2

    ring_x = CAP_GAP / 2 + cap_width + RING_MARGIN
    ring_bottom = min(cy0, y_resistor + bottom_pad[1]) - RING_MARGIN
    ring_top = max(cy1, y_resistor + top_pad[3]) + RING_MARGIN
    low_edge, high_edge = ring_bottom - RING_WIDTH, ring_top + RING_WIDTH

    for side, sign in (("p", -1), ("n", 1)):
        flip = sign < 0
        x_cap = sign * (CAP_GAP / 2 - cx0 if not flip else CAP_GAP / 2 + cx1)
        draw.place(cap, x_cap, 0.0, mirror=flip, rotation=3.141592653589793 if flip else 0.0)
        plate_x0, plate_x1 = (x_cap + edge for edge in flipped(plate, flip))

        # bias resistor, its top head tied to the top plate by a metal 4 tab
        x_resistor = sign * RESISTOR_X
        draw.place(resistor, x_resistor, y_resistor)
        y_head = y_resistor + head
        draw.via1(x_resistor, y_head)
        draw.via2(x_resistor, y_head)
        draw.via3(x_resistor, y_head)
        draw.square(M3, x_resistor, y_head, 0.6)
        inner = plate_x1 if flip else plate_x0
        draw.box(M4, x_resistor, y_head - TAB_WIDTH / 2, inner + sign * 0.5, y_head + TAB_WIDTH / 2)
        draw.via1(x_resistor, y_bias)

        # pins: the top plate up to the upper edge, the bottom plate down to the lower
        centre = (plate_x0 + plate_x1) / 2
        draw.box(M4, centre - PIN_WIDTH / 2, plate[3] - 0.5, centre + PIN_WIDTH / 2, high_edge)
        draw.label(M4, f"out_{side}", centre, high_edge - 0.2)
        draw.box(M3, centre - PIN_WIDTH / 2, low_edge, centre + PIN_WIDTH / 2, cy0 + 0.5)
        draw.label(M3, f"in_{side}", centre, low_edge + 0.2)

    # bias: the two bottom heads joined, and down to the lower edge on the axis
    draw.box(M2, -RESISTOR_X - 0.16, y_bias - 0.16, RESISTOR_X + 0.16, y_bias + 0.16)
    draw.stub(0.0, low_edge, y_bias)
    draw.label(M2, "bias", 0.0, low_edge + 0.2)

    guard_ring(draw, -ring_x, ring_bottom, ring_x, ring_top, RING_WIDTH)
    draw.label(M1, "vss", -ring_x - RING_WIDTH / 2, 0.0)

    write(top, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", choices=sorted(CAP_SIDE))
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder of the written GDS")
    args = parser.parse_args()
    build(args.cell, args.out.resolve())


if __name__ == "__main__":
    main()
