#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iq_gate_bias.py: divider, follower and feed mirror of the quad gate bias
# ------------------------------------------------------------------------------
import argparse
from pathlib import Path

import gdstk

from drawing import (LVTN, M1, M2, M3, M4, NSDM, NWELL, OUTPUT, PSDM, Drawing, boxes, generate, guard_ring,
                     head_pads, tap_strip, terminals, top_plate, write)

CELL = "iq_gate_bias"

# Divider units, left to right: T is one of the eight upper units (lo_bias to
# quad_ref), B one of the four lower ones. A lower unit stands in every third
# slot, so both strings have their centroid at the row's centre and the ratio
# holds against a linear gradient, and the lower units spread evenly over the
# row, which keeps a curved gradient's error small as well. A shorted dummy
# stands at each end.
DIVIDER = "TBTTBTTBTTBT"
UNIT = (0.35, 50.0)

# Each unit's (top head, bottom head) net, in the order of DIVIDER. The series
# string runs lo_bias, upper1 ... upper7, quad_ref, lower1 ... lower3,
# rf_bias; neighbours are joined head to head, and a string jumps over the
# other's unit in metal 2.
HEADS = [("lo_bias", "upper1"), ("rf_bias", "lower3"), ("upper2", "upper1"),
         ("upper2", "upper3"), ("lower2", "lower3"), ("upper4", "upper3"),
         ("upper4", "upper5"), ("lower2", "lower1"), ("upper6", "upper5"),
         ("upper6", "upper7"), ("quad_ref", "lower1"), ("quad_ref", "upper7")]

# Finger rows, left to right, as (model key, source, drain, gate). The mirror
# row is common centroid about XPR (D is XPD, F is XPF); XMB stands at the
# centre of XMO's fingers.
MIRROR = "DFDFRFDFD"
MIRROR_NETS = {"D": ("vdd", "pgate", "pgate"), "F": ("vdd", "quad_bias", "pgate"),
               "R": ("vdd", "quad_ref", "pgate")}
FOLLOWER = "OOBOO"
FOLLOWER_NETS = {"O": ("quad_bias", "vss", "shift"), "B": ("quad_ref", "shift", "shift")}
FEED = "LLSLL"
FEED_NETS = {"L": ("vss", "pgate", "tail_bias"), "S": ("vss", "shift", "tail_bias")}
STOP_NETS = ("vdd", "pgate", "en")

# Finger sizes (w, l) in um
MIRROR_FINGER = (4.0, 4.0)
FOLLOWER_FINGER = (3.0, 3.0)
FEED_FINGER = (3.0, 4.0)
STOP_FINGER = (1.0, 0.5)
CAP_SIDE = 22.2

# Tracks above each row, nearest first
FEED_TRACKS = ["tail_bias", "vss", "pgate", "shift"]
FOLLOWER_TRACKS = ["shift", "vss", "quad_bias", "quad_ref", "vdd"]
MIRROR_TRACKS = ["pgate", "vdd", "quad_bias", "quad_ref", "en"]
DIVIDER_TRACKS = ["lo_bias", "rf_bias", "quad_ref"]

# Vertical metal 4 risers between the divider and the rows, left to right.
# quad_bias comes last, next to the capacitor's top plate.
RISERS = ["vss", "lo_bias", "rf_bias", "en", "tail_bias", "vdd", "pgate", "shift", "quad_ref",
          "quad_bias"]
PORTS = ["vdd", "en", "tail_bias", "lo_bias", "rf_bias", "quad_bias"]

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
UNIT_PITCH = 1.2
FINGER_PITCH = {"mirror": 5.0, "follower": 4.0, "feed": 5.0}
TRACK_WIDTH = 0.5
TRACK_PITCH = 0.9
RISER_PITCH = 1.0
RISER_WIDTH = 0.5
ROW_GAP = 1.3              # last track of a row to the next n-well or row
WELL_MARGIN = 0.5
TAP_BAR = 0.75             # n-tap bar under a p row, with its gap
RING_MARGIN = 1.2
RING_WIDTH = 0.45


# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
def device_list():
    def mos(model, size):
        return (model, f"w {size[0]} l {size[1]} nf 1 guard 0")
    return {
        "mirror": mos("sky130_fd_pr__pfet_01v8", MIRROR_FINGER),
        "follower": mos("sky130_fd_pr__pfet_01v8_lvt", FOLLOWER_FINGER),
        "feed": mos("sky130_fd_pr__nfet_01v8", FEED_FINGER),
        "stop": mos("sky130_fd_pr__pfet_01v8", STOP_FINGER),
        "unit": ("sky130_fd_pr__res_high_po_0p35", f"w {UNIT[0]} l {UNIT[1]} guard 0"),
        "decoupling": ("sky130_fd_pr__cap_mim_m3_1", f"w {CAP_SIDE} l {CAP_SIDE}"),
    }


def bottom_plate(cap):
    return max(boxes(cap, M3), key=lambda box: box[2] - box[0])


def half_height(cell):
    (_, y0), (_, y1) = cell.bounding_box()
    return max(-y0, y1)


def track_heights(base, names):
    return {name: base + index * TRACK_PITCH for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------------------
def outline(cell, layer):
    (x0, y0), (x1, y1) = gdstk.Cell("box").add(
        *cell.get_polygons(layer=layer[0], datatype=layer[1])).bounding_box()
    return x0, y0, x1, y1


def implant(draw, layer, first, last, x_first, x_last, y):
    """One implant box from the first cell's to the last cell's, so no slot lies between fingers."""
    left, bottom, _, top_edge = outline(first, layer)
    right = outline(last, layer)[2]
    draw.box(layer, x_first + left, y + bottom, x_last + right, y + top_edge)


def finger_row(draw, device, x0, y, pitch, fingers, tracks, reach):
    """Single fingers left to right, source on the left column, every terminal up to its track."""
    columns, pads = terminals(device)
    if len(columns) != 2:
        raise ValueError(f"finger drawn with {len(columns)} columns, not 2")
    top_pad = max(pads, key=lambda pad: pad[1])
    for index, (source, drain, gate) in enumerate(fingers):
        x = x0 + index * pitch
        draw.place(device, x, y)
        for (cx, _, _), net in zip(columns, (source, drain)):
            up(draw, x + cx, y, tracks[net])
            reach.setdefault(net, []).append(x + cx)
        gate_x = x + (top_pad[0] + top_pad[2]) / 2
        up(draw, gate_x, y + (top_pad[1] + top_pad[3]) / 2, tracks[gate])
        reach.setdefault(gate, []).append(gate_x)
    return x0 + (len(fingers) - 1) * pitch


def up(draw, x, y, track):
    """Via at x, y and a metal 2 stub up to the track at height track."""
    draw.via1(x, y)
    draw.stub(x, y, track + TRACK_WIDTH / 2)
    draw.via2(x, track)


def stop_finger(draw, device, x, y, tracks, reach):
    """The feed stop XSF. Its gate pad lies too close to the columns for a via, so the gate jogs right."""
    columns, pads = terminals(device)
    source, drain, gate = STOP_NETS
    draw.place(device, x, y)
    for (cx, _, _), net in zip(columns, (source, drain)):
        up(draw, x + cx, y, tracks[net])
        reach.setdefault(net, []).append(x + cx)
    top_pad = max(pads, key=lambda pad: pad[1])
    jog = x + columns[-1][0] + 0.8
    draw.box(M1, x + top_pad[0], y + top_pad[1], jog + 0.16, y + top_pad[3])
    up(draw, jog, y + top_pad[3] - 0.16, tracks[gate])
    reach.setdefault(gate, []).append(jog)
    return jog


def well(draw, device, x_first, y, tap_x, tracks, reach):
    """One n-well over a row, an n-tap bar under it and up its right end, tied to vdd.

    The bar runs the row's whole length because every p-diffusion must lie
    within 15 um of an n-tap.
    """
    (x0, y0), (_, y1) = device.bounding_box()
    bar_top = y + y0 - 0.3
    tap_strip(draw, x_first + x0, bar_top - 0.45, tap_x + 0.225, bar_top, implant=NSDM)
    tap_strip(draw, tap_x - 0.225, bar_top, tap_x + 0.225, y + y1 - 0.5, implant=NSDM)
    draw.box(NWELL, x_first + x0 - WELL_MARGIN, bar_top - 0.45 - WELL_MARGIN,
             tap_x + 0.225 + WELL_MARGIN, y + y1 + WELL_MARGIN)
    up(draw, tap_x, y + y1 - 0.9, tracks["vdd"])
    reach.setdefault("vdd", []).append(tap_x)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------
def divider(draw, unit, x0, y, tracks, ring_bottom):
    """Units at slots 1 to 12 and dummies at 0 and 13, the string joined and its ends up to tracks."""
    bottom_pad, top_pad = head_pads(unit)
    top_via = y + top_pad[3] - 0.3
    bottom_via = y + bottom_pad[1] + 0.3
    jump_low = y + bottom_pad[1] - 1.2
    slots = [x0 + index * UNIT_PITCH for index in range(len(DIVIDER) + 2)]
    for x in slots:
        draw.place(unit, x, y)

    # dummies shorted over their length and down to the ring
    for x in (slots[0], slots[-1]):
        draw.box(M1, x - 0.125, ring_bottom - 0.2, x + 0.125, y + top_pad[3])

    # heads of each net, top or bottom
    heads = {}
    for x, (upper, lower) in zip(slots[1:-1], HEADS):
        heads.setdefault(upper, []).append(("top", x))
        heads.setdefault(lower, []).append(("bottom", x))

    reach = {}
    for net, ends in heads.items():
        xs = sorted(x for _, x in ends)
        side = ends[0][0]
        if net in tracks:
            # exit: up to the divider's own track
            x = max(xs)
            up(draw, x, top_via, tracks[net])
            reach.setdefault(net, []).append(x)
        if len(xs) < 2:
            continue
        head_y = top_via if side == "top" else bottom_via
        if abs(xs[1] - xs[0]) < UNIT_PITCH * 1.5:
            # neighbours: metal 1 from head to head
            draw.box(M1, xs[0] - 0.125, head_y - 0.15, xs[1] + 0.125, head_y + 0.15)
        elif net.startswith("upper") or side == "top":
            # over one unit of the other string, at head height
            for x in xs:
                draw.via1(x, head_y)
            draw.box(M2, xs[0] - 0.16, head_y - 0.16, xs[1] + 0.16, head_y + 0.16)
        else:
            # over the jumps of the upper string, below the row
            for x in xs:
                draw.box(M1, x - 0.125, jump_low, x + 0.125, y + bottom_pad[3])
                draw.via1(x, jump_low)
            draw.box(M2, xs[0] - 0.16, jump_low - 0.16, xs[1] + 0.16, jump_low + 0.16)
    return reach


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(output=OUTPUT):
    cells = generate(device_list(), CELL)
    top = gdstk.Cell(CELL)
    draw = Drawing(top)
    mirror, follower, feed = cells["mirror"], cells["follower"], cells["feed"]
    unit, cap, stop = cells["unit"], cells["decoupling"], cells["stop"]

    # heights from the feed row up, the ring's inner edge at y = 0
    y_feed = RING_MARGIN + half_height(feed)
    feed_tracks = track_heights(y_feed + half_height(feed) + 0.9, FEED_TRACKS)
    y_follower = max(feed_tracks.values()) + ROW_GAP + WELL_MARGIN + TAP_BAR + half_height(follower)
    follower_tracks = track_heights(y_follower + half_height(follower) + WELL_MARGIN + 0.6,
                                    FOLLOWER_TRACKS)
    y_mirror = max(follower_tracks.values()) + ROW_GAP + WELL_MARGIN + TAP_BAR + half_height(mirror)
    mirror_tracks = track_heights(y_mirror + half_height(mirror) + WELL_MARGIN + 0.6,
                                  MIRROR_TRACKS)
    (_, cap_y0), (cap_x1, cap_y1) = cap.bounding_box()
    y_cap = max(mirror_tracks.values()) + ROW_GAP + 0.5 - cap_y0
    unit_half = half_height(unit)
    y_divider = 2.8 + unit_half
    divider_tracks = track_heights(y_divider + unit_half + 1.0, DIVIDER_TRACKS)
    ring_top = max(divider_tracks.values()) + RING_MARGIN + 0.3
    ring_top = max(ring_top, y_cap + cap_y1 + RING_MARGIN)

    # columns: divider, risers, rows
    x_divider = RING_MARGIN + 0.6
    divider_right = x_divider + (len(DIVIDER) + 1) * UNIT_PITCH + 0.64
    riser_x = {net: divider_right + 1.2 + index * RISER_PITCH for index, net in enumerate(RISERS)}
    rows_left = max(riser_x.values()) + 1.5

    bands = []

    # feed row: XNL and XNS, sources on vss
    pitch = FINGER_PITCH["feed"]
    (x0, _), _ = feed.bounding_box()
    first = rows_left - x0
    fingers = [FEED_NETS[key] for key in FEED]
    band = {}
    last = finger_row(draw, feed, first, y_feed, pitch, fingers, feed_tracks, band)
    implant(draw, NSDM, feed, feed, first, last, y_feed)
    bands.append((feed_tracks, band))

    # follower row: XMB among XMO's fingers, in its own n-well with an n-tap
    pitch = FINGER_PITCH["follower"]
    (x0, _), _ = follower.bounding_box()
    first = rows_left - x0 + WELL_MARGIN
    fingers = [FOLLOWER_NETS[key] for key in FOLLOWER]
    band = {}
    last = finger_row(draw, follower, first, y_follower, pitch, fingers, follower_tracks, band)
    tap_x = last + pitch / 2 + 1.0
    well(draw, follower, first, y_follower, tap_x, follower_tracks, band)
    implant(draw, PSDM, follower, follower, first, last, y_follower)
    implant(draw, LVTN, follower, follower, first, last, y_follower)
    bands.append((follower_tracks, band))

    # mirror row: XPD, XPF and XPR about XPR, then the feed stop XSF
    pitch = FINGER_PITCH["mirror"]
    (x0, _), _ = mirror.bounding_box()
    first = rows_left - x0 + WELL_MARGIN
    fingers = [MIRROR_NETS[key] for key in MIRROR]
    band = {}
    last = finger_row(draw, mirror, first, y_mirror, pitch, fingers, mirror_tracks, band)
    (sx0, _), _ = stop.bounding_box()
    stop_x = last + pitch / 2 - sx0 + 0.4
    jog = stop_finger(draw, stop, stop_x, y_mirror, mirror_tracks, band)
    tap_x = jog + 1.2
    well(draw, mirror, first, y_mirror, tap_x, mirror_tracks, band)
    implant(draw, PSDM, mirror, stop, first, stop_x, y_mirror)
    bands.append((mirror_tracks, band))

    # decoupling capacitor above the mirror row, its top plate to the
    # quad_bias riser and its bottom plate to the vss riser
    (cap_x0, _), _ = cap.bounding_box()
    x_cap = rows_left - cap_x0
    draw.place(cap, x_cap, y_cap)
    plate = top_plate(cap)
    bottom = bottom_plate(cap)
    strap_y = y_cap + (plate[1] + plate[3]) / 2
    draw.box(M4, riser_x["quad_bias"] - RISER_WIDTH / 2, strap_y - 1.0,
             x_cap + plate[0] + 1.0, strap_y + 1.0)
    low_y = y_cap + bottom[1] + 0.5
    draw.box(M3, riser_x["vss"] - 0.3, low_y - 0.4, x_cap + bottom[0] + 1.0, low_y + 0.4)
    draw.via3(riser_x["vss"], low_y)
    extent = {"quad_bias": [strap_y], "vss": [low_y]}

    # divider at the left
    divider_reach = divider(draw, unit, x_divider, y_divider, divider_tracks, 0.0)
    bands.append((divider_tracks, divider_reach))

    # tracks out to their risers, one via at each
    for tracks, band in bands:
        for net, y in tracks.items():
            xs = band.get(net, [])
            if not xs:
                raise ValueError(f"track {net} at {y} has no terminal")
            ends = xs + [riser_x[net]]
            draw.track(y, min(ends) - 0.3, max(ends) + 0.3, TRACK_WIDTH)
            draw.via3(riser_x[net], y)
            extent.setdefault(net, []).append(y)

    # risers, ports down to the ring's outer edge
    outer = -RING_WIDTH
    for net, x in riser_x.items():
        ys = extent[net]
        low = outer if net in PORTS else min(ys) - 0.3
        draw.box(M4, x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, max(ys) + 0.3)
        if net in PORTS:
            draw.label(M4, net, x, outer + 0.2)
        else:
            draw.label(M4, net, x, max(ys))

    # vss riser down onto the ring
    x = riser_x["vss"]
    draw.box(M4, x - RISER_WIDTH / 2, -RING_WIDTH / 2 - 0.2, x + RISER_WIDTH / 2, min(extent["vss"]))
    draw.via3(x, -RING_WIDTH / 2 + 0.05)
    draw.square(M3, x, -RING_WIDTH / 2 + 0.05, 0.5)
    draw.via2(x, -RING_WIDTH / 2 + 0.05)
    draw.via1(x, -RING_WIDTH / 2 + 0.05)

    # guard ring round everything
    ring_right = max(x_cap + cap_x1, tap_x + 0.225 + WELL_MARGIN,
                     max(x for _, band in bands for xs in band.values() for x in xs) + 0.4) + RING_MARGIN
    guard_ring(draw, 0.0, 0.0, ring_right, ring_top, RING_WIDTH)
    draw.label(M1, "vss", ring_right / 2, -RING_WIDTH / 2)

    write(top, output)
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder of the written GDS")
    args = parser.parse_args()
    build(args.out.resolve())


if __name__ == "__main__":
    main()
