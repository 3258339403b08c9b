#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mixer_core.py: placement and wiring of the Gilbert cores
# ------------------------------------------------------------------------------
import argparse
from pathlib import Path

import gdstk

from drawing import (M1, M3, NSDM, OUTPUT, Drawing, generate, grid, guard_ring, tap_strip,
                     terminals, write)

# Degeneration resistor, may still move after the degeneration sweep
RS_LENGTH = 3.9
RS_WIDTH = 2.85

# Tail array, left to right: A is XMT1 (src_p), B is XMT2 (src_n), D a dummy.
# Two mirrored islands, each with one unshared drain of A and one of B, so
# both tails have the same end columns and every island end faces a dummy.
TAIL_ISLAND = "ABBAABBAABBAABBAAB"
TAIL_PATTERN = "D" + TAIL_ISLAND + "D" + TAIL_ISLAND[::-1] + "D"
TAIL_W = 6.0
TAIL_L = 1.0

# High-gain switch (XSW), one device centred above RS. With an odd finger
# count its columns alternate src_p and src_n and each net has one end column,
# so the mirror image about x = 0 swaps the two nets.
SWITCH_FINGER = (4.0, 0.15)
SWITCH_FINGERS = 5

# RF pair halves (A is XM1, B is XM2) and quad halves (digits are XQ1 to XQ4)
RF_PATTERN = "ABBA"
QUAD_PATTERN = "12344321"

# I/Q quad halves, mirrored about the centre. Neighbouring halves face each
# other gate bar to gate bar or IF column to IF column. In this order each I
# net faces its own-sign Q net as often as the opposite one, and the p and n
# net of every pair face other nets equally often, vss bars included.
IQ_QUAD_HALF = ["I1", "Q1", "I2", "Q2", "I4", "Q3", "Q4", "I3"]
IQ_QUAD_PATTERN = IQ_QUAD_HALF + IQ_QUAD_HALF[::-1]

# Quad device nets: (drain side, IF side, gate)
QUAD_NETS = {
    "mixer_core": {"1": ("drain_p", "if_p", "lo_p"), "2": ("drain_p", "if_n", "lo_n"),
                   "3": ("drain_n", "if_n", "lo_p"), "4": ("drain_n", "if_p", "lo_n")},
    "mixer_iq_core": {
        f"{phase}{digit}": (drain, f"if_{phase.lower()}_{out}", f"lo_{phase.lower()}_{gate}")
        for phase in "IQ"
        for digit, (drain, out, gate) in zip("1234", (("drain_p", "p", "p"), ("drain_p", "n", "n"),
                                                       ("drain_n", "n", "p"), ("drain_n", "p", "n")))
    },
}
QUAD_ORDER = {"mixer_core": list(QUAD_PATTERN), "mixer_iq_core": IQ_QUAD_PATTERN}

# Quad finger width and length (um) and the pitch of its halves. The I/Q
# quad's fingers are longer and twice as wide, because its I and Q devices
# share each side's current and their mismatch sets the held offset.
QUAD_FINGER = {"mixer_core": (0.75, 0.15), "mixer_iq_core": (1.5, 0.5)}
QUAD_PITCH = {"mixer_core": 4.2, "mixer_iq_core": 6.0}

# Track groups away from the quad row, nearest first; vss is a shield track.
# Every p/n pair lies between two shields, and its stubs run across both of
# its tracks, so the two nets see the same neighbours at the same distance.
LO_GROUPS = {"mixer_core": ["vss", "lo_p", "lo_n", "vss"],
             "mixer_iq_core": ["vss", "lo_i_p", "lo_i_n", "vss", "lo_q_p", "lo_q_n", "vss"]}
IF_GROUPS = {"mixer_core": ["vss", "if_p", "if_n", "vss"],
             "mixer_iq_core": ["vss", "if_i_p", "if_i_n", "vss", "if_q_p", "if_q_n", "vss"]}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
TRACK_WIDTH = 0.5
TRACK_PITCH = 0.9
ROW_CLEARANCE = 1.5        # row centre to its nearest track
BAR_OFFSET = 0.53          # gate bar centre beyond the outer column
RF_PITCH = 6.0             # wide enough for two gate bars face to face
DUMMY_GAP = 0.3            # diffusion gap between a dummy and the strip

Y_TAIL = 0.0
Y_TAIL_TRACKS = 4.2
Y_RS = 10.4
RS_CLEARANCE = 2.6         # RS centre to the first switch track
RING_MARGIN = 1.6


# ------------------------------------------------------------------------------
# Device list
# ------------------------------------------------------------------------------
def tail_islands(pattern):
    """Split the tail pattern into diffusion islands with a net per column."""
    islands = []
    start = 0
    while start < len(pattern):
        end = start
        dummy = pattern[start] == "D"
        while end < len(pattern) and (pattern[end] == "D") == dummy:
            end += 1
        fingers = pattern[start:end]
        if dummy:
            nets = ["vss"] * (len(fingers) + 1)
        else:
            nets = active_nets(fingers)
        islands.append((fingers, nets))
        start = end
    return islands


def active_nets(fingers):
    """Column nets of one active run, sources on vss and drains shared."""
    drain = {"A": "src_p", "B": "src_n"}
    for parity in (1, 0):
        nets = []
        for column in range(len(fingers) + 1):
            if column % 2 == parity:
                nets.append("vss")
                continue
            sides = {fingers[index] for index in (column - 1, column)
                     if 0 <= index < len(fingers)}
            if len(sides) != 1:
                break
            nets.append(drain[sides.pop()])
        else:
            return nets
    raise ValueError(f"tail run {fingers} cannot share its drains")


def device_list(islands, cell):
    width, length = QUAD_FINGER[cell]
    devices = {
        "rf_half": ("sky130_fd_pr__nfet_01v8", "w 0.75 l 0.15 nf 8 guard 0"),
        "quad_half": ("sky130_fd_pr__nfet_01v8", f"w {width} l {length} nf 5 guard 0"),
        "degeneration": ("sky130_fd_pr__res_high_po_2p85",
                         f"w {RS_WIDTH} l {RS_LENGTH} guard 0"),
        "switch": ("sky130_fd_pr__nfet_01v8",
                   f"w {SWITCH_FINGER[0]} l {SWITCH_FINGER[1]} nf {SWITCH_FINGERS} guard 0"),
    }
    for fingers, _ in islands:
        devices[f"tail_{len(fingers)}"] = (
            "sky130_fd_pr__nfet_01v8",
            f"w {TAIL_W} l {TAIL_L} nf {len(fingers)} guard 0 topc 1 botc 0")
    return devices


def mirrored(x, flip):
    return -x if flip else x


# ------------------------------------------------------------------------------
# Track groups
# ------------------------------------------------------------------------------
def partner(net):
    return {"_p": net[:-2] + "_n", "_n": net[:-2] + "_p"}.get(net[-2:])


def stack(origin, direction, names):
    """Signal tracks and shields of groups stacked away from a row."""
    tracks, shields = {}, []
    for index, name in enumerate(names):
        y = origin + direction * (ROW_CLEARANCE + index * TRACK_PITCH)
        if name == "vss":
            shields.append(y)
        else:
            tracks[name] = y
    return tracks, shields


def far_end(tracks, nets, origin):
    """Where a stub from origin stops: across every track of the given nets."""
    end = max((tracks[net] for net in nets), key=lambda y: abs(y - origin))
    return end + (TRACK_WIDTH / 2 if end > origin else -TRACK_WIDTH / 2)


def stub_to(draw, x, origin, tracks, net, nets=None, pad=True):
    """Stub from origin across the tracks of nets (default: the net's pair).

    Without pad the via's metal 2 is the stub alone, which encloses it, so
    that stubs at the finger pitch keep their spacing.
    """
    if nets is None:
        nets = [net] + ([partner(net)] if partner(net) in tracks else [])
    end = far_end(tracks, nets, origin)
    draw.stub(x, min(origin, end), max(origin, end))
    draw.via2(x, tracks[net], pad)


# ------------------------------------------------------------------------------
# Finger rows of the RF pair and the quad
# ------------------------------------------------------------------------------
def finger_row(draw, device, y, pitch, order, nets, tracks, screens):
    """Place halves in a row, the odd slots mirrored.

    Neighbouring halves then face gate bar to gate bar or outer column to
    outer column, and the row is its own mirror image about x = 0. The bars at
    both ends and the two at the centre face a vss bar at the same distance as
    the bars of two halves face each other. nets maps a half's key to (even
    column net, odd column net, gate net); tracks maps a net to the y of its
    track. Gates and even columns run down, odd columns up. Above every bar a
    vss stub runs up across the shields at screens, so that each odd column
    has the same neighbours whichever device faces it.
    """
    columns, pads = terminals(device)
    bar = columns[0][0] - BAR_OFFSET
    face = pitch + 2 * bar
    count = len(order)
    # every stub of a role runs across the tracks of all its nets, so that
    # the stubs of two devices side by side are equally long
    roles = [sorted({nets[key][role] for key in order}) for role in range(3)]
    reach = {}
    for slot, key in enumerate(order):
        x = (slot - (count - 1) / 2) * pitch + (face / 2 if slot >= count / 2 else -face / 2)
        flip = slot % 2 == 1
        # a reflection about x and a half turn mirror the cell about y
        draw.place(device, x, y, mirror=flip, rotation=3.141592653589793 if flip else 0.0)
        even, odd, gate = nets[key]

        for index, (cx, _, _) in enumerate(columns):
            net = even if index % 2 == 0 else odd
            column_x = x + mirrored(cx, flip)
            draw.via1(column_x, y)
            stub_to(draw, column_x, y, tracks, net, roles[index % 2])
            reach.setdefault(net, []).append(column_x)

        # gate pads joined by top and bottom straps and a bar beside column 0
        half_height = max(abs(pad[1]) for pad in pads)
        tops = [pad for pad in pads if pad[1] > 0]
        bottoms = [pad for pad in pads if pad[1] < 0]
        for group in (tops, bottoms):
            far = max(pad[2] for pad in group)
            y0, y1 = group[0][1], group[0][3]
            draw.box(M1, x + mirrored(bar - 0.16, flip), y + y0, x + mirrored(far, flip), y + y1)
        bar_x = x + mirrored(bar, flip)
        gate_bar(draw, bar_x, y, half_height, tracks, roles[2])
        draw.via2(bar_x, tracks[gate])
        reach.setdefault(gate, []).append(bar_x)
        draw.stub(bar_x, y, max(screens, key=lambda screen: abs(screen - y)))
        for screen in screens:
            draw.via2(bar_x, screen)

        # vss bars at the row ends and the centre, stubs as long as the gates',
        # and the gate tracks drawn over them
        if slot in (0, count - 1, count // 2 - 1):
            dummy_x = bar_x + (face if flip else -face)
            gate_bar(draw, dummy_x, y, half_height, tracks, roles[2])
            draw.via2(dummy_x, y - ROW_CLEARANCE)
            reach[gate].append(dummy_x)
    return reach


def gate_bar(draw, x, y, half_height, tracks, gates):
    """Vertical metal 1 bar with its stub down across the gate tracks."""
    draw.box(M1, x - 0.16, y - half_height, x + 0.16, y + half_height)
    draw.via1(x, y - 0.6)
    end = far_end(tracks, gates, y - 0.6)
    draw.stub(x, end, y - 0.6)


# ------------------------------------------------------------------------------
# High-gain switch
# ------------------------------------------------------------------------------
def switch_row(draw, device, y, tracks, y_hg):
    """Switch columns down across the source tracks, and its gate up to hg.

    The gate pads are joined by straps at both ends and by a bar beyond each
    outer column, and each bar has its own stub to the hg track, so the gate
    wiring is its own mirror image like the columns.
    """
    columns, pads = terminals(device)
    if len(columns) != SWITCH_FINGERS + 1:
        raise ValueError(f"switch drawn with {len(columns) - 1} fingers, not {SWITCH_FINGERS}")
    draw.place(device, 0.0, y)

    reach = {}
    for index, (column_x, _, _) in enumerate(columns):
        net = ("src_p", "src_n")[index % 2]
        draw.via1(column_x, y)
        stub_to(draw, column_x, y, tracks, net, pad=False)
        reach.setdefault(net, []).append(column_x)

    bar = columns[-1][0] + BAR_OFFSET
    reach_y = max(abs(pad[1]) for pad in pads)
    for group in ([pad for pad in pads if pad[1] > 0], [pad for pad in pads if pad[1] < 0]):
        draw.box(M1, -bar - 0.16, y + group[0][1], bar + 0.16, y + group[0][3])
    for x in (-bar, bar):
        draw.box(M1, x - 0.16, y - reach_y, x + 0.16, y + reach_y)
        draw.via1(x, y + 1.0)
        draw.stub(x, y + 1.0, y_hg + TRACK_WIDTH / 2)
        draw.via2(x, y_hg)
    reach["hg"] = [-bar, bar]
    return reach, bar


def half_height(device):
    (_, y0), (_, y1) = device.bounding_box()
    return max(-y0, y1)


# ------------------------------------------------------------------------------
# Tail array
# ------------------------------------------------------------------------------
def tail_row(draw, cells, islands, y, tracks, ring_inner):
    """Tail runs and dummies in one row, vss columns run down to the ring in metal 1."""
    placed = []
    cursor = 0.0
    for fingers, nets in islands:
        device = cells[f"tail_{len(fingers)}"]
        columns, pads = terminals(device)
        diff_half = max(abs(c[0]) for c in columns) + 0.145
        if placed:
            cursor += DUMMY_GAP + diff_half
        placed.append((device, cursor, fingers, nets, columns, pads))
        cursor += diff_half
    centre = (placed[0][1] + placed[-1][1]) / 2

    reach = {}
    gate_x = []
    for device, x, fingers, nets, columns, pads in placed:
        x -= centre
        draw.place(device, x, y)
        bottom = min(c[1] for c in columns)
        top = max(c[2] for c in columns)
        pad_y0 = min(p[1] for p in pads)
        pad_y1 = max(p[3] for p in pads)

        for (cx, _, _), net in zip(columns, nets):
            column_x = x + cx
            if net == "vss":
                draw.box(M1, column_x - 0.115, y + bottom, column_x + 0.115, ring_inner - 0.2)
                continue
            via_y = y + top - 0.45
            draw.via1(column_x, via_y)
            stub_to(draw, column_x, via_y, tracks, net)
            reach.setdefault(net, []).append(column_x)

        if set(fingers) == {"D"}:
            # dummy gates tied to their own source and drain
            left, right = x + columns[0][0], x + columns[-1][0]
            for column_x in (left, right):
                draw.box(M1, column_x - 0.115, y + top - 0.5, column_x + 0.115, y + pad_y1)
            draw.box(M1, left - 0.115, y + pad_y0, right + 0.115, y + pad_y1)
            continue

        # gate strap, tapped at every finger to the tail_bias track
        pad_x = sorted(((p[0] + p[2]) / 2) for p in pads)
        draw.box(M1, x + min(p[0] for p in pads), y + pad_y0,
                 x + max(p[2] for p in pads), y + pad_y1)
        for px in pad_x:
            via_y = y + pad_y0 + 0.16
            draw.via1(x + px, via_y)
            draw.stub(x + px, via_y, tracks["tail_bias"])
            draw.via2(x + px, tracks["tail_bias"])
            gate_x.append(x + px)
    reach["tail_bias"] = gate_x

    # one implant over the row, so the dummy gaps hold no narrow slots
    def implant(device):
        (x0, y0), (x1, y1) = gdstk.Cell("box").add(
            *device.get_polygons(layer=NSDM[0], datatype=NSDM[1])).bounding_box()
        return x0, y0, x1, y1

    first, last = placed[0], placed[-1]
    left, bottom, _, top = implant(first[0])
    right = implant(last[0])[2]
    draw.box(NSDM, first[1] - centre + left, y + bottom, last[1] - centre + right, y + top)
    return reach, last[1] - centre + right


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
def build(cell, output):
    islands = tail_islands(TAIL_PATTERN)
    cells = generate(device_list(islands, cell), cell)

    top = gdstk.Cell(cell)
    draw = Drawing(top)
    shields = []

    # track heights: tails, switch, RF below and above, quad below and above
    tail_tracks, found = stack(Y_TAIL_TRACKS - ROW_CLEARANCE, 1,
                               ["tail_bias", "vss", "src_n", "src_p", "vss"])
    shields += found
    switch_tracks, found = stack(Y_RS + RS_CLEARANCE - ROW_CLEARANCE, 1,
                                 ["vss", "src_n", "src_p", "vss"])
    shields += found
    switch_shield = found[-1]
    y_switch = switch_shield + TRACK_PITCH + half_height(cells["switch"])
    y_hg = y_switch + half_height(cells["switch"]) + TRACK_PITCH
    y_rf = y_hg + TRACK_PITCH + ROW_CLEARANCE + 6 * TRACK_PITCH
    rf_below, found = stack(y_rf, -1, ["vss", "src_p", "src_n", "vss", "rf_p", "rf_n", "vss"])
    shields += found
    above = ["vss", "drain_p", "drain_n", "vss"]
    rf_above, rf_screens = stack(y_rf, 1, above)
    shields += rf_screens
    below = LO_GROUPS[cell] + ["drain_n", "drain_p"]
    y_quad = y_rf + 2 * ROW_CLEARANCE + (len(above) - 1 + len(below)) * TRACK_PITCH
    quad_below, found = stack(y_quad, -1, below)
    shields += found
    quad_above, quad_screens = stack(y_quad, 1, IF_GROUPS[cell])
    shields += quad_screens
    rf_tracks = {**rf_below, **rf_above}
    quad_tracks = {**quad_below, **quad_above}

    ring_bottom = Y_TAIL - 4.9

    # tail array
    tail_reach, half_width = tail_row(draw, cells, islands, Y_TAIL, tail_tracks,
                                      ring_bottom + 0.225)

    # RF pair, ABBA
    rf_nets = {"A": ("src_p", "drain_p", "rf_p"), "B": ("src_n", "drain_n", "rf_n")}
    rf_reach = finger_row(draw, cells["rf_half"], y_rf, RF_PITCH, RF_PATTERN, rf_nets, rf_tracks,
                          rf_screens)

    # quad, each device split in mirrored halves
    quad_reach = finger_row(draw, cells["quad_half"], y_quad, QUAD_PITCH[cell], QUAD_ORDER[cell],
                            QUAD_NETS[cell], quad_tracks, quad_screens)

    # high-gain switch above RS
    switch_reach, switch_bar = switch_row(draw, cells["switch"], y_switch, switch_tracks, y_hg)

    # degeneration resistor across the middle, src_p on the left, each end
    # down to the tail tracks and up to the switch tracks at the same x
    rs = cells["degeneration"]
    draw.place(rs, 0.0, Y_RS, rotation=3.141592653589793 / 2)
    rs_x = free_x(tail_reach, 3.2)
    for net, sign in (("src_p", -1), ("src_n", 1)):
        x = sign * rs_x
        for via_y, tracks, reach in ((Y_RS - 1.0, tail_tracks, tail_reach),
                                     (Y_RS + 1.0, switch_tracks, switch_reach)):
            draw.via1(x, via_y)
            stub_to(draw, x, via_y, tracks, net)
            reach[net].append(x)

    # p-taps beside the switch for latch-up, tied to the shields below and above it
    for sign in (-1, 1):
        x = sign * (switch_bar + 1.2)
        tap_strip(draw, x - 0.225, switch_shield, x + 0.225, y_hg + TRACK_PITCH)
        for y in (switch_shield, y_hg + TRACK_PITCH):
            draw.via1(x, y)
            draw.via2(x, y)

    # p-taps beside the RF row, which lies too far from the ring for latch-up,
    # tied to the shields above and below it
    tap_x = max(abs(x) for xs in rf_reach.values() for x in xs) + 2.5
    tap_y0 = max(rf_below["src_p"], rf_below["src_n"]) + TRACK_PITCH
    tap_y1 = min(rf_above["drain_p"], rf_above["drain_n"]) - TRACK_PITCH
    for sign in (-1, 1):
        tap_strip(draw, sign * tap_x - 0.225, tap_y0, sign * tap_x + 0.225, tap_y1)
        for y in (tap_y0, tap_y1):
            draw.via1(sign * tap_x, y)
            draw.via2(sign * tap_x, y)

    # jumpers between track groups, p on the left, each across both pairs
    src_jumper = free_x(tail_reach, tap_x + 1.2)
    drain_jumper = max(abs(x) for xs in quad_reach.values() for x in xs) + 1.2
    for pair, x, (lower, lower_reach), (upper, upper_reach) in (
            (("src_p", "src_n"), src_jumper, (tail_tracks, tail_reach), (rf_below, rf_reach)),
            (("drain_p", "drain_n"), drain_jumper, (rf_above, rf_reach), (quad_below, quad_reach))):
        low = min(lower[net] for net in pair)
        high = max(upper[net] for net in pair)
        for net, sign in zip(pair, (-1, 1)):
            draw.stub(sign * x, low, high)
            for tracks, reach in ((lower, lower_reach), (upper, upper_reach)):
                draw.via2(sign * x, tracks[net])
                reach.setdefault(net, []).append(sign * x)

    # tracks of one kind (LO, IF, ...) in a group all drawn to the same
    # symmetric length, so that every stub of that kind crosses all of them
    reaches = {}
    for reach in (tail_reach, switch_reach, rf_reach, quad_reach):
        for net, xs in reach.items():
            reaches.setdefault(net, []).extend(xs)
    ring_x = max([half_width] + [abs(x) for xs in reaches.values() for x in xs]) + RING_MARGIN
    labelled = set()
    for tracks, reach in ((tail_tracks, tail_reach), (switch_tracks, switch_reach),
                          ({"hg": y_hg}, switch_reach), (rf_below, rf_reach), (rf_above, rf_reach),
                          (quad_below, quad_reach), (quad_above, quad_reach)):
        for net, y in tracks.items():
            kind = [other for other in tracks if other.split("_")[0] == net.split("_")[0]]
            span = max(abs(x) for other in kind for x in reach[other]) + 0.4
            draw.track(y, -span, span, TRACK_WIDTH)
            if net not in labelled:
                draw.label(M3, net, -span + 0.3, y)
                labelled.add(net)

    # shields across the ring, tied to it at both ends
    ring_top = max(quad_above.values()) + TRACK_PITCH + RING_MARGIN
    for y in shields:
        draw.track(y, -ring_x - 0.225, ring_x + 0.225, TRACK_WIDTH)
        for x in (-ring_x - 0.225, ring_x + 0.225):
            draw.via1(x, y)
            draw.via2(x, y)

    # guard ring on vss
    guard_ring(draw, -ring_x, ring_bottom + 0.225, ring_x, ring_top)
    draw.label(M1, "vss", 0.0, ring_bottom)

    write(top, output)


def free_x(reach, near):
    """Nearest x to near whose metal 2 clears every tail drain stub and via pad.

    The tail_bias stubs end below the source tracks, so they are not in the way.
    """
    taken = sorted(abs(x) for net, xs in reach.items() if net != "tail_bias" for x in xs)
    for step in range(200):
        for x in (near + step * 0.005, near - step * 0.005):
            if all(abs(x - other) >= 0.16 + 0.185 + 0.29 for other in taken):
                return grid(x)
    raise ValueError(f"no free column near {near}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", nargs="?", default="mixer_core", choices=sorted(QUAD_ORDER))
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder of the written GDS")
    args = parser.parse_args()
    build(args.cell, args.out.resolve())


if __name__ == "__main__":
    main()
