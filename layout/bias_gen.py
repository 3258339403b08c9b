#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias_gen.py: placement and wiring of the bias block
# ------------------------------------------------------------------------------
import math

import gdstk

from drawing import (M1, M3, M4, NSDM, NWELL, OUTPUT, Drawing, generate, guard_ring, tap_strip,
                     terminals, write)

CELL = "bias_gen"

# Device cells from Magic. The unit is the tails' 6/1 finger, so the
# reference, the feed finger and the tails share one layout.
GATE = "guard 0 topc 1 botc 0"
DEVICES = {
    "unit":     ("sky130_fd_pr__nfet_01v8", f"w 6 l 1 nf 1 {GATE}"),
    "mirror":   ("sky130_fd_pr__pfet_01v8", f"w 8 l 1 nf 1 {GATE}"),
    "replica":  ("sky130_fd_pr__nfet_01v8", f"w 0.75 l 0.15 nf 1 {GATE}"),
    "rf_drop":  ("sky130_fd_pr__nfet_01v8", f"w 1 l 4 nf 1 {GATE}"),
    "lo_drop":  ("sky130_fd_pr__nfet_01v8", f"w 1 l 10 nf 1 {GATE}"),
    "cut":      ("sky130_fd_pr__nfet_01v8", f"w 4 l 0.5 nf 1 {GATE}"),
    "nswitch":  ("sky130_fd_pr__nfet_01v8", f"w 1 l 0.5 nf 1 {GATE}"),
    "pswitch":  ("sky130_fd_pr__pfet_01v8", f"w 1 l 0.5 nf 1 {GATE}"),
    "line":     ("sky130_fd_pr__res_high_po_0p35", "w 0.35 l 50 guard 0"),
    "decouple": ("sky130_fd_pr__cap_mim_m3_1", "w 22.2 l 22.2"),
}

# Rows of devices, left to right, as (instance, cell, (left column, gate,
# right column)). Dummies have no instance. The reference fingers flank the
# feed finger, their drains outwards, so both copies of the tail unit share
# one centroid.
REFERENCE = [
    (None,  "unit", ("vss", "vss", "vss")),
    ("XMR", "unit", ("iref", "iref", "vss")),
    ("XMF", "unit", ("vss", "tail_bias", "feed")),
    ("XMR", "unit", ("vss", "iref", "iref")),
    (None,  "unit", ("vss", "vss", "vss")),
]
MIRROR = [
    (None,   "mirror", ("vdd", "vdd", "vdd")),
    ("XMP1", "mirror", ("vdd", "feed", "rf_bias")),
    ("XMP0", "mirror", ("vdd", "feed", "feed")),
    ("XMP2", "mirror", ("lo_bias", "feed", "vdd")),
    (None,   "mirror", ("vdd", "vdd", "vdd")),
]
REPLICAS = [
    ("XMRF", "replica", ("rf_src", "rf_bias", "rf_bias")),
    ("XMR1", "rf_drop", ("rf_src", "rf_bias", "rf_cut")),
    ("XCR1", "cut",     ("rf_cut", "en", "vss")),
    ("XMLO", "replica", ("lo_src", "lo_bias", "lo_bias")),
    ("XMR2", "lo_drop", ("lo_src", "lo_bias", "lo_cut")),
    ("XCR2", "cut",     ("lo_cut", "en", "vss")),
]
SWITCHES = [
    ("XINN", "nswitch", ("en_b", "en", "vss")),
    ("XSWT", "nswitch", ("tail_bias", "en_b", "vss")),
    ("XSWS", "nswitch", ("sink_bias", "en_b", "vss")),
]
PSWITCHES = [
    ("XINP", "pswitch", ("en_b", "en", "vdd")),
    ("XSWR", "pswitch", ("rf_bias", "en", "vdd")),
    ("XSWL", "pswitch", ("lo_bias", "en", "vdd")),
    ("XSWF", "pswitch", ("feed", "en", "vdd")),
]

# Gate lines as (instance, far-head net); both near heads are on iref
LINES = [("XRT", "tail_bias"), ("XRS", "sink_bias")]

# Decoupling, left to right, by top-plate net; every bottom plate is on vss
CAPS = [("XCT", "tail_bias"), ("XCS", "sink_bias"), ("XCRF", "rf_bias"), ("XCLO", "lo_bias")]

# Bus tracks, from the device rows up
TRACKS = ["en_b", "en", "vdd", "feed", "rf_src", "rf_cut", "lo_src", "lo_cut",
          "rf_bias", "lo_bias", "tail_bias", "sink_bias", "iref"]
PORTS = ["vdd", "iref", "en", "tail_bias", "sink_bias", "rf_bias", "lo_bias"]
RAILS = {"vss", "vdd"}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
UNIT_PITCH = 2.6           # reference and mirror rows
DEVICE_GAP = 0.8           # between the reach of two devices
GROUP_GAP = 2.0            # between groups of one well
WELL_MARGIN = 1.2          # n-well edge to the nearest device or n-tap
WELL_GAP = 1.5             # n-well to a neighbouring NMOS group
SIDE_VIA = 0.6             # gate via beside an outer column
RAIL_GAP = 0.8             # device outline to its tap
TRACK_WIDTH = 0.5
TRACK_PITCH = 0.9
BUS_CLEARANCE = 1.2        # highest device to the first track
LINE_GAP = 1.5             # between the two gate lines and round them
LINE_SHIFT = 2.0           # XRS against XRT, so that their head stubs clear
CAP_GAP = 1.2
RISER_WIDTH = 1.0
RING_MARGIN = 1.6
RING = 0.45


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def bounds(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def gate_via(cell, nets):
    """x of a device's gate via, from its centre: on the pad if it is wide,
    else beside a diode's drain or beyond the rail column."""
    columns, pads = terminals(cell)
    (left, _, _), (right, _, _) = columns
    pad = pads[0]
    left_net, gate, right_net = nets
    if gate == right_net:
        return right + SIDE_VIA
    if gate == left_net:
        return left - SIDE_VIA
    if pad[2] - pad[0] > 0.9:
        return (pad[0] + pad[2]) / 2
    if right_net in RAILS:
        return right + SIDE_VIA
    if left_net in RAILS:
        return left - SIDE_VIA
    raise ValueError(f"no room for the gate via between the columns {nets}")


def reach(cell, nets):
    """Left and right extent of a device with its gate via, from its centre."""
    x0, _, x1, _ = bounds(cell)
    via = gate_via(cell, nets) if len(set(nets)) > 1 else 0.0
    return min(x0, via - 0.3), max(x1, via + 0.3)


def wire_device(draw, cell, x, y, nets, rail_y, stubs):
    """Rail columns down to the tap in metal 1, signal columns and the gate
    up to the bus by metal 2 stubs; a dummy's gate is tied to its columns."""
    columns, pads = terminals(cell)
    pad = pads[0]
    left_net, gate, right_net = nets
    for (cx, bottom, top), net in zip(columns, (left_net, right_net)):
        if net in RAILS:
            draw.box(M1, x + cx - 0.115, rail_y, x + cx + 0.115, y + bottom)
        if net == gate:
            # bridge to the gate pad: a diode, or a dummy's off gate
            draw.box(M1, x + cx - 0.115, y + top, x + cx + 0.115, y + pad[3])
            draw.box(M1, x + min(cx - 0.115, pad[0]), y + pad[1], x + max(cx + 0.115, pad[2]), y + pad[3])
        elif net not in RAILS:
            via_y = y + (bottom + top) / 2
            draw.via1(x + cx, via_y)
            stubs.append((x + cx, via_y, net))
    if gate in RAILS and len(set(nets)) == 1:
        return
    via_x = gate_via(cell, nets)
    pad_y = (pad[1] + pad[3]) / 2
    draw.box(M1, x + min(via_x, pad[0]), y + pad[1], x + max(via_x, pad[2]), y + pad[3])
    draw.via1(x + via_x, y + pad_y)
    stubs.append((x + via_x, y + pad_y, gate))


def place_row(draw, cells, row, x, base, rail_y, stubs, pitch=None):
    """Devices left to right from x, their outlines' bottoms at base; returns
    the placed (instance, x) and the right edge of the row."""
    placed = []
    for index, (name, key, nets) in enumerate(row):
        cell = cells[key]
        left, right = reach(cell, nets)
        if pitch is None:
            centre = x - left
            x = centre + right + DEVICE_GAP
        else:
            centre = x - reach(cells[row[0][1]], row[0][2])[0] + index * pitch
        y = base - bounds(cell)[1]
        draw.place(cell, centre, y)
        wire_device(draw, cell, centre, y, nets, rail_y, stubs)
        placed.append((name, centre))
    if pitch is not None:
        x = placed[-1][1] + reach(cells[row[-1][1]], row[-1][2])[1] + DEVICE_GAP
    return placed, x - DEVICE_GAP


def well_tap(draw, x0, x1, tap_y, stubs):
    """n-tap along the bottom of a PMOS group's well, tied up to vdd at its left end."""
    tap_strip(draw, x0, tap_y - RING / 2, x1, tap_y + RING / 2, implant=NSDM)
    riser = x0 + 0.16
    draw.via1(riser, tap_y)
    stubs.append((riser, tap_y, "vdd"))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(output=OUTPUT):
    cells = generate(DEVICES, CELL)
    top = gdstk.Cell(CELL)
    draw = Drawing(top)
    stubs = []

    ring_y = 0.0
    nmos_base = ring_y + RAIL_GAP
    rail_y = ring_y - 0.2

    # reference row, then the NMOS replicas and switches
    reference, x = place_row(draw, cells, REFERENCE, 0.0, nmos_base, rail_y, stubs, UNIT_PITCH)
    left_edge = reference[0][1] + reach(cells["unit"], REFERENCE[0][2])[0]
    _, x = place_row(draw, cells, REPLICAS, x + GROUP_GAP, nmos_base, rail_y, stubs)
    _, x = place_row(draw, cells, SWITCHES, x + GROUP_GAP, nmos_base, rail_y, stubs)

    # PMOS mirror and the PMOS switches, each group in an n-well of its own
    well_y0 = ring_y + WELL_GAP
    tap_y = well_y0 + WELL_MARGIN / 2 + RING / 2
    pmos_base = tap_y + RING / 2 + RAIL_GAP
    wells = []
    for row, pitch in ((MIRROR, UNIT_PITCH), (PSWITCHES, None)):
        x0 = x + WELL_GAP + WELL_MARGIN
        _, x1 = place_row(draw, cells, row, x0 + 0.6, pmos_base, tap_y, stubs, pitch)
        well_tap(draw, x0 - 0.4, x1 + 0.4, tap_y, stubs)
        wells.append((x0 - WELL_MARGIN, x1 + WELL_MARGIN))
        x = x1 + WELL_MARGIN

    device_top = max(pmos_base + bounds(cells[key])[3] - bounds(cells[key])[1] for key in DEVICES
                     if key not in ("line", "decouple"))
    device_top = max([device_top] + [y + 0.3 for _, y, _ in stubs])
    for x0, x1 in wells:
        draw.box(NWELL, x0, well_y0, x1, device_top + WELL_MARGIN / 2)
    device_top += WELL_MARGIN / 2

    # bus
    y_first = device_top + BUS_CLEARANCE
    tracks = {net: y_first + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    bus_top = tracks[TRACKS[-1]] + TRACK_WIDTH / 2
    spans = {}
    segments = []
    for sx, sy, net in stubs:
        draw.stub(sx, sy, tracks[net] + TRACK_WIDTH / 2)
        draw.via2(sx, tracks[net])
        spans.setdefault(net, []).append(sx)
        segments.append((sx, sy, tracks[net], net))

    # gate lines over the bus, heads down to it
    line = cells["line"]
    _, ly0, _, ly1 = bounds(line)
    head_pads = sorted((tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1])
                        for p in line.get_polygons(layer=M1[0], datatype=M1[1])),
                       key=lambda box: box[1])
    head_far, head_near = [(box[1] + box[3]) / 2 for box in head_pads]
    line_half = (bounds(line)[2] - bounds(line)[0]) / 2
    y_line = bus_top + LINE_GAP + line_half
    line_x = left_edge - ly0
    for index, (name, net) in enumerate(LINES):
        # a quarter turn puts the near head (cell top) on the left
        lx, ly = line_x + index * LINE_SHIFT, y_line + index * (2 * line_half + LINE_GAP)
        draw.place(line, lx, ly, rotation=math.pi / 2)
        for head, head_net in ((head_near, "iref"), (head_far, net)):
            hx = lx - head
            draw.via1(hx, ly)
            draw.stub(hx, tracks[head_net] - TRACK_WIDTH / 2, ly)
            draw.via2(hx, tracks[head_net])
            spans.setdefault(head_net, []).append(hx)
            segments.append((hx, ly, tracks[head_net], head_net))
    line_top = y_line + (len(LINES) - 1) * (2 * line_half + LINE_GAP) + line_half

    # decoupling row on top, each top plate down to its track by a metal 4 riser
    cap = cells["decouple"]
    cx0, cy0, cx1, cy1 = bounds(cap)
    plate = max((tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1])
                 for p in cap.get_polygons(layer=M4[0], datatype=M4[1])),
                key=lambda box: box[2] - box[0])
    y_cap = line_top + LINE_GAP - cy0
    for index, (name, net) in enumerate(CAPS):
        x_cap = left_edge - cx0 + index * (cx1 - cx0 + CAP_GAP)
        draw.place(cap, x_cap, y_cap)
        centre = x_cap + (plate[0] + plate[2]) / 2
        draw.box(M4, centre - RISER_WIDTH / 2, tracks[net] - 0.3,
                 centre + RISER_WIDTH / 2, y_cap + plate[1] + 0.5)
        for offset in (-0.25, 0.25):
            draw.via3(centre + offset, tracks[net])
        spans.setdefault(net, []).append(centre)
        if index:
            draw.box(M3, x_cap + cx0 - CAP_GAP, y_cap + cy0, x_cap + cx0, y_cap + cy1)
    caps_right = left_edge + len(CAPS) * (cx1 - cx0 + CAP_GAP) - CAP_GAP

    check_stubs(segments)

    # guard ring, bottom plates tied to its top side
    ring_x0 = left_edge - RING_MARGIN
    ring_x1 = max(caps_right, x, max(x for xs in spans.values() for x in xs) + 0.6) + RING_MARGIN
    ring_top = y_cap + cy1 + RING_MARGIN
    guard_ring(draw, ring_x0, ring_y, ring_x1, ring_top, RING)
    tie_y = ring_top + RING / 2
    draw.box(M3, left_edge, y_cap + cy1 - 0.5, caps_right, tie_y + 0.2)
    for index in range(int((caps_right - left_edge) // 4.0) + 1):
        tie_x = left_edge + 0.5 + index * 4.0
        draw.via2(tie_x, tie_y)
        draw.via1(tie_x, tie_y)

    # tracks, the ports out through the ring's right side
    edge = ring_x1 + RING
    for net, y in tracks.items():
        low, high = min(spans[net]) - 0.4, max(spans[net]) + 0.4
        if net in PORTS:
            high = edge
            draw.label(M3, net, edge - 0.2, y)
        draw.track(y, low, high, TRACK_WIDTH)
    draw.label(M1, "vss", (ring_x0 + ring_x1) / 2, ring_y - RING / 2)

    write(top, output)
    return top


def check_stubs(segments):
    """Refuse two metal 2 stubs of different nets that would touch."""
    for index, (x, y0, y1, net) in enumerate(segments):
        for other_x, other_y0, other_y1, other in segments[index + 1:]:
            if net == other or abs(x - other_x) >= 0.55:
                continue
            if min(max(y0, y1), max(other_y0, other_y1)) > max(min(y0, y1), min(other_y0, other_y1)) - 0.5:
                raise ValueError(f"stubs of {net} and {other} touch near x = {x:.3f}")


if __name__ == "__main__":
    build()
