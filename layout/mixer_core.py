#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mixer_core.py: placement and wiring of the Gilbert core
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
OUTPUT = ROOT / "build" / "gds" / "mixer_core.gds"

# Degeneration resistor, may still move after the degeneration sweep
RS_LENGTH = 3.9
RS_WIDTH = 2.85

# Tail array, left to right: A is XMT1 (src_p), B is XMT2 (src_n), D a dummy
TAIL_PATTERN = "DABBAABBAABBAABBAABBAABBAABBAABBAABBAD"
TAIL_W = 6.0
TAIL_L = 1.0

# RF pair halves (A is XM1, B is XM2) and quad halves (digits are XQ1 to XQ4)
RF_PATTERN = "ABBA"
QUAD_PATTERN = "12344321"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
TRACK_WIDTH = 0.5
TRACK_PITCH = 0.9
BAR_OFFSET = 0.53          # gate bar centre beyond the outer column
RF_PITCH = 5.4
QUAD_PITCH = 3.8
DUMMY_GAP = 0.3            # diffusion gap between a dummy and the strip

Y_TAIL = 0.0
Y_RS = 8.6
Y_RF = 15.5
Y_QUAD = 21.5
RING_MARGIN = 1.6


def grid(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Devices from Magic's generators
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


def device_list(islands):
    devices = {
        "rf_half": ("sky130_fd_pr__nfet_01v8", "w 0.75 l 0.15 nf 8 guard 0"),
        "quad_half": ("sky130_fd_pr__nfet_01v8", "w 0.75 l 0.15 nf 5 guard 0"),
        "degeneration": ("sky130_fd_pr__res_high_po_2p85",
                         f"w {RS_WIDTH} l {RS_LENGTH} guard 0"),
    }
    for fingers, _ in islands:
        devices[f"tail_{len(fingers)}"] = (
            "sky130_fd_pr__nfet_01v8",
            f"w {TAIL_W} l {TAIL_L} nf {len(fingers)} guard 0 topc 1 botc 0")
    return devices


def generate(devices):
    """Write one GDS a device with Magic and return the cells, renamed."""
    BUILD.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, (generator, params) in devices.items():
        lines += [f"set cell [magic::gencell_makecell sky130::{generator} {params}]",
                  "load $cell",
                  f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    (BUILD / "devices.tcl").write_text("\n".join(lines) + "\n")

    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"],
                         cwd=BUILD, capture_output=True, text=True, timeout=300)
    (BUILD / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"magic failed, see {BUILD / 'magic.log'}")

    cells = {}
    for name in devices:
        library = gdstk.read_gds(BUILD / f"{name}.gds")
        (top,) = library.top_level()
        top.name = f"mixer_core_{name}"
        cells[name] = top
    return cells


def terminals(cell):
    """Source/drain columns (x, bottom, top) and gate pads of a MOS cell."""
    columns, pads = [], []
    for polygon in cell.get_polygons(layer=M1[0], datatype=M1[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if y0 < 0 < y1 and y1 - y0 > x1 - x0:
            columns.append((grid((x0 + x1) / 2), y0, y1))
        else:
            pads.append((x0, y0, x1, y1))
    return sorted(columns), pads


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((grid(min(x0, x1)), grid(min(y0, y1))),
                                      (grid(max(x0, x1)), grid(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = grid(x), grid(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(M1, x, y, 0.32)
        self.square(M2, x, y, 0.32)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.square(M2, x, y, 0.37)
        self.square(M3, x, y, 0.33)

    def stub(self, x, y0, y1):
        self.box(M2, x - 0.16, y0, x + 0.16, y1)

    def track(self, y, x0, x1):
        self.box(M3, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (grid(x), grid(y)),
                                  layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def place(self, device, x, y, mirror=False, rotation=0.0):
        self.cell.add(gdstk.Reference(device, (grid(x), grid(y)), rotation=rotation,
                                      x_reflection=mirror))


def mirrored(x, flip):
    return -x if flip else x


# ------------------------------------------------------------------------------
# Finger rows of the RF pair and the quad
# ------------------------------------------------------------------------------
def finger_row(draw, device, y, pitch, order, nets, gate_up, tracks):
    """Place halves in a row, left half as drawn and right half mirrored.

    nets maps a half's key to (even column net, odd column net, gate net);
    tracks maps a net to the y of its track. Stubs run up or down to it.
    """
    columns, pads = terminals(device)
    count = len(order)
    reach = {}
    for slot, key in enumerate(order):
        x = (slot - (count - 1) / 2) * pitch
        flip = slot >= count / 2
        # a reflection about x and a half turn mirror the cell about y
        draw.place(device, x, y, mirror=flip, rotation=3.141592653589793 if flip else 0.0)
        even, odd, gate = nets[key]

        for index, (cx, _, _) in enumerate(columns):
            net = even if index % 2 == 0 else odd
            column_x = x + mirrored(cx, flip)
            draw.via1(column_x, y)
            target = tracks[net]
            draw.stub(column_x, min(y, target), max(y, target))
            draw.via2(column_x, target)
            reach.setdefault(net, []).append(column_x)

        # gate pads joined by top and bottom straps and a bar beside column 0
        bar = columns[0][0] - BAR_OFFSET
        half_height = max(abs(pad[1]) for pad in pads)
        tops = [pad for pad in pads if pad[1] > 0]
        bottoms = [pad for pad in pads if pad[1] < 0]
        for group in (tops, bottoms):
            far = max(pad[2] for pad in group)
            y0, y1 = group[0][1], group[0][3]
            draw.box(M1, x + mirrored(bar - 0.16, flip), y + y0, x + mirrored(far, flip), y + y1)
        draw.box(M1, x + mirrored(bar - 0.16, flip), y - half_height,
                 x + mirrored(bar + 0.16, flip), y + half_height)
        bar_x = x + mirrored(bar, flip)
        via_y = y + (0.6 if gate_up else -0.6)
        draw.via1(bar_x, via_y)
        target = tracks[gate]
        draw.stub(bar_x, min(via_y, target), max(via_y, target))
        draw.via2(bar_x, target)
        reach.setdefault(gate, []).append(bar_x)
    return reach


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
            target = tracks[net]
            draw.stub(column_x, via_y, target)
            draw.via2(column_x, target)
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
# Guard ring
# ------------------------------------------------------------------------------
def guard_ring(draw, x0, y0, x1, y1, width=0.45, pitch=0.5):
    """p-tap ring on vss, its inner edge at x0, y0, x1, y1."""
    sides = [(x0 - width, y0 - width, x1 + width, y0),
             (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1),
             (x1, y0, x1 + width, y1)]
    for bx0, by0, bx1, by1 in sides:
        draw.box(TAP, bx0, by0, bx1, by1)
        draw.box(LI, bx0, by0, bx1, by1)
        draw.box(M1, bx0, by0, bx1, by1)
        draw.box(PSDM, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        horizontal = bx1 - bx0 > by1 - by0
        length = (bx1 - bx0) if horizontal else (by1 - by0)
        count = int((length - 0.5) // pitch) + 1
        start = (length - (count - 1) * pitch) / 2
        for index in range(count):
            along = start + index * pitch
            cx = bx0 + along if horizontal else (bx0 + bx1) / 2
            cy = (by0 + by1) / 2 if horizontal else by0 + along
            draw.square(LICON, cx, cy, 0.17)
            draw.square(MCON, cx, cy, 0.17)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
def build():
    islands = tail_islands(TAIL_PATTERN)
    cells = generate(device_list(islands))

    library = gdstk.Library("mixer_core")
    top = gdstk.Cell("mixer_core")
    draw = Drawing(top)

    # track heights
    tail_tracks = {"tail_bias": Y_TAIL + 4.2,
                   "src_n": Y_TAIL + 4.2 + TRACK_PITCH,
                   "src_p": Y_TAIL + 4.2 + 2 * TRACK_PITCH}
    rf_tracks = {"src_p": Y_RF - 1.5, "src_n": Y_RF - 1.5 - TRACK_PITCH,
                 "rf_p": Y_RF - 1.5 - 2 * TRACK_PITCH, "rf_n": Y_RF - 1.5 - 3 * TRACK_PITCH,
                 "drain_n": Y_RF + 1.5, "drain_p": Y_RF + 1.5 + TRACK_PITCH}
    quad_tracks = {"drain_n": Y_QUAD - 1.5, "drain_p": Y_QUAD - 1.5 - TRACK_PITCH,
                   "if_p": Y_QUAD + 1.5, "if_n": Y_QUAD + 1.5 + TRACK_PITCH,
                   "lo_p": Y_QUAD + 1.5 + 2 * TRACK_PITCH,
                   "lo_n": Y_QUAD + 1.5 + 3 * TRACK_PITCH}

    ring_bottom = Y_TAIL - 4.9

    # tail array
    tail_reach, half_width = tail_row(draw, cells, islands, Y_TAIL, tail_tracks,
                                      ring_bottom + 0.225)

    # RF pair, ABBA
    rf_nets = {"A": ("src_p", "drain_p", "rf_p"), "B": ("src_n", "drain_n", "rf_n")}
    rf_reach = finger_row(draw, cells["rf_half"], Y_RF, RF_PITCH, RF_PATTERN, rf_nets,
                          False, rf_tracks)

    # quad, each device split in mirrored halves
    quad_nets = {"1": ("drain_p", "if_p", "lo_p"), "2": ("drain_p", "if_n", "lo_n"),
                 "3": ("drain_n", "if_n", "lo_p"), "4": ("drain_n", "if_p", "lo_n")}
    quad_reach = finger_row(draw, cells["quad_half"], Y_QUAD, QUAD_PITCH, QUAD_PATTERN,
                            quad_nets, True, quad_tracks)

    # degeneration resistor across the middle, src_p on the left
    rs = cells["degeneration"]
    draw.place(rs, 0.0, Y_RS, rotation=3.141592653589793 / 2)
    for net, sign in (("src_p", -1), ("src_n", 1)):
        x = sign * free_x(tail_reach, 3.2)
        via_y = Y_RS - 1.0
        draw.via1(x, via_y)
        draw.stub(x, tail_tracks[net], via_y)
        draw.via2(x, tail_tracks[net])
        tail_reach[net].append(x)

    # jumpers between the track groups, p side on the left
    src_jumper = free_x(tail_reach, 12.0)
    drain_jumper = max(max(abs(x) for x in quad_reach[n]) for n in quad_reach) + 1.2
    for side, jumper, lower, upper in ((("src_p", "src_n"), src_jumper, (tail_tracks, tail_reach),
                                        (rf_tracks, rf_reach)),
                                       (("drain_p", "drain_n"), drain_jumper, (rf_tracks, rf_reach),
                                        (quad_tracks, quad_reach))):
        for net, sign in zip(side, (-1, 1)):
            x = sign * jumper
            draw.stub(x, lower[0][net], upper[0][net])
            for tracks, reach in (lower, upper):
                draw.via2(x, tracks[net])
                reach[net].append(x)

    # tracks, each pair drawn to the same symmetric length
    ring_x = max(half_width, drain_jumper + 1.0) + RING_MARGIN
    labelled = set()
    for tracks, reach in ((tail_tracks, tail_reach), (rf_tracks, rf_reach),
                          (quad_tracks, quad_reach)):
        for net, y in tracks.items():
            span = max(abs(x) for x in reach[net]) + 0.4
            partner = {"p": "n", "n": "p"}.get(net[-1])
            if partner and net[:-1] + partner in tracks:
                other = reach[net[:-1] + partner]
                span = max(span, max(abs(x) for x in other) + 0.4)
            draw.track(y, -span, span)
            if net not in labelled:
                draw.label(M3, net, -span + 0.3, y)
                labelled.add(net)

    # guard ring on vss
    ring_top = quad_tracks["lo_n"] + RING_MARGIN
    guard_ring(draw, -ring_x, ring_bottom + 0.225, ring_x, ring_top)
    draw.label(M1, "vss", 0.0, ring_bottom)

    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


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


if __name__ == "__main__":
    build()
