#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# if_follower.py: deep n-well follower and its sink
# ------------------------------------------------------------------------------
import gdstk

from drawing import (DNWELL, M1, M2, M3, NSDM, NWELL, OUTPUT, Drawing, generate, guard_ring, terminals, write)

CELL = "if_follower"

# Follower XMF, finger width, length and count. Its columns run out, vdd,
# out ... out, so both end columns are on the source.
FOLLOWER = (5.0, 0.5, 8)

# Sink XMS, columns vss, out, vss ... out, with a dummy island at each end
SINK = (6.0, 1.0, 9)
DUMMY_GAP = 0.3            # diffusion gap between a dummy and the sink

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
RING = 0.45                # width of every tap ring
PWELL_MARGIN = 0.8         # follower's outline to the p-well ring
WELL_GAP = 0.6             # p-well ring to the n-well's inner edge
NWELL_INSIDE = 1.1         # n-well's inner edge to the deep n-well edge, 1.03 at least
NWELL_OUTSIDE = 0.45       # deep n-well edge to the n-well's outer edge, 0.4 at least
SINK_CLEARANCE = 2.0       # sink's outline to the n-well
OUTER_MARGIN = 0.8         # anything inside to the vss ring
TRACK_WIDTH = 0.5


def device_list():
    width, length, fingers = FOLLOWER
    sink_width, sink_length, sink_fingers = SINK
    gate = "guard 0 topc 1 botc 0"
    return {
        "follower": ("sky130_fd_pr__nfet_01v8", f"w {width} l {length} nf {fingers} {gate}"),
        "sink": ("sky130_fd_pr__nfet_01v8", f"w {sink_width} l {sink_length} nf {sink_fingers} {gate}"),
        "dummy": ("sky130_fd_pr__nfet_01v8", f"w {sink_width} l {sink_length} nf 1 {gate}"),
    }


def column_nets(fingers, even, odd):
    return [even if index % 2 == 0 else odd for index in range(fingers + 1)]


def gate_strap(draw, x, y, pads, left):
    """Gate pads joined in metal 1, with a riser at left for a via clear of the columns."""
    y0, y1 = pads[0][1], pads[0][3]
    draw.box(M1, x + min(left - 0.16, pads[0][0]), y + y0, x + pads[-1][2], y + y1)
    draw.box(M1, x + left - 0.16, y + y0, x + left + 0.16, y + y1 + 0.6)
    via_y = y + y1 + 0.44
    draw.via1(x + left, via_y)
    return x + left, via_y


def outline(cell, layer):
    (x0, y0), (x1, y1) = gdstk.Cell("box").add(
        *cell.get_polygons(layer=layer[0], datatype=layer[1])).bounding_box()
    return x0, y0, x1, y1


def well_ring(draw, x0, y0, x1, y1):
    """n-well band with its n-tap ring on vdd; x0 .. y1 is the band's inner edge."""
    band = NWELL_INSIDE + NWELL_OUTSIDE
    for side in ((x0 - band, y0 - band, x1 + band, y0), (x0 - band, y1, x1 + band, y1 + band),
                 (x0 - band, y0, x0, y1), (x1, y0, x1 + band, y1)):
        draw.box(NWELL, *side)
    inset = (band - RING) / 2
    guard_ring(draw, x0 - inset, y0 - inset, x1 + inset, y1 + inset, implant=NSDM)
    edge = NWELL_INSIDE
    draw.box(DNWELL, x0 - edge, y0 - edge, x1 + edge, y1 + edge)
    return inset + RING / 2


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build(output=OUTPUT):
    cells = generate(device_list(), CELL)
    top = gdstk.Cell(CELL)
    draw = Drawing(top)

    sink, dummy, follower = cells["sink"], cells["dummy"], cells["follower"]
    sink_columns, sink_pads = terminals(sink)
    dummy_columns, dummy_pads = terminals(dummy)
    columns, pads = terminals(follower)
    (_, sink_bottom), (_, sink_top) = sink.bounding_box()
    (follower_x0, follower_bottom), (follower_x1, follower_top) = follower.bounding_box()

    # heights, from the sink row up
    y_sink = 0.0
    y_bias = sink_pads[0][3] + 0.44
    y_out = y_bias + 0.9
    well_bottom = y_out + TRACK_WIDTH / 2 + SINK_CLEARANCE
    band = NWELL_INSIDE + NWELL_OUTSIDE
    pwell_inner = PWELL_MARGIN
    pwell_outer = pwell_inner + RING
    well_inner = pwell_outer + WELL_GAP
    y_follower = well_bottom + band + well_inner - follower_bottom

    # sink row: dummy, sink, dummy under one implant
    sink_half = max(abs(column[0]) for column in sink_columns) + 0.145
    dummy_half = max(abs(column[0]) for column in dummy_columns) + 0.145
    dummy_x = sink_half + DUMMY_GAP + dummy_half
    draw.place(sink, 0.0, y_sink)
    for x in (-dummy_x, dummy_x):
        draw.place(dummy, x, y_sink)
    left, bottom, _, top_edge = outline(dummy, NSDM)
    draw.box(NSDM, -dummy_x + left, y_sink + bottom, dummy_x - left, y_sink + top_edge)

    # follower in the deep n-well
    draw.place(follower, 0.0, y_follower)
    half_width = max(-follower_x0, follower_x1)
    px0, py0 = -half_width - pwell_inner, y_follower + follower_bottom - pwell_inner
    px1, py1 = half_width + pwell_inner, y_follower + follower_top + pwell_inner
    guard_ring(draw, px0, py0, px1, py1)
    wx0, wy0, wx1, wy1 = px0 - RING - WELL_GAP, py0 - RING - WELL_GAP, px1 + RING + WELL_GAP, py1 + RING + WELL_GAP
    tap_offset = well_ring(draw, wx0, wy0, wx1, wy1)
    y_vdd = wy1 + tap_offset

    # vss ring round both
    ring_x = max(wx1 + band, dummy_x + dummy_half) + OUTER_MARGIN
    ring_bottom = y_sink + sink_bottom - OUTER_MARGIN
    ring_top = wy1 + band + OUTER_MARGIN
    guard_ring(draw, -ring_x, ring_bottom, ring_x, ring_top)
    edge = ring_x + RING

    # sink: sources down to the ring, drains up to the out track
    column_bottom = min(column[1] for column in sink_columns)
    column_top = max(column[2] for column in sink_columns)
    drains = []
    for (x, _, _), net in zip(sink_columns, column_nets(SINK[2], "vss", "out")):
        if net == "vss":
            draw.box(M1, x - 0.115, ring_bottom, x + 0.115, y_sink + column_bottom)
            continue
        via_y = y_sink + column_top - 0.45
        draw.via1(x, via_y)
        draw.stub(x, via_y, y_out + TRACK_WIDTH / 2)
        draw.via2(x, y_out)
        drains.append(x)
    bias_x, bias_y = gate_strap(draw, 0.0, y_sink, sink_pads, (sink_pads[0][0] + sink_pads[0][2]) / 2)
    draw.box(M2, -edge, bias_y - 0.16, bias_x, bias_y + 0.16)
    draw.label(M2, "sink_bias", -edge + 0.2, bias_y)

    # dummies: gate, drain and source on vss
    pad_y0, pad_y1 = dummy_pads[0][1], dummy_pads[0][3]
    for x in (-dummy_x, dummy_x):
        for column_x, _, _ in dummy_columns:
            draw.box(M1, x + column_x - 0.115, ring_bottom, x + column_x + 0.115, y_sink + pad_y1)
        draw.box(M1, x + dummy_columns[0][0] - 0.115, y_sink + pad_y0,
                 x + dummy_columns[-1][0] + 0.115, y_sink + pad_y1)

    # follower: sources down to the p-well ring, drains up to the n-well ring
    follower_column_bottom = min(column[1] for column in columns)
    for (x, _, _), net in zip(columns, column_nets(FOLLOWER[2], "out", "vdd")):
        if net == "out":
            draw.box(M1, x - 0.115, py0, x + 0.115, y_follower + follower_column_bottom)
            continue
        draw.via1(x, y_follower)
        draw.stub(x, y_follower, y_vdd)
        draw.via1(x, y_vdd)
    draw.box(M2, columns[1][0] - 0.16, y_vdd - 0.16, columns[-2][0] + 0.16, y_vdd + 0.16)
    draw.stub(0.0, y_vdd, ring_top + RING)
    draw.label(M2, "vdd", 0.0, ring_top + RING - 0.2)

    in_x, in_y = gate_strap(draw, 0.0, y_follower, pads, columns[0][0] - 0.04)
    draw.box(M2, -edge, in_y - 0.16, in_x, in_y + 0.16)
    draw.label(M2, "in", -edge + 0.2, in_y)

    # out: p-well ring down to the track over the drains, and on to the right edge
    y_tap = py0 - RING / 2
    draw.via1(0.0, y_tap)
    draw.via2(0.0, y_tap)
    draw.box(M3, -0.25, y_out, 0.25, y_tap)
    draw.track(y_out, min(drains) - 0.4, edge, TRACK_WIDTH)
    draw.label(M3, "out", edge - 0.2, y_out)

    draw.label(M1, "vss", 0.0, ring_bottom - RING / 2)
    write(top, output)
    return top


if __name__ == "__main__":
    build()
