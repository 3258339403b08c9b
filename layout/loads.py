#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loads.py: placement and wiring of the load arrays
# ------------------------------------------------------------------------------
import argparse
from pathlib import Path

import gdstk

from drawing import LI, M1, M2, M3, M4, MCON, OUTPUT, Drawing, generate, guard_ring, head_pads, top_plate, write

# Resistor units, left to right, as (bottom net, top net). Each load is two
# series units at mirrored slots, joined by its mid net over the top; the IF
# ends alternate with vdd ends along the bottom, so every IF stub has vdd
# stubs on both sides. Dummies at both ends are shorted to vdd.
UNITS = {
    "mixer_loads": [("vdd", "vdd"), ("vdd", "mid_p"), ("if_n", "mid_n"),
                    ("vdd", "mid_n"), ("if_p", "mid_p"), ("vdd", "vdd")],
    "iq_loads": [("vdd", "vdd"), ("vdd", "mid_i_p"), ("if_i_n", "mid_i_n"),
                 ("vdd", "mid_q_p"), ("if_q_n", "mid_q_n"), ("vdd", "mid_q_n"),
                 ("if_q_p", "mid_q_p"), ("vdd", "mid_i_n"), ("if_i_p", "mid_i_p"),
                 ("vdd", "vdd")],
}
UNIT = {"mixer_loads": (1.41, 11.735), "iq_loads": (1.41, 24.7)}

# Filter capacitors, left to right, by top-plate net. Each p capacitor is the
# mirror image of its n capacitor, and the bottom-plate strips face inwards,
# so a vdd strip lies between every two top plates.
CAPS = {"mixer_loads": ["if_n", "if_p"],
        "iq_loads": ["if_i_n", "if_q_n", "if_q_p", "if_i_p"]}
CAP_SIDE = {"mixer_loads": 22.2, "iq_loads": 15.6}

# Track groups away from the row, nearest first; vss is a shield track
MID_GROUPS = {"mixer_loads": ["vss", "mid_p", "mid_n", "vss"],
              "iq_loads": ["vss", "mid_i_p", "mid_i_n", "vss", "mid_q_p", "mid_q_n", "vss"]}
IF_GROUPS = {"mixer_loads": ["vss", "if_p", "if_n", "vss"],
             "iq_loads": ["vss", "if_i_p", "if_i_n", "vss", "if_q_p", "if_q_n", "vss"]}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# The p and n units cannot have the same neighbours in one row, so the units
# stand apart with a vss shield between every two
UNIT_PITCH = 5.0
TRACK_WIDTH = 0.5
TRACK_PITCH = 0.9
HEAD_CLEARANCE = 1.2       # head pad edge to its nearest track centre
VDD_WIDTH = 1.0
CAP_GAP = 2.0
RISER_WIDTH = 1.0
SHIELD_WIDTH = 0.4
RING_MARGIN = 1.6
RING_WIDTH = 0.45


# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
def device_list(cell):
    width, length = UNIT[cell]
    side = CAP_SIDE[cell]
    return {
        "unit": ("sky130_fd_pr__res_high_po_1p41", f"w {width} l {length} guard 0"),
        "filter": ("sky130_fd_pr__cap_mim_m3_1", f"w {side} l {side}"),
    }


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
def stack(origin, direction, names):
    """Signal tracks and shields of groups stacked away from an edge."""
    tracks, shields = {}, []
    for index, name in enumerate(names):
        y = origin + direction * (HEAD_CLEARANCE + index * TRACK_PITCH)
        if name == "vss":
            shields.append(y)
        else:
            tracks[name] = y
    return tracks, shields


def stub_across(draw, x, origin, tracks, net, nets):
    """Metal 2 stub from origin across the tracks of nets, with a via on net's own."""
    end = max((tracks[other] for other in nets), key=lambda y: abs(y - origin))
    end += TRACK_WIDTH / 2 if end > origin else -TRACK_WIDTH / 2
    draw.stub(x, min(origin, end), max(origin, end))
    draw.via2(x, tracks[net])


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
def build(cell, output):
    cells = generate(device_list(cell), cell)
    unit, cap = cells["unit"], cells["filter"]
    top = gdstk.Cell(cell)
    draw = Drawing(top)

    units = UNITS[cell]
    count = len(units)
    slots = [(index - (count - 1) / 2) * UNIT_PITCH for index in range(count)]
    bottom_pad, top_pad = head_pads(unit)

    # tracks above and below the row
    mid_tracks, mid_shields = stack(top_pad[3], 1, MID_GROUPS[cell])
    if_tracks, if_shields = stack(bottom_pad[1], -1, IF_GROUPS[cell])
    shields = mid_shields + if_shields
    y_vdd = min(if_shields) - TRACK_PITCH / 2 - VDD_WIDTH / 2 - 0.2
    mid_nets = [net for net in MID_GROUPS[cell] if net != "vss"]
    if_nets = [net for net in IF_GROUPS[cell] if net != "vss"]

    # resistor row, dummies strapped to vdd over their whole length
    reach = {}
    for x, (bottom, upper) in zip(slots, units):
        draw.place(unit, x, 0.0)
        bottom_y = bottom_pad[1] + 0.3
        if (bottom, upper) == ("vdd", "vdd"):
            draw.box(M1, x + bottom_pad[0], bottom_pad[1], x + bottom_pad[2], top_pad[3])
        else:
            top_y = top_pad[3] - 0.3
            draw.via1(x, top_y)
            stub_across(draw, x, top_y, mid_tracks, upper, mid_nets)
            reach.setdefault(upper, []).append(x)
        draw.via1(x, bottom_y)
        if bottom == "vdd":
            draw.stub(x, y_vdd, bottom_y)
            draw.via2(x, y_vdd)
        else:
            stub_across(draw, x, bottom_y, if_tracks, bottom, if_nets)
            reach.setdefault(bottom, []).append(x)

    # vss shields between the units: local interconnect and metal 1 along the
    # heads, metal 2 along the stubs, so that every head and stub sees the
    # same neighbours
    low, high = max(if_shields), min(mid_shields)
    far_low = min(if_tracks.values()) - TRACK_WIDTH / 2
    far_high = max(mid_tracks.values()) + TRACK_WIDTH / 2
    for left, right in zip(slots, slots[1:]):
        x = (left + right) / 2
        draw.box(LI, x - SHIELD_WIDTH / 2, bottom_pad[1], x + SHIELD_WIDTH / 2, top_pad[3])
        for index in range(int((top_pad[3] - bottom_pad[1] - 0.4) // 0.5) + 1):
            draw.square(MCON, x, bottom_pad[1] + 0.2 + index * 0.5, 0.17)
        draw.box(M1, x - SHIELD_WIDTH / 2, low, x + SHIELD_WIDTH / 2, high)
        draw.box(M2, x - SHIELD_WIDTH / 2, far_low, x + SHIELD_WIDTH / 2, far_high)
        draw.via1(x, low)
        draw.via1(x, high)
        for y in shields:
            draw.via2(x, y)

    # filter capacitors under the vdd bar, left half unmirrored so that every
    # bottom-plate strip faces the next capacitor
    (cx0, cy0), (cx1, cy1) = cap.bounding_box()
    cap_width = cx1 - cx0
    caps = CAPS[cell]
    y_cap = y_vdd - VDD_WIDTH / 2 - cy1
    plate = top_plate(cap)
    plate_x = (plate[0] + plate[2]) / 2
    riser_top = max(if_tracks[net] for net in if_nets) + TRACK_WIDTH / 2
    for index, net in enumerate(caps):
        x = (index - (len(caps) - 1) / 2) * (cap_width + CAP_GAP)
        flip = index >= len(caps) / 2
        draw.place(cap, x, y_cap, mirror=flip, rotation=3.141592653589793 if flip else 0.0)
        centre = x - plate_x if flip else x + plate_x
        draw.box(M4, centre - RISER_WIDTH / 2, y_cap + plate[3] - 0.5,
                 centre + RISER_WIDTH / 2, riser_top)
        for offset in (-0.25, 0.25):
            draw.via3(centre + offset, if_tracks[net])
        reach.setdefault(net, []).append(centre)
    caps_half = len(caps) * (cap_width + CAP_GAP) / 2 - CAP_GAP / 2

    # vdd bar over the bottom plates
    array_half = slots[-1] + 1.0
    half_width = max(caps_half, array_half)
    draw.box(M3, -caps_half, y_vdd - VDD_WIDTH / 2, caps_half, y_vdd + VDD_WIDTH / 2)

    # ring and shields
    ring_x = half_width + RING_MARGIN
    ring_top = max(mid_tracks.values()) + TRACK_PITCH + RING_MARGIN
    ring_bottom = y_cap + cy0 - RING_MARGIN
    edge = -ring_x - RING_WIDTH
    for y in shields:
        draw.track(y, -ring_x - 0.225, ring_x + 0.225, TRACK_WIDTH)
        for x in (-ring_x - 0.225, ring_x + 0.225):
            draw.via1(x, y)
            draw.via2(x, y)
    guard_ring(draw, -ring_x, ring_bottom, ring_x, ring_top, RING_WIDTH)
    draw.label(M1, "vss", 0.0, ring_bottom - RING_WIDTH / 2)

    # mid tracks inside the ring, all of one span
    span = slots[-1]
    for net in mid_nets:
        draw.track(mid_tracks[net], -span, span, TRACK_WIDTH)
        draw.label(M3, net, -span + 0.3, mid_tracks[net])

    # IF tracks and the vdd bar out through the ring's left side for the pins
    span = max(abs(x) for net in if_nets for x in reach[net]) + 0.6
    for net in if_nets:
        draw.track(if_tracks[net], edge, span, TRACK_WIDTH)
        draw.label(M3, net, edge + 0.2, if_tracks[net])
    draw.box(M3, edge, y_vdd - VDD_WIDTH / 2, -caps_half, y_vdd + VDD_WIDTH / 2)
    draw.label(M3, "vdd", edge + 0.2, y_vdd)

    write(top, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", choices=sorted(UNITS))
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder of the written GDS")
    args = parser.parse_args()
    build(args.cell, args.out.resolve())


if __name__ == "__main__":
    main()
